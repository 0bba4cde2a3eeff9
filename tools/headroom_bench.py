#!/usr/bin/env python3
"""Command bench of the stage-1 headroom: writes the stack copies for the netlist that signoff
simulates, runs bench/headroom.sp with them and prints its figures."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from model_bench import BenchError, ngspice, printed, spiceinit  # noqa: E402
from stack_copies import StackError, main as write_copies  # noqa: E402

DECK = "bench/headroom.sp"
LEVELS = [ROOT / "ip" / "necora.spice", ROOT / "bench" / "dut.inc"]
FIGURES = ("margin_ptail_v", "margin_ppair_v", "margin_npair_v", "margin_ntail_v", "stack_margin_min_v",
           "v1_offset_mv", "vcm_v")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    spiceinit(folder)
    netlists = [Path(os.environ["SIGNOFF_NETLIST"])] + LEVELS

    # the op-amp's vip and vin are the string buses vgn and vgp of the amplifier
    roles = write_copies(folder / "stack_copies.inc", netlists, "xdut.vgn", "xdut.vgp", "vdd", "0")
    for role, device in roles.items():
        print(f"# {role}: {device.name}")

    log = ngspice(folder, DECK, "headroom")
    for name in FIGURES:
        print(f"{name} = {printed(log, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, BenchError, StackError, subprocess.CalledProcessError) as error:
        sys.exit(f"headroom_bench: {error}")
