"""Harmonic analysis of a settled sine record, and the op-amp's open-loop HD3."""

import math

import numpy as np


class RecordError(ValueError):
    pass


def read_columns(path, count):
    """Rows of exactly `count` floats from an ngspice wrdata file with a name header."""
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    if not rows:
        raise RecordError(f"{path}: no data rows")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: non-finite value")
    return values


def window(time, signal, start, stop, points):
    """Uniform resampling of [start, stop) at the middle of `points` equal slices."""
    if np.any(np.diff(time) <= 0):
        raise RecordError("time is not increasing")
    span = stop - start
    if span <= 0 or start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise RecordError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")
    grid = start + (np.arange(points) + 0.5) * span / points
    return grid, np.interp(grid, time, signal)


def phasors(time, signal, frequency, cycles, harmonics, start=None):
    """Complex peak amplitudes of harmonics 1..harmonics over `cycles` whole periods.

    The window starts at `start`, or ends at the end of the record when start is None.
    It holds a whole number of periods, so no taper is needed, and the samples lie on a
    uniform grid of 64 points per period of the highest harmonic. Phases are referred
    to the start of the window.
    """
    period = 1.0 / frequency
    if start is None:
        start = time[-1] - cycles * period
    grid, samples = window(time, signal, start, start + cycles * period, int(cycles * harmonics * 64))
    result = []
    for order in range(1, harmonics + 1):
        basis = np.exp(-2j * math.pi * order * frequency * (grid - start))
        result.append(2.0 * np.mean(samples * basis))
    return np.array(result)


def mean(time, signal, frequency, cycles, start):
    _, samples = window(time, signal, start, start + cycles / frequency, int(cycles * 256))
    return float(np.mean(samples))


def rebuild(times, dc, amplitudes, frequency, start):
    """The periodic signal that dc and the phasors describe, at the given times."""
    result = np.full(np.shape(times), dc, dtype=float)
    for order, value in enumerate(amplitudes, start=1):
        result += np.real(value * np.exp(2j * math.pi * order * frequency * (np.asarray(times) - start)))
    return result


def thd_db(amplitudes):
    fundamental = abs(amplitudes[0])
    if fundamental <= 0:
        raise RecordError("no fundamental")
    rest = math.sqrt(sum(abs(value) ** 2 for value in amplitudes[1:]))
    return 20.0 * math.log10(max(rest, 1e-30) / fundamental)


def hd3_db(amplitudes):
    fundamental = abs(amplitudes[0])
    if fundamental <= 0:
        raise RecordError("no fundamental")
    return 20.0 * math.log10(max(abs(amplitudes[2]), 1e-30) / fundamental)


def open_loop_hd3_db(output, bus, gain_ol_3f):
    """HD3 that the op-amp adds, referred to its output without the loop.

    In the loop the output is A*bus + d, so the op-amp's own third harmonic is
    d3 = out3 - A(3f)*bus3, taken against the output fundamental.
    """
    fundamental = abs(output[0])
    if fundamental <= 0:
        raise RecordError("no fundamental")
    distortion = output[2] - gain_ol_3f * bus[2]
    return 20.0 * math.log10(max(abs(distortion), 1e-30) / fundamental)
