#!/usr/bin/env python3
"""Post-processing of bench/loop.sp: phase margins of the differential and common-mode loops."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, read_columns  # noqa: E402
from loopgain import LoopError, gain_margin, loop_gain, phase_margin  # noqa: E402

# record name, figure
LOOPS = [
    ("dm_c0_wide", "pm_deg"),
    ("dm_c20_wide", "pm_c20_deg"),
    ("dm_c41_wide", "pm_c41_deg"),
    ("dm_c0_low", "pm_wrong_low_deg"),
    ("dm_c82_wide", "pm_wrong_high_deg"),
    ("dm_c82_low", "pm_c82_deg"),
    ("cmo_c0_wide", "cm_out_c0_pm_deg"),
    ("cmo_c82_low", "cm_out_c82_pm_deg"),
    ("cm1_c0_wide", "cm_s1_c0_pm_deg"),
    ("cm1_c82_low", "cm_s1_c82_pm_deg"),
]


def record(folder, name):
    """Frequency and loop gain of one injection pair."""
    voltage = read_columns(folder / f"loop_{name}_v.txt", 3)
    current = read_columns(folder / f"loop_{name}_i.txt", 3)
    if voltage.shape != current.shape or abs(voltage[:, 0] - current[:, 0]).max() > 1e-6 * voltage[-1, 0]:
        raise RecordError(f"{name}: the two runs have different frequencies")
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain


def measure(folder, name):
    """Phase margin and the frequency of the first unity crossing."""
    return phase_margin(*record(folder, name))


def measure_both(folder, name):
    """Phase margin, unity crossing, gain margin in dB and the frequency of its -180 degree crossing."""
    frequency, gain = record(folder, name)
    return phase_margin(frequency, gain) + gain_margin(frequency, gain)


def worst_common_mode(margins):
    """Least margin of the common-mode loops, from {record name: margin}."""
    common = [margin for name, margin in margins.items() if name.startswith("cm")]
    if not common:
        raise LoopError("no common-mode loop measured")
    return min(common)


def worst_differential(margins):
    """Least margin of the differential loops, from {record name: margin}."""
    differential = [margin for name, margin in margins.items() if name.startswith("dm")]
    if not differential:
        raise LoopError("no differential loop measured")
    return min(differential)


def main_core(folder):
    margin, crossing, gain_db, phase_crossing = measure_both(folder, "dm_c0_wide")
    print(f"pm_deg = {margin:.2f}")
    print(f"fc_khz = {crossing / 1e3:.2f}")
    print(f"gm_db = {gain_db:.2f}")
    print(f"f180_mhz = {phase_crossing / 1e6:.3f}")


def main(folder):
    margins = {}
    gain_margins = {}
    for name, figure in LOOPS:
        margin, crossing, gain_db, phase_crossing = measure_both(folder, name)
        margins[name] = margin
        gain_margins[name] = gain_db
        print(f"{figure} = {margin:.2f}")
        print(f"fc_{name}_khz = {crossing / 1e3:.2f}")
        print(f"gm_{name}_db = {gain_db:.2f}")
        print(f"f180_{name}_mhz = {phase_crossing / 1e6:.3f}")
    print(f"cm_pm_deg = {worst_common_mode(margins):.2f}")
    print(f"gm_db = {worst_differential(gain_margins):.2f}")
    print(f"cm_gm_db = {worst_common_mode(gain_margins):.2f}")


if __name__ == "__main__":
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        if sys.argv[1:] == ["core"]:
            main_core(folder)
        else:
            main(folder)
    except (OSError, RecordError, LoopError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
