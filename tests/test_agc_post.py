import math

import numpy as np
import pytest

import agc_post
from harmonics import RecordError

VDD = 1.2


def record(changes=((0.5e-3, 81), (0.8e-3, 80)), step_v=0.0, stop=2.0e-3, release=0.2e-3, start_code=82,
           frequency=5e3):
    """A 5 kHz tone whose amplitude falls 0.5 dB at each change, with a step of step_v there."""
    time = np.arange(0, stop, 0.5e-6)
    code = np.full(len(time), start_code)
    amplitude = np.full(len(time), 0.452)
    offset = np.zeros(len(time))
    for moment, value in changes:
        later = time >= moment
        code[later] = value
        amplitude[later] *= 10 ** (-0.5 / 20)
        offset[later] += step_v
    vod = amplitude * np.sin(2 * math.pi * frequency * time) + offset
    hold = np.where(time < release, VDD, 0.0)
    bits = np.array([[VDD * ((value >> bit) & 1) for bit in range(6, -1, -1)] for value in code])
    return np.column_stack([time, vod, np.full(len(time), frequency), hold, bits])


def test_settling_and_final_level():
    result = agc_post.figures(record())
    assert result["agc_settle_ms"] == pytest.approx(0.6, abs=0.002)
    assert result["agc_final_peak_v"] == pytest.approx(0.452 * 10 ** (-1 / 20), rel=1e-3)
    assert result["agc_final_code"] == 80
    assert result["agc_changes"] == 2


def test_click_of_known_size_in_either_direction():
    for step in (5e-3, -5e-3):
        result = agc_post.figures(record(step_v=step))
        assert result["agc_click_mv"] == pytest.approx(5.0, abs=0.8)


def test_changes_at_crossings_make_no_click():
    # 5 kHz crossings at multiples of 100 us
    result = agc_post.figures(record(changes=((0.5e-3, 81), (0.8e-3, 80))))
    assert result["agc_click_mv"] < 0.8


def test_largest_click_is_taken_in_either_order():
    first = record(changes=((0.5e-3, 81),), step_v=8e-3)
    second = record(changes=((0.5e-3, 81), (0.8e-3, 80)), step_v=0.0)
    # a large step at the first change, none at the second, and the other way round
    mixed = second.copy()
    mixed[:, 1] = second[:, 1] + np.where((second[:, 0] >= 0.5e-3) & (second[:, 0] < 0.8e-3), 8e-3, 0.0)
    assert agc_post.figures(mixed)["agc_click_mv"] == pytest.approx(8.0, abs=0.8)
    reverse = second.copy()
    reverse[:, 1] = second[:, 1] + np.where(second[:, 0] >= 0.8e-3, 8e-3, 0.0)
    assert agc_post.figures(reverse)["agc_click_mv"] == pytest.approx(8.0, abs=0.8)
    assert agc_post.figures(first)["agc_click_mv"] == pytest.approx(8.0, abs=0.8)


def test_click_at_1khz_off_the_crossing():
    # a change 90 degrees past a crossing of a 1 kHz tone, where the output steps by 0.5 dB of its peak
    result = agc_post.figures(record(changes=((1.25e-3, 81),), frequency=1e3, stop=2.4e-3))
    expected = 0.452 * (1 - 10 ** (-0.5 / 20)) * 1e3
    assert result["agc_click_mv"] == pytest.approx(expected, rel=0.05)


def test_frequency_outside_the_band_fails():
    with pytest.raises(RecordError):
        agc_post.figures(record(frequency=0.0))


def test_no_change_fails():
    with pytest.raises(RecordError):
        agc_post.figures(record(changes=()))


def test_hold_that_never_falls_fails():
    with pytest.raises(RecordError):
        agc_post.figures(record(release=5e-3))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(OSError):
        agc_post.main(tmp_path)
    (tmp_path / "agc_tran.txt").write_text("time vod\n0 0.1 0.2\n")
    with pytest.raises(RecordError):
        agc_post.main(tmp_path)
