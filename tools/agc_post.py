#!/usr/bin/env python3
"""Post-processing of bench/agc.sp: prints agc_settle_ms, agc_final_peak_v, agc_final_code,
agc_changes and agc_click_mv."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, read_columns  # noqa: E402

COLUMNS = 11
BITS = 7

# the step at a change: the tone fitted over half a period before it and after it (leaving out
# 2 us before and the loop's 10 us of settling after), both taken back to the moment of the change
GUARD_BEFORE = 2e-6
GUARD_AFTER = 10e-6
# the final level: half the peak-to-peak over the record's last two periods of 5 kHz
FINAL_WINDOW = 400e-6


def codes(bits):
    """The code from its seven logic levels, most significant first."""
    high = bits > 0.5 * np.max(bits) if np.max(bits) > 0 else np.zeros_like(bits, dtype=bool)
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return high.astype(int) @ weights


def tone_at(time, signal, start, stop, frequency, at):
    """The value at `at` of a sine of the given frequency and an offset fitted over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise RecordError(f"too few points from {start:.6g} s to {stop:.6g} s")
    phase = 2 * np.pi * frequency * (time[inside] - at)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(phase))])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return cosine + offset


def figures(record):
    time, vod, hold = record[:, 0], record[:, 1], record[:, 3]
    frequency = float(np.median(record[:, 2]))
    if not 10.0 <= frequency <= 20e3:
        raise RecordError(f"tone frequency {frequency:g} Hz outside the audio band")
    code = codes(record[:, 4:4 + BITS])
    falls = np.nonzero((hold[:-1] > 0.5 * np.max(hold)) & (hold[1:] <= 0.5 * np.max(hold)))[0]
    if len(falls) != 1:
        raise RecordError(f"hold falls {len(falls)} times, once expected")
    release = time[falls[0] + 1]
    after = np.nonzero(time >= release)[0][0]
    changes = after + np.nonzero(np.diff(code[after:]))[0] + 1
    if len(changes) == 0:
        raise RecordError("the code never changed after hold fell")
    moments = time[changes]

    half = 0.5 / frequency
    steps = []
    for index, moment in enumerate(moments):
        earlier = moments[index - 1] + GUARD_AFTER if index > 0 else release
        later = moments[index + 1] - GUARD_BEFORE if index + 1 < len(moments) else time[-1]
        start, stop = max(moment - half, earlier), min(moment + GUARD_AFTER + half, later)
        if moment - start < 0.5 * half or stop - moment - GUARD_AFTER < 0.5 * half:
            continue
        before = tone_at(time, vod, start, moment - GUARD_BEFORE, frequency, moment)
        after = tone_at(time, vod, moment + GUARD_AFTER, stop, frequency, moment)
        steps.append(abs(after - before))
    if not steps:
        raise RecordError("no change lies far enough from the record's ends and the other changes")

    start = max(time[-1] - FINAL_WINDOW, moments[-1])
    final = vod[time >= start]
    return {
        "agc_settle_ms": (moments[-1] - release) * 1e3,
        "agc_final_peak_v": 0.5 * (np.max(final) - np.min(final)),
        "agc_final_code": int(code[-1]),
        "agc_changes": len(moments),
        "agc_click_mv": max(steps) * 1e3,
    }


def main(folder):
    for key, value in figures(read_columns(folder / "agc_tran.txt", COLUMNS)).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"agc_post: {error}", file=sys.stderr)
        sys.exit(1)
