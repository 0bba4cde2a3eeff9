#!/usr/bin/env python3
"""Post-processing of bench/block_detect.sp: thresholds, kick-back, power and power-down."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harmonics import RecordError, read_columns  # noqa: E402

PERIOD = 976.5625e-9
COLUMNS = ["time", "x", "kickp", "kickn", "over", "under", "zc", "ready", "clk", "clear", "pd", "isup", "vdd", "lowerp", "lowern"]

# one test a clear: name, flag, nominal level (V), end of the half period (s); the schedule is
# that of bench/block_detect.sp, and a fifth clear opens the kick window
TESTS = [
    ("under_plus", "under", 0.16, 160e-6),
    ("under_minus", "under", 0.16, 260e-6),
    ("over_minus", "over", 0.32, 360e-6),
    ("over_plus", "over", 0.32, 460e-6),
]
KICK_STOP = 560e-6
POWER_WINDOW = (100e-6, 460e-6)
IDLE_WINDOW = (565e-6, 580e-6)
PD_SETTLE = 2e-6


def integral(values, time):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)))


def crossings(time, signal, level, rising):
    """Times at which signal passes level upwards (rising) or downwards, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_since(time, x, start):
    """Half the peak-to-peak of x from start on, for every sample from start on."""
    inside = time >= start
    if inside.sum() < 2:
        raise RecordError(f"no samples after {start:.6g} s")
    values = x[inside]
    return time[inside], (np.maximum.accumulate(values) - np.minimum.accumulate(values)) / 2


def threshold_db(time, x, flag, edges, start, stop, nominal, trips_high):
    """Threshold in dB against nominal, and whether the sweep reached it.

    The decision of each rising edge is read half a period later. The first edge whose
    decision has tripped brackets the threshold with the edge before it, and the level
    since start at those two edges gives its mid-point. An untripped sweep returns its
    largest level, which the threshold lies above.
    """
    level_time, level = level_since(time, x, start)
    chosen = edges[(edges > start + 2 * PERIOD) & (edges + PERIOD / 2 < stop)]
    if len(chosen) < 3:
        raise RecordError(f"too few clock edges between {start:.6g} s and {stop:.6g} s")
    half = float(np.max(np.interp(chosen + PERIOD / 2, time, flag))) / 2
    decisions = np.interp(chosen + PERIOD / 2, time, flag) > half if half > 0.1 else np.zeros(len(chosen), bool)
    tripped = decisions if trips_high else ~decisions
    if tripped[0]:
        raise RecordError(f"flag tripped before the sweep from {start:.6g} s")
    if not tripped.any():
        top = float(np.interp(stop, level_time, level))
        return 20 * math.log10(top / nominal), False
    first = int(np.argmax(tripped))
    before, after = np.interp(chosen[first - 1 : first + 1], level_time, level)
    return 20 * math.log10((before + after) / 2 / nominal), True


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def kick_mv(time, kickp, kickn, start):
    inside = time >= start
    return 1e3 * float(max(np.max(np.abs(kickp[inside])), np.max(np.abs(kickn[inside])), np.max(np.abs(kickp[inside] - kickn[inside]))))


def decision_kick_uv(time, kick, x, decisions, edges, start, stop, phases=32):
    """Largest part of the kick that follows a decision, at any phase of the clock period.

    Each whole period is sampled at `phases` points. At each phase the kick is fitted against
    a cubic in x, the change of x over the period and one step for each decision, read half a
    period after the edge. A decision's coefficient is the kick that it adds at that phase
    when x is the same.
    """
    chosen = edges[(edges >= start) & (edges + PERIOD <= stop)]
    if len(chosen) < 3 * (len(decisions) + 5):
        raise RecordError("too few clock periods in the kick window")
    grid = chosen[:, None] + (np.arange(phases) + 0.5) / phases * PERIOD
    samples = np.interp(grid, time, kick)
    middle = np.interp(chosen + PERIOD / 2, time, x)
    change = np.interp(chosen + PERIOD, time, x) - np.interp(chosen, time, x)
    scale = max(float(np.ptp(middle)), 1e-9)
    centred = (middle - middle.mean()) / scale
    columns = [np.ones(len(chosen)), centred, centred ** 2, centred ** 3, change / scale]
    names = []
    for name, signal in decisions.items():
        state = np.interp(chosen + PERIOD / 2, time, signal) > float(np.max(signal)) / 2
        if state.sum() < 3 or (~state).sum() < 3:
            raise RecordError(f"decision {name} does not toggle in the kick window")
        columns.append(state.astype(float))
        names.append(name)
    design = np.column_stack(columns)
    coefficients = np.linalg.lstsq(design, samples, rcond=None)[0]
    steps = np.abs(coefficients[-len(names) :])
    return {name: 1e6 * float(np.max(steps[index])) for index, name in enumerate(names)}


def power_uw(time, current, supply, edges, start, stop):
    chosen = edges[(edges >= start) & (edges <= stop)]
    if len(chosen) < 2:
        raise RecordError("no whole clock period in the power window")
    first, last = chosen[0], chosen[-1]
    grid = np.linspace(first, last, int((last - first) / PERIOD) * 200 + 1)
    power = -np.interp(grid, time, current) * np.interp(grid, time, supply)
    return 1e6 * integral(power, grid) / (last - first)


def mean_current_ua(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RecordError("no samples in the idle window")
    return -1e6 * integral(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def power_down(time, flags, pd, supply):
    """Flags high at any time while pd is high, and the time from pd falling to ready rising."""
    half = float(np.median(supply)) / 2
    falls = crossings(time, pd, half, rising=False)
    if len(falls) != 1:
        raise RecordError(f"{len(falls)} falls of pd, expected 1")
    held = (time >= PD_SETTLE) & (time < falls[0]) & (pd > half)
    if held.sum() < 2:
        raise RecordError("no samples with pd high")
    count = sum(int(np.any(signal[held] > half)) for signal in flags.values())
    rises = crossings(time, flags["ready"], half, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise RecordError("ready never rose after pd fell")
    after = time > rises[0] + PERIOD
    if np.any(flags["ready"][after] < half):
        raise RecordError("ready fell again after it rose")
    return count, 1e6 * float(rises[0] - falls[0])


def main(folder):
    report(folder / "detect_tran.txt")


def report(path):
    record = read_columns(path, len(COLUMNS))
    data = {name: record[:, index] for index, name in enumerate(COLUMNS)}
    time = data["time"]
    if time[-1] < IDLE_WINDOW[1] * 0.999:
        raise RecordError(f"record ends at {time[-1]:.6g} s")
    half = float(np.median(data["vdd"])) / 2
    edges = crossings(time, data["clk"], half, rising=True)
    clears = crossings(time, data["clear"], half, rising=False)
    if len(clears) != len(TESTS) + 1:
        raise RecordError(f"{len(clears)} clears, expected {len(TESTS) + 1}")

    results = {}
    for (name, flag, nominal, stop), start in zip(TESTS, clears):
        value, reached = threshold_db(time, data["x"], data[flag], edges, start, stop, nominal, flag == "over")
        results[name] = value
        print(f"{name}_db = {value:.4f}")
        if not reached:
            print(f"detect_post: {name} did not trip; the threshold lies above {value:.3f} dB", file=sys.stderr)
    print(f"under_db = {worst([results['under_plus'], results['under_minus']]):.4f}")
    print(f"over_db = {worst([results['over_plus'], results['over_minus']]):.4f}")

    print(f"kick_mv = {kick_mv(time, data['kickp'], data['kickn'], 1e-6):.4f}")
    steps = decision_kick_uv(
        time, data["kickp"] - data["kickn"], data["x"],
        {"zc": data["zc"], "trough_p": data["lowerp"], "trough_n": data["lowern"]},
        edges, clears[-1] + 3e-6, KICK_STOP,
    )
    for name, value in steps.items():
        print(f"kick_{name}_uv = {value:.2f}")
    print(f"kick_decision_uv = {max(steps.values()):.2f}")

    print(f"power_uw = {power_uw(time, data['isup'], data['vdd'], edges, *POWER_WINDOW):.4f}")
    print(f"idle_ua = {mean_current_ua(time, data['isup'], *IDLE_WINDOW):.4f}")
    flags = {name: data[name] for name in ("over", "under", "zc", "ready")}
    count, ready_us = power_down(time, flags, data["pd"], data["vdd"])
    print(f"pd_flags = {count}")
    print(f"ready_us = {ready_us:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, RecordError) as error:
        print(f"detect_post: {error}", file=sys.stderr)
        sys.exit(1)
