import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop_post
from harmonics import read_columns
from loopgain import LoopError, gain_margin, loop_gain, phase_margin

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(dc, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 181)
    gain = two_pole(frequency, 1e4, 100.0, 2e6)
    margin, crossing = phase_margin(frequency, gain)
    expected, expected_crossing = exact_margin(1e4, 100.0, 2e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_worst_crossing_is_taken_in_either_order():
    frequency = np.array([0.1, 1, 10, 100, 1000])
    magnitude = np.array([20, 10, 0.1, 10, 0.1])
    worst_last = magnitude * np.exp(1j * np.radians([0, -20, -100, -100, -160]))
    worst_first = magnitude * np.exp(1j * np.radians([0, -140, -140, -60, -20]))
    assert phase_margin(frequency, worst_last)[0] == pytest.approx(50.0, abs=1e-6)
    assert phase_margin(frequency, worst_first)[0] == pytest.approx(40.0, abs=1e-6)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(LoopError):
        phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 2e6))


def test_loop_without_crossing_or_gain_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(LoopError):
        phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 2e6))
    with pytest.raises(LoopError):
        phase_margin(frequency, two_pole(frequency, 0.5, 100.0, 2e6))
    with pytest.raises(LoopError):
        phase_margin(frequency[:-1], two_pole(frequency, 1e4, 100.0, 2e6))


def test_gain_margin_of_a_three_pole_loop():
    # the double pole at 1 MHz turns the phase through -180 degrees at 1 MHz, where |T| is 1/2
    frequency = np.logspace(0, 9, 361)
    gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 1e6) ** 2)
    margin, crossing = gain_margin(frequency, gain)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.05)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_least_gain_margin_is_taken_in_either_order():
    frequency = np.array([1, 10, 100, 1000, 1e4])
    phase = np.exp(1j * np.radians([0, -150, -210, -150, -210]))
    least_first = np.array([100, 0.5, 0.1, 0.05, 0.01]) * phase
    least_last = np.array([100, 0.02, 0.01, 0.5, 0.1]) * phase
    margin, crossing = gain_margin(frequency, least_first)
    assert margin == pytest.approx(-20 * math.log10(math.sqrt(0.5 * 0.1)), abs=1e-6)
    assert crossing == pytest.approx(math.sqrt(10 * 100))
    margin, crossing = gain_margin(frequency, least_last)
    assert margin == pytest.approx(-20 * math.log10(math.sqrt(0.5 * 0.1)), abs=1e-6)
    assert crossing == pytest.approx(math.sqrt(1000 * 1e4))


def test_loop_without_phase_crossing_fails():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(LoopError):
        gain_margin(frequency, two_pole(frequency, 1e4, 100.0, 2e6))
    with pytest.raises(LoopError):
        gain_margin(frequency, -two_pole(frequency, 1e4, 100.0, 2e6))


def test_worst_common_mode_loop_in_either_order():
    assert loop_post.worst_common_mode({"dm_c0_wide": 30.0, "cmo_c0_wide": 61.0, "cm1_c0_wide": 52.0}) == 52.0
    assert loop_post.worst_common_mode({"cm1_c0_wide": 52.0, "cmo_c0_wide": 61.0, "dm_c0_wide": 30.0}) == 52.0
    assert loop_post.worst_common_mode({"cmo_c82_low": 48.0, "cm1_c82_low": 70.0}) == 48.0
    with pytest.raises(LoopError):
        loop_post.worst_common_mode({"dm_c0_wide": 60.0})


def test_worst_differential_loop_in_either_order():
    assert loop_post.worst_differential({"dm_c0_wide": 6.5, "dm_c41_wide": 5.9, "cm1_c0_wide": 3.0}) == 5.9
    assert loop_post.worst_differential({"cm1_c0_wide": 3.0, "dm_c41_wide": 7.5, "dm_c0_wide": 6.5}) == 6.5
    with pytest.raises(LoopError):
        loop_post.worst_differential({"cmo_c0_wide": 12.0})


def test_injection_in_ngspice_gives_the_known_loop_gain(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASES / "tian_known.sp", tmp_path)
    subprocess.run([ngspice, "-b", "tian_known.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    voltage = read_columns(tmp_path / "tian_v.txt", 3)
    current = read_columns(tmp_path / "tian_i.txt", 3)
    frequency = voltage[:, 0]
    measured = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])

    gm, ro, co, rf, rin, cn, cl = 1e-3, 100e3, 10e-12, 90e3, 10e3, 1e-12, 2e-12
    s = 2j * math.pi * frequency
    input_node = 1 / (1 / rin + s * cn)
    beta = input_node / (input_node + rf)
    load = s * cl + 1 / (rf + input_node)
    expected = gm * beta / (1 / ro + s * co + load)
    assert np.max(np.abs(measured / expected - 1)) < 1e-3
    assert measured[0].real == pytest.approx(gm * ro * 0.1 / (1 + ro / (rf + rin)), rel=1e-3)
