import math
import sys

import numpy as np
import pytest

import datasheet_plots
from harmonics import RecordError


def write_columns(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drawing_library_is_not_imported():
    assert "matplotlib" not in sys.modules


def test_step_error_of_a_known_sweep(tmp_path):
    gains = -1.0 + 0.5 * np.arange(83)
    gains[60:] += 0.1
    rows = []
    for code, gain in enumerate(gains):
        for source in (-1e-3, 1e-3):
            rows.append([source, code, -source * 10 ** (gain / 20), source])
    path = write_columns(tmp_path / "steps_sweep.txt", ["v-sweep", "code", "output", "input"], rows)
    measured, error = datasheet_plots.gain_steps(path)
    assert measured == pytest.approx(gains, abs=1e-9)
    assert error[59] == pytest.approx(0.1, abs=1e-9)
    assert np.abs(np.delete(error, 59)).max() < 1e-9


def test_harmonic_levels_of_a_known_tone(tmp_path):
    time = np.arange(0, 3e-3, 1e-7)
    phase = 2 * math.pi * 1e3 * time
    signal = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(3 * phase) + 0.4e-4 * np.cos(2 * phase)
    path = write_columns(tmp_path / "thd_tran_plus.txt", ["time", "vod", "vbus"],
                         np.column_stack([time, signal, signal / 100]))
    fundamental, levels = datasheet_plots.harmonic_levels(path)
    assert fundamental == pytest.approx(0.4, rel=1e-4)
    assert levels[0] == pytest.approx(-80.0, abs=0.05)
    assert levels[1] == pytest.approx(-60.0, abs=0.05)
    assert levels[2:].max() < -120


def test_loop_bode_of_a_one_pole_loop(tmp_path):
    frequency = np.logspace(1, 7, 121)
    gain = 1000.0 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 3e6)
    current = gain / (1 + gain)
    zeros = np.zeros_like(frequency)
    write_columns(tmp_path / "loop_dm_c0_wide_v.txt", ["frequency", "re", "im"], np.column_stack([frequency, zeros, zeros]))
    write_columns(tmp_path / "loop_dm_c0_wide_i.txt", ["frequency", "re", "im"],
                  np.column_stack([frequency, current.real, current.imag]))
    frequency, magnitude, phase, margin, crossing = datasheet_plots.loop_bode(tmp_path)
    assert magnitude[0] == pytest.approx(60.0, abs=0.01)
    assert phase[np.argmin(abs(frequency - 1e3))] == pytest.approx(-45.0, abs=0.1)
    fine = np.logspace(5, 7, 200001)
    unity = fine[np.argmin(abs(np.abs(1000.0 / (1 + 1j * fine / 1e3) / (1 + 1j * fine / 3e6)) - 1))]
    assert crossing == pytest.approx(unity, rel=0.01)
    lag = math.degrees(math.atan(unity / 1e3) + math.atan(unity / 3e6))
    assert margin == pytest.approx(180 - lag, abs=0.5)


def test_model_error_is_model_minus_transistors(tmp_path):
    codes = np.arange(83)
    transistors = -1.0 + 0.5 * codes
    model = transistors + 0.02
    path = write_columns(tmp_path / "model_gain.txt", ["code", "transistors_db", "model_db"],
                         np.column_stack([codes, transistors, model]))
    _, _, _, error = datasheet_plots.model_gain(path)
    assert error == pytest.approx(np.full(83, 0.02))
    write_columns(path, ["code", "transistors_db", "model_db"], np.column_stack([codes[:-1], transistors[:-1], model[:-1]]))
    with pytest.raises(RecordError):
        datasheet_plots.model_gain(path)


def test_samples_in_numeric_order_and_missing_corner(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt_sample_1", "slow_cold_sample_3"):
        (tmp_path / "spec" / "psrr" / name).mkdir(parents=True)
    found = datasheet_plots.sample_folders(tmp_path, "psrr", "tt")
    assert [folder.name for folder in found] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    with pytest.raises(RecordError):
        datasheet_plots.sample_folders(tmp_path, "psrr", "fast_hot")
    with pytest.raises(RecordError):
        datasheet_plots.corner_folder(tmp_path, "noise", "tt")


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_plots.noise_density(tmp_path / "noise_spectrum.txt")
    path = tmp_path / "noise_spectrum.txt"
    path.write_text("frequency inoise_spectrum\n100 1e-7\n200 nan-ish\n")
    with pytest.raises(RecordError):
        datasheet_plots.noise_density(path)
    write_columns(path, ["frequency", "inoise_spectrum"], [[100, 1e-7], [50, 1e-7]])
    with pytest.raises(RecordError):
        datasheet_plots.noise_density(path)
    write_columns(path, ["frequency", "inoise_spectrum"], [[100, 1e-7], [200, -1e-7]])
    with pytest.raises(RecordError):
        datasheet_plots.noise_density(path)


def test_run_without_bench_data_fails(tmp_path):
    (tmp_path / "spec" / "steps" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(OSError):
        datasheet_plots.collect(tmp_path)
