#!/usr/bin/env python3
"""Plots of the datasheet from the data files that the benches leave in a sign-off run folder."""

import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import thd_post  # noqa: E402
from harmonics import RecordError, phasors, read_columns  # noqa: E402
from loop_post import record as loop_record  # noqa: E402
from loopgain import phase_margin  # noqa: E402
from steps_post import CODES, read_gains, steps  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
LOOP_CORNERS = ("tt", "slow_cold")
STARTUP_CORNERS = ("tt", "slow_cold")
STEP_DB = 0.5
SIZE_INCHES = (6.4, 4.0)
DPI = 100


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run of {bench} at {corner}")
    return folder


def sample_folders(run, bench, corner):
    """Mismatch runs of one bench at one corner, in the order of their sample numbers."""
    base = run / "spec" / bench
    found = []
    for folder in base.glob(f"{corner}_sample_*"):
        number = folder.name[len(corner) + len("_sample_"):]
        if not number.isdigit():
            continue
        found.append((int(number), folder))
    if not found:
        raise RecordError(f"{base}: no mismatch runs at {corner}")
    return [folder for _, folder in sorted(found)]


def positive_spectrum(path, columns=2):
    """Frequency and one or more positive values from a wrdata file, frequency increasing."""
    data = read_columns(path, columns)
    frequency = data[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError(f"{path}: frequency is not positive and increasing")
    return data


def gain_steps(path):
    """Gain in dB by code and the error of each step against 0.5 dB, from a steps_sweep.txt."""
    gains = read_gains(path)
    return gains, steps(gains) - STEP_DB


def noise_density(path):
    data = positive_spectrum(path)
    if np.any(data[:, 1] <= 0):
        raise RecordError(f"{path}: noise density is not positive")
    return data[:, 0], data[:, 1]


def harmonic_levels(path):
    """Fundamental peak amplitude (V) and harmonics 2 and up in dBc, from a thd_tran record."""
    tran = read_columns(path, 3)
    amplitudes = phasors(tran[:, 0], tran[:, 1], thd_post.FREQUENCY, thd_post.CYCLES, thd_post.HARMONICS)
    fundamental = abs(amplitudes[0])
    if fundamental <= 0:
        raise RecordError(f"{path}: no fundamental")
    levels = 20.0 * np.log10(np.maximum(np.abs(amplitudes[1:]), 1e-30) / fundamental)
    return fundamental, levels


def loop_bode(folder, name="dm_c0_wide"):
    """Frequency, loop gain in dB, phase in degrees from the lowest frequency, phase margin and crossing."""
    frequency, gain = loop_record(folder, name)
    margin, crossing = phase_margin(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return frequency, 20.0 * np.log10(np.abs(gain)), np.degrees(phase), margin, crossing


def rejection(path):
    data = positive_spectrum(path)
    return data[:, 0], data[:, 1]


def startup_record(path):
    """Time and the supply, vcm, outp and outn of one ramp."""
    data = read_columns(path, 5)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time is not increasing")
    return data


def model_gain(path):
    """Code, transistor gain, model gain and the model's error (model minus transistors), all in dB."""
    data = read_columns(path, 3)
    codes = data[:, 0]
    if not np.array_equal(codes, np.arange(CODES)):
        raise RecordError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return codes, data[:, 1], data[:, 2], data[:, 2] - data[:, 1]


def model_noise(path):
    data = positive_spectrum(path, 3)
    if np.any(data[:, 1:] <= 0):
        raise RecordError(f"{path}: noise density is not positive")
    return data[:, 0], data[:, 1], data[:, 2]


def collect(run):
    """Every data set of the plots; a missing or garbled file fails."""
    data = {}

    # gain and step error, tt samples
    samples = sample_folders(run, "steps", "tt")
    data["steps"] = [(folder.name, *gain_steps(folder / "steps_sweep.txt")) for folder in samples]

    # noise at code 82
    data["noise"] = [(corner, *noise_density(corner_folder(run, "noise", corner) / "noise_spectrum.txt"))
                     for corner in CORNERS]

    # harmonics at 0.8 Vpp
    folder = corner_folder(run, "thd", "tt")
    data["thd"] = [(label, *harmonic_levels(folder / f"thd_tran_{label}.txt")) for label in thd_post.RECORDS]

    # loop gain at code 0
    data["loop"] = [(corner, *loop_bode(corner_folder(run, "loop", corner))) for corner in LOOP_CORNERS]

    # supply rejection, tt samples
    data["psrr"] = [(folder.name, *rejection(folder / "psrr_sweep.txt")) for folder in sample_folders(run, "psrr", "tt")]

    # start-up on a 100 ns ramp
    data["startup"] = [(corner, startup_record(corner_folder(run, "startup", corner) / "startup_ramp.txt"))
                       for corner in STARTUP_CORNERS]

    # model against transistors
    data["model_gain"] = [(corner, *model_gain(corner_folder(run, "model", corner) / "model_gain.txt"))
                          for corner in CORNERS]
    data["model_noise"] = [(corner, *model_noise(corner_folder(run, "model", corner) / "model_noise.txt"))
                           for corner in CORNERS]
    return data


def draw(data, out, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    written = []

    def save(figure, name):
        figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="dimgrey")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = out / f"datasheet_{name}.png"
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=DPI, facecolor="white")
        plt.close(figure)

        # a palette of 64 colours keeps the files small enough for the repository
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
        written.append(path)

    # gain and step error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    codes = np.arange(CODES)
    name, gains, _ = data["steps"][0]
    top.plot(codes, gains, color="C0")
    top.set_ylabel("gain (dB)")
    top.set_title("Gain by code and step error, extracted core, steps at tt")
    for name, _, error in data["steps"]:
        bottom.plot(codes[1:] - 0.5, error, color="C1", linewidth=0.7)
    bottom.axvline(41.5, color="grey", linestyle=":")
    bottom.set_ylabel("step - 0.5 dB (dB)")
    bottom.set_xlabel(f"code (gain of {data['steps'][0][0].replace('_', ' ')}, errors of {len(data['steps'])} samples)")
    save(figure, "gain")

    # input noise
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for corner, frequency, density in data["noise"]:
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/√Hz)")
    axis.set_title("Input-referred noise at code 82 (40 dB), extracted core, noise")
    axis.legend()
    save(figure, "noise")

    # harmonics
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    width = 0.38
    for index, (record, fundamental, levels) in enumerate(data["thd"]):
        orders = np.arange(2, levels.size + 2)
        axis.bar(orders + (index - 0.5) * width, levels + 160, width, bottom=-160, label=f"{record} 2 mV input dc")
    axis.set_ylim(-160, 0)
    axis.set_xlabel("harmonic of 1 kHz")
    axis.set_ylabel("level (dBc)")
    swing = 2 * data["thd"][0][1]
    axis.set_title(f"Harmonics at code 82, {swing:.2f} Vpp differential, extracted core, thd at tt")
    axis.legend()
    save(figure, "thd")

    # loop gain at code 0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for corner, frequency, magnitude, phase, margin, crossing in data["loop"]:
        top.semilogx(frequency, magnitude, label=f"{corner}, {crossing / 1e6:.2f} MHz, {margin:.1f}° margin")
        bottom.semilogx(frequency, phase, label=corner)
    top.axhline(0, color="grey", linestyle=":")
    bottom.axhline(-180, color="grey", linestyle=":")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Differential loop gain at code 0, wide range, extracted core, loop")
    top.legend()
    save(figure, "loop")

    # supply rejection
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for name, frequency, level in data["psrr"]:
        axis.semilogx(frequency, level, color="C0", linewidth=0.7)
    axis.axvline(10e3, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output-referred rejection (dB)")
    axis.set_title(f"Differential supply rejection at code 82, {len(data['psrr'])} tt samples, extracted core, psrr")
    save(figure, "psrr")

    # start-up
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for index, (corner, record) in enumerate(data["startup"]):
        time = record[:, 0] * 1e3
        style = "-" if index == 0 else "--"
        axis.plot(time, record[:, 1], style, color="C0", label=f"vdd {corner}")
        axis.plot(time, record[:, 2], style, color="C1", label=f"vcm {corner}")
        axis.plot(time, record[:, 3], style, color="C2", label=f"outp {corner}")
        axis.plot(time, record[:, 4], style, color="C3", label=f"outn {corner}")
    axis.set_xlabel("time from the start of the supply ramp (ms)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up after a 100 ns ramp at code 82, extracted core, startup")
    axis.legend(ncol=2)
    save(figure, "startup")

    # model against transistors
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for corner, codes, _, _, error in data["model_gain"]:
        axis.plot(codes, error, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("model - transistors (dB)")
    axis.set_title("Gain of the model against the transistors, model")
    axis.legend()
    save(figure, "model_gain")

    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for index, (corner, frequency, transistors, model) in enumerate(data["model_noise"]):
        axis.loglog(frequency, transistors * 1e9, color=f"C{index}", label=f"transistors {corner}")
        axis.loglog(frequency, model * 1e9, "--", color=f"C{index}", label=f"model {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/√Hz)")
    axis.set_title("Input noise of the model against the transistors, model")
    axis.legend(ncol=2)
    save(figure, "model_noise")
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off output folder, such as build/signoff/necora")
    parser.add_argument("out", type=Path, help="folder of the PNG files")
    parser.add_argument("--label", required=True, help="the run that made the data, such as 'CI run of abc1234'")
    args = parser.parse_args()
    data = collect(args.run)
    args.out.mkdir(parents=True, exist_ok=True)
    for path in draw(data, args.out, args.label):
        print(path)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RecordError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
