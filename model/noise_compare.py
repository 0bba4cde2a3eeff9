"""Compare the model's output noise record with the transistors' .noise spectrum."""

import argparse
import math
import re
import sys

import numpy as np

BAND_HZ = (100.0, 10.0e3)
SEGMENT = 2 ** 17


def read_record(path):
    with open(path) as handle:
        header = handle.readline()
        match = re.search(r"time step ([0-9.eE+-]+) s", header)
        if not header.startswith("#") or not match:
            raise ValueError("%s: no time step in the first line" % path)
        dt = float(match.group(1))
        samples = np.loadtxt(handle, ndmin=1)
    if samples.ndim != 1 or samples.size < SEGMENT or not np.all(np.isfinite(samples)) or dt <= 0.0:
        raise ValueError("%s: record is short, garbled or not finite" % path)
    return dt, samples


def welch(samples, dt, segment=SEGMENT):
    """One-sided power density (V^2/Hz), Hann windows overlapping by half."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise ValueError("record shorter than one segment")
    window = np.hanning(segment)
    scale = dt / np.sum(window ** 2)
    starts = range(0, samples.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for count, start in enumerate(starts, 1):
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= scale / count
    power[1:-1] *= 2.0
    return np.fft.rfftfreq(segment, dt), power


def read_spectrum(path):
    """wrdata of inoise_spectrum and onoise_spectrum with vector names, in V/sqrt(Hz)."""
    with open(path) as handle:
        names = handle.readline().split()
        if names != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
            raise ValueError("%s: unexpected columns %s" % (path, names))
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(table <= 0.0):
        raise ValueError("%s: garbled spectrum" % path)
    return table[:, 0], table[:, 1], table[:, 2]


def band_total(frequency, density, band=BAND_HZ):
    """rms over the band of a density given on a grid that covers it (trapezoid on the grid)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.min() > band[0] * (1 + 1e-9) or frequency.max() < band[1] * (1 - 1e-9):
        raise ValueError("spectrum does not cover %g Hz to %g Hz" % band)
    grid = np.geomspace(band[0], band[1], 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def smoothed(frequency, power, centres, per_decade=20):
    """Mean power in a band of 1/per_decade decade around each centre (nearest bin if none)."""
    half = 10.0 ** (0.5 / per_decade)
    result = []
    for centre in centres:
        inside = (frequency >= centre / half) & (frequency < centre * half)
        result.append(power[inside].mean() if inside.any() else power[np.argmin(abs(frequency - centre))])
    return np.array(result)


def rms_difference_db(model, reference):
    ratio = 20.0 * np.log10(np.asarray(model, dtype=float) / np.asarray(reference, dtype=float))
    return math.sqrt(np.mean(ratio ** 2))


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                raise ValueError("%s: unparsed line %r" % (path, line))
            values[(fields[0], int(fields[1]))] = float(fields[2])
    return values


def model_gain(params, code, wide, frequency, rsource=0.0):
    """Magnitude of the model's own transfer function at code, source to output: the loop and
    Cf share 1 / (1 + s (1 / (beta wu) + rf cf) + s^2 rf cf / wu), beta with the source in it."""
    ri = params[("ri_ohm", code)]
    rf = params[("rf_ohm", code)]
    ideal = rf / ri
    gain = ideal / (1.0 + (1.0 + ideal) / 10.0 ** (params[("a0_db", 0)] / 20.0))
    cf = params[("cf_wide_f", 0)] if wide else params[("cf_low_f", 0)]
    unity = 2.0 * math.pi * params[("gbw_hz", 0)]
    beta = (ri + rsource) / (ri + rsource + rf)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain *= ri / (ri + rsource)
    return gain / np.abs(1.0 + s * (1.0 / (beta * unity) + rf * cf) + s ** 2 * rf * cf / unity)


def compare(record_path, spectrum_path, params_path, code, wide, rsource):
    dt, samples = read_record(record_path)
    frequency, power = welch(samples, dt)
    spot, inoise, onoise = read_spectrum(spectrum_path)

    in_band = (spot >= BAND_HZ[0] * (1 - 1e-9)) & (spot <= BAND_HZ[1] * (1 + 1e-9))
    model_density = np.sqrt(smoothed(frequency, power, spot[in_band]))
    bins = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    step = frequency[1] - frequency[0]
    gain = model_gain(read_params(params_path), code, wide, frequency[bins], rsource)
    return {
        "rms_difference_db": rms_difference_db(model_density, onoise[in_band]),
        "transistor_out_uv": band_total(spot, onoise) * 1e6,
        "model_out_uv": math.sqrt(np.sum(power[bins]) * step) * 1e6,
        "transistor_in_uv": band_total(spot, inoise) * 1e6,
        "model_in_uv": math.sqrt(np.sum(power[bins] / gain ** 2) * step) * 1e6,
        "points": int(in_band.sum()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model output noise, one sample a line after a header")
    parser.add_argument("spectrum", help="wrdata of inoise_spectrum and onoise_spectrum")
    parser.add_argument("--params", required=True)
    parser.add_argument("--code", type=int, default=82)
    parser.add_argument("--wide", action="store_true")
    parser.add_argument("--rsource", type=float, default=0.0, help="source resistance per side (ohm)")
    args = parser.parse_args(argv)
    result = compare(args.record, args.spectrum, args.params, args.code, args.wide, args.rsource)
    for name, value in result.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
