#!/usr/bin/env python3
"""Post-processing of bench/function.sp: gain at each code exercised and the range-change kick."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, mean, phasors, read_columns, rebuild  # noqa: E402

FREQUENCY = 1e3

# label, code, window start (s), whole cycles; the schedule is that of bench/function.sp
WINDOWS = [
    ("c82_plus", 82, 3.0e-3, 2),
    ("c42", 42, 6.0e-3, 1),
    ("c41", 41, 8.0e-3, 1),
    ("c0", 0, 10.5e-3, 1),
    ("c82_minus", 82, 12.5e-3, 2),
]

# 42 to 41 at a tone peak; the kick is read against the settled code-41 tone from 2 us after
# the select edge, so the 0.5 dB gain change itself (23 mV at the peak, settled within about
# 1 us by the loop) is not counted, while a charge-sharing kick settling over tens of us is
KICK_START = 7.25e-3 + 2e-6
KICK_STOP = 7.75e-3
KICK_REFERENCE = "c41"


def nominal_gain_db(code):
    return -1.0 + 0.5 * code


def gains(time, output, source):
    result = {}
    for label, code, start, cycles in WINDOWS:
        out = phasors(time, output, FREQUENCY, cycles, 1, start)[0]
        into = phasors(time, source, FREQUENCY, cycles, 1, start)[0]
        if abs(into) <= 0:
            raise RecordError(f"{label}: no input tone")
        result[label] = (code, 20.0 * math.log10(abs(out) / abs(into)), out)
    return result


def kick_mv(time, output):
    label, code, start, cycles = next(row for row in WINDOWS if row[0] == KICK_REFERENCE)
    harmonics = phasors(time, output, FREQUENCY, cycles, 3, start)
    dc = mean(time, output, FREQUENCY, cycles, start)
    inside = (time >= KICK_START) & (time <= KICK_STOP)
    if inside.sum() < 10:
        raise RecordError("too few points in the kick window")
    error = output[inside] - rebuild(time[inside], dc, harmonics, FREQUENCY, start)
    return 1e3 * float(np.max(np.abs(error)))


def main(folder):
    record = read_columns(folder / "function_tran.txt", 4)
    time, output, source = record[:, 0], record[:, 1], record[:, 2]
    worst = 0.0
    for label, (code, gain, _) in gains(time, output, source).items():
        error = gain - nominal_gain_db(code)
        print(f"gain_{label}_db = {gain:.4f}")
        worst = max(worst, abs(error))
    print(f"gain_error_db = {worst:.4f}")
    print(f"range_kick_mv = {kick_mv(time, output):.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"function_post: {error}", file=sys.stderr)
        sys.exit(1)
