#!/usr/bin/env python3
"""Run necora_agc through the stock OpenROAD flow on ihp-sg13g2 and print the routed figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "necora_agc" / "config.mk"
SDC = ROOT / "flow" / "necora_agc" / "constraint.sdc"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}

# The platform's tracks miss the cells' grid, so every routing layer up to Metal5 takes the
# 0.48 um site pitch across and a ninth of the 3.78 um row upright.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# the SDC counts port budgets from the built tree, so it is read again before repair
POST_CTS = """\
set ::clock_tree_built 1
read_sdc $::env(AGC_SDC)
repair_timing_helper
detailed_placement
"""

# one session for each corner, with only that corner's Liberty loaded
TIMING = """\
read_liberty $::env(AGC_LIBERTY)
read_db $::env(AGC_ODB)
read_spef $::env(AGC_SPEF)
set ::clock_tree_built 1
read_sdc $::env(AGC_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set report $::env(AGC_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -digits 4 >> $report
report_checks -path_delay min -digits 4 >> $report
check_setup -verbose >> $report
"""

LAYOUT = """\
read_db $::env(AGC_ODB)
set block [ord::get_db_block]
drt::check_drc -output_file $::env(AGC_DRC)
set markers [[$block findMarkerCategory DRC] getMarkerCount]
set antenna [check_antennas -report_file $::env(AGC_ANTENNA)]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set out [open $::env(AGC_SUMMARY) w]
puts $out "drc_markers $markers"
puts $out "antenna_nets $antenna"
puts $out "cells $cells"
puts $out "die_um [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]"
close $out
"""


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def worst_slack(text):
    """Worst of the setup and hold slack of one corner's timing report, in ns."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        try:
            found[side] = float(value)
        except ValueError:
            found[side] = math.nan
        if not math.isfinite(found[side]):
            raise FlowError(f"no finite worst {side} slack ({value})")
    if set(found) != {"max", "min"}:
        raise FlowError("the report lacks the worst setup or hold slack")
    return min(found.values())


def drc_markers(text):
    """Count the markers of a detailed-route DRC report (empty when clean)."""
    return len(re.findall(r"^violation type:", text, re.M))


def layout_summary(text):
    """Route violations, cell count and die size from the summary of the final layout."""
    fields = {}
    for line in text.splitlines():
        name, _, value = line.partition(" ")
        if name in fields:
            raise FlowError(f"{name} twice in the layout summary")
        fields[name] = value.split()
    try:
        drc = int(*fields["drc_markers"])
        antenna = int(*fields["antenna_nets"])
        cells = int(*fields["cells"])
        width, height = (float(value) for value in fields["die_um"])
    except (KeyError, TypeError, ValueError):
        raise FlowError("unreadable layout summary") from None
    return drc, antenna, cells, width, height


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def openroad(script, log, env, extra):
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, {**env, **extra})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/agc_flow"))
    parser.add_argument("--rtl", default=str(ROOT / "ip" / "necora_agc.sv"))
    args = parser.parse_args()

    # a fresh flow every time, so that no stage of an older run is taken as up to date
    work = Path(args.work).resolve()
    for folder in ("hooks", "logs", "objects", "reports", "results", "figures"):
        shutil.rmtree(work / folder, ignore_errors=True)
    hooks = work / "hooks"
    hooks.mkdir(parents=True, exist_ok=True)
    for name, text in {"make_tracks.tcl": MAKE_TRACKS, "fastroute.tcl": FASTROUTE,
                       "post_cts.tcl": POST_CTS, "timing.tcl": TIMING, "layout.tcl": LAYOUT}.items():
        (hooks / name).write_text(text)

    env = dict(os.environ)
    pdk = Path(env.get("PDK_ROOT", "/opt/pdk"))
    flow = Path(env.get("FLOW_HOME", "/opt/orfs/flow"))
    make = ["make", "-C", str(flow), "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"AGC_RTL={Path(args.rtl).resolve()}", f"AGC_HOOKS={hooks}", "finish"]
    run(make, work / "flow.log", env)

    results = work / "results" / "ihp-sg13g2" / "necora_agc" / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")

    reports = work / "figures"
    reports.mkdir()
    slack = {}
    for corner, name in CORNERS.items():
        report = reports / f"timing_{corner}.rpt"
        openroad(hooks / "timing.tcl", reports / f"timing_{corner}.log", env,
                 {"AGC_LIBERTY": str(pdk / LIBERTY.format(name)), "AGC_ODB": str(odb),
                  "AGC_SPEF": str(spef), "AGC_SDC": str(SDC), "AGC_REPORT": str(report)})
        slack[corner] = worst_slack(read_report(report))

    drc, antenna, summary = (reports / name for name in ("drc.rpt", "antenna.rpt", "layout.rpt"))
    openroad(hooks / "layout.tcl", reports / "layout.log", env,
             {"AGC_ODB": str(odb), "AGC_DRC": str(drc), "AGC_ANTENNA": str(antenna), "AGC_SUMMARY": str(summary)})
    markers, antenna_nets, count, width, height = layout_summary(read_report(summary))
    if drc_markers(read_report(drc)) != markers:
        raise FlowError("the DRC report and the database disagree on the marker count")
    violations = markers + antenna_nets

    print(f"necora_agc: {count} cells, die {width:.2f} um by {height:.2f} um")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"agc_flow: {error}")
