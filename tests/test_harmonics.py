import math
from pathlib import Path

import numpy as np
import pytest

import harmonics
from harmonics import RecordError

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, step, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, frequency, parts):
    signal = np.zeros_like(time)
    for order, amplitude, phase in parts:
        signal += amplitude * np.sin(2 * math.pi * order * frequency * time + phase)
    return signal


def test_thd_of_known_harmonics():
    time = uneven_time(4e-3, 0.5e-6)
    signal = tone(time, 1e3, [(1, 0.4, 0.3), (2, 0.4 * 10 ** (-70 / 20), 1.0), (3, 0.4 * 10 ** (-60 / 20), -0.4)])
    amplitudes = harmonics.phasors(time, signal, 1e3, 2, 10)
    assert abs(amplitudes[0]) == pytest.approx(0.4, rel=1e-4)
    assert harmonics.thd_db(amplitudes) == pytest.approx(10 * math.log10(1e-7 + 1e-6), abs=0.05)
    assert harmonics.hd3_db(amplitudes) == pytest.approx(-60.0, abs=0.05)


def test_window_start_selects_the_right_part():
    time = uneven_time(4e-3, 0.5e-6)
    signal = np.where(time < 2e-3, 0.1, 0.3) * np.sin(2 * math.pi * 1e3 * time)
    early = harmonics.phasors(time, signal, 1e3, 1, 1, start=0.5e-3)[0]
    late = harmonics.phasors(time, signal, 1e3, 1, 1, start=2.5e-3)[0]
    assert abs(early) == pytest.approx(0.1, rel=1e-3)
    assert abs(late) == pytest.approx(0.3, rel=1e-3)


def test_open_loop_hd3_recovers_the_distortion_source():
    # output = A*bus + d and bus = -beta*output, with A*beta = 2 so that a swapped sign
    # in the correction lands 9.5 dB away
    gain = 200 * np.exp(-1j * math.radians(5))
    beta = 0.01
    distortion = 0.4 * 10 ** (-50 / 20) * np.exp(0.7j)
    out3 = distortion / (1 + gain * beta)
    output = np.array([0.4, 0, out3])
    bus = np.array([-beta * 0.4, 0, -beta * out3])
    assert harmonics.open_loop_hd3_db(output, bus, gain) == pytest.approx(-50.0, abs=0.01)
    assert harmonics.hd3_db(output) < -58


def test_rebuild_matches_the_signal():
    time = uneven_time(3e-3, 1e-6)
    signal = 0.05 + tone(time, 1e3, [(1, 0.2, 0.1), (3, 0.01, 0.5)])
    start = 1e-3
    amplitudes = harmonics.phasors(time, signal, 1e3, 1, 3, start)
    dc = harmonics.mean(time, signal, 1e3, 1, start)
    assert dc == pytest.approx(0.05, abs=1e-5)
    rebuilt = harmonics.rebuild(time, dc, amplitudes, 1e3, start)
    assert np.max(np.abs(rebuilt - signal)) < 1e-4


def test_record_shorter_than_window_fails():
    time = uneven_time(1.5e-3, 1e-6)
    with pytest.raises(RecordError):
        harmonics.phasors(time, np.sin(2 * math.pi * 1e3 * time), 1e3, 2, 3)


def test_garbled_and_short_files_fail():
    with pytest.raises(RecordError):
        harmonics.read_columns(CASES / "garbled_tran.txt", 3)
    with pytest.raises(RecordError):
        harmonics.read_columns(CASES / "short_row_tran.txt", 3)
    with pytest.raises(RecordError):
        harmonics.read_columns(CASES / "empty.txt", 3)


def test_missing_file_fails():
    with pytest.raises(OSError):
        harmonics.read_columns(CASES / "no_such_record.txt", 3)


def test_worst_of_the_two_offsets_in_either_order():
    import thd_post

    low = {"thd_db": -90.0, "hd3_db": -100.0, "ol_hd3_db": -70.0, "vout_pp_v": 0.80}
    high = {"thd_db": -80.0, "hd3_db": -105.0, "ol_hd3_db": -75.0, "vout_pp_v": 0.79}
    for order in ([low, high], [high, low]):
        result = thd_post.worst(order)
        assert result == {"thd_db": -80.0, "hd3_db": -100.0, "ol_hd3_db": -70.0, "vout_pp_v": 0.79}
