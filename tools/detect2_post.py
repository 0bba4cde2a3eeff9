#!/usr/bin/env python3
"""Post-processing of bench/block_detect.sp for a detector whose trough holds run in continuous time.

The holds of such a detector move with the signal instead of deciding at each edge, so only the
sign decision is fitted as a kick that follows a decision. The other figures are read as in
tools/detect_post.py.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detect_post  # noqa: E402
from detect_post import COLUMNS, KICK_STOP, POWER_WINDOW, IDLE_WINDOW, TESTS  # noqa: E402
from harmonics import RecordError, read_columns  # noqa: E402


def main(folder):
    report(folder / "detect_tran.txt")


def report(path):
    record = read_columns(path, len(COLUMNS))
    data = {name: record[:, index] for index, name in enumerate(COLUMNS)}
    time = data["time"]
    if time[-1] < IDLE_WINDOW[1] * 0.999:
        raise RecordError(f"record ends at {time[-1]:.6g} s")
    half = float(detect_post.np.median(data["vdd"])) / 2
    edges = detect_post.crossings(time, data["clk"], half, rising=True)
    clears = detect_post.crossings(time, data["clear"], half, rising=False)
    if len(clears) != len(TESTS) + 1:
        raise RecordError(f"{len(clears)} clears, expected {len(TESTS) + 1}")

    results = {}
    for (name, flag, nominal, stop), start in zip(TESTS, clears):
        value, reached = detect_post.threshold_db(time, data["x"], data[flag], edges, start, stop, nominal, flag == "over")
        results[name] = value
        print(f"{name}_db = {value:.4f}")
        if not reached:
            print(f"detect2_post: {name} did not trip; the threshold lies above {value:.3f} dB", file=sys.stderr)
    print(f"under_db = {detect_post.worst([results['under_plus'], results['under_minus']]):.4f}")
    print(f"over_db = {detect_post.worst([results['over_plus'], results['over_minus']]):.4f}")

    print(f"kick_mv = {detect_post.kick_mv(time, data['kickp'], data['kickn'], 1e-6):.4f}")
    steps = detect_post.decision_kick_uv(
        time, data["kickp"] - data["kickn"], data["x"], {"zc": data["zc"]}, edges, clears[-1] + 3e-6, KICK_STOP
    )
    print(f"kick_zc_uv = {steps['zc']:.2f}")
    print(f"kick_decision_uv = {steps['zc']:.2f}")

    print(f"power_uw = {detect_post.power_uw(time, data['isup'], data['vdd'], edges, *POWER_WINDOW):.4f}")
    print(f"idle_ua = {detect_post.mean_current_ua(time, data['isup'], *IDLE_WINDOW):.4f}")
    flags = {name: data[name] for name in ("over", "under", "zc", "ready")}
    count, ready_us = detect_post.power_down(time, flags, data["pd"], data["vdd"])
    print(f"pd_flags = {count}")
    print(f"ready_us = {ready_us:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"detect2_post: {error}", file=sys.stderr)
        sys.exit(1)
