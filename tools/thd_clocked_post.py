#!/usr/bin/env python3
"""Post-processing of bench/thd_clocked.sp: prints thd_db (worst over the sampling phases of the
detector's clock) and thd_average_db (the waveform itself)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, phasors, read_columns, thd_db  # noqa: E402

FREQUENCY = 1e3
CLOCK_HZ = 1.024e6
CYCLES = 1
HARMONICS = 10
PHASES = 16


def rising_edges(time, clock):
    """Times at which the clock rises through half its swing, interpolated."""
    level = 0.5 * (np.min(clock) + np.max(clock))
    if np.max(clock) - np.min(clock) < 0.1:
        raise RecordError("the clock does not switch")
    below = clock < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampled_thd(time, signal, edges, phase):
    """THD of the signal sampled once a clock period, `phase` of a period after each edge."""
    period = 1.0 / CLOCK_HZ
    samples = np.interp(edges + phase * period, time, signal)
    count = len(samples)
    index = np.arange(count)
    amplitudes = []
    for order in range(1, HARMONICS + 1):
        basis = np.exp(-2j * math.pi * order * CYCLES * index / count)
        amplitudes.append(2.0 * np.mean(samples * basis))
    return thd_db(np.array(amplitudes))


def figures(record):
    time, signal, clock = record[:, 0], record[:, 1], record[:, 2]
    edges = rising_edges(time, clock)
    needed = int(round(CYCLES * CLOCK_HZ / FREQUENCY))
    if len(edges) < needed + 1:
        raise RecordError(f"{len(edges)} clock edges, {needed + 1} needed")
    edges = edges[-(needed + 1):]
    span = edges[-1] - edges[0]
    if abs(span * FREQUENCY - CYCLES) > 1e-3:
        raise RecordError(f"the clock spans {span:.6g} s where {CYCLES} tone periods are expected")
    edges = edges[:-1]
    worst = max(sampled_thd(time, signal, edges, (phase + 0.5) / PHASES) for phase in range(PHASES))
    average = thd_db(phasors(time, signal, FREQUENCY, CYCLES, HARMONICS))
    return {"thd_db": worst, "thd_average_db": average}


def main(folder):
    for key, value in figures(read_columns(folder / "thd_clocked_tran.txt", 3)).items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"thd_clocked_post: {error}", file=sys.stderr)
        sys.exit(1)
