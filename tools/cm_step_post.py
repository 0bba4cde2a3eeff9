#!/usr/bin/env python3
"""Post-processing of bench/cm_step.sp: settling and overshoot of the output common mode."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, read_columns  # noqa: E402

CODES = (82, 0)
TOLERANCE = 1e-3
SETTLED_SPAN = 50e-6

# label, start of the edge (s), end of its window (s); the schedule is that of bench/cm_step.sp
STEPS = [("up", 50e-6, 550e-6), ("down", 550e-6, 1050e-6)]


def response(time, common, start, stop):
    """Settling time to TOLERANCE, peak excursion and ring of the output common mode after a step.

    The settled value is the mean over the last SETTLED_SPAN of the window, which must itself
    stay within a tenth of TOLERANCE, so that a slow tail is refused rather than read as settled. The peak is the largest excursion from the settled value, with its
    sign; the ring is the largest excursion on the other side.
    """
    if np.any(np.diff(time) <= 0):
        raise RecordError("time is not increasing")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")
    tail = (time >= stop - SETTLED_SPAN) & (time <= stop)
    inside = (time >= start) & (time <= stop)
    if tail.sum() < 10 or inside.sum() < 100:
        raise RecordError("too few points in the window")
    settled = float(np.mean(common[tail]))
    if np.ptp(common[tail]) > TOLERANCE / 10:
        raise RecordError(f"output common mode still moving at {stop:.6g} s")
    times = time[inside]
    error = common[inside] - settled
    outside = np.nonzero(np.abs(error) > TOLERANCE)[0]
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        if last + 1 >= error.size:
            raise RecordError("output common mode not settled by the end of the window")
        above, below = abs(error[last]), abs(error[last + 1])
        share = (above - TOLERANCE) / (above - below)
        settle = times[last] + share * (times[last + 1] - times[last]) - start
    peak = float(error[np.argmax(np.abs(error))])
    ring = float(max(0.0, np.max(-np.sign(peak) * error)))
    return settle, peak, ring


def worst(results):
    """Longest settling, largest peak and largest ring, from {label: (settle, peak, ring)}."""
    if not results:
        raise RecordError("no step measured")
    values = list(results.values())
    return {
        "ocm_settle_us": 1e6 * max(value[0] for value in values),
        "ocm_overshoot_mv": 1e3 * max(abs(value[1]) for value in values),
        "ocm_ring_mv": 1e3 * max(value[2] for value in values),
    }


def main(folder):
    results = {}
    for code in CODES:
        record = read_columns(folder / f"cm_step_c{code}.txt", 2)
        for label, start, stop in STEPS:
            settle, peak, ring = response(record[:, 0], record[:, 1], start, stop)
            results[f"c{code}_{label}"] = (settle, peak, ring)
            print(f"settle_c{code}_{label}_us = {1e6 * settle:.3f}")
            print(f"peak_c{code}_{label}_mv = {1e3 * peak:.3f}")
    for key, value in worst(results).items():
        print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"cm_step_post: {error}", file=sys.stderr)
        sys.exit(1)
