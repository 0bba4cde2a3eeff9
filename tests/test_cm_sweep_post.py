import math

import numpy as np
import pytest

import cm_sweep_post
from harmonics import RecordError


def record(code, gain_error_db=0.0, hd3_db=-200.0, common=0.0, sign=-1):
    time = np.linspace(0, 4e-3, 8001)
    amplitude = 4.04e-3 if code == 82 else 0.4489
    source = amplitude * np.sin(2 * math.pi * 1e3 * time)
    gain = 10 ** ((cm_sweep_post.nominal_gain_db(code) + gain_error_db) / 20)
    fundamental = sign * gain * source
    third = gain * amplitude * 10 ** (hd3_db / 20) * np.sin(2 * math.pi * 3e3 * time)
    output = fundamental + third
    return np.column_stack([time, output, source, np.full_like(time, common)])


def test_known_gain_error_and_thd():
    result = cm_sweep_post.figures(record(82, gain_error_db=0.2, hd3_db=-70.0, common=3e-3), 82)
    assert result["gain_error_db"] == pytest.approx(0.2, abs=1e-3)
    assert result["thd_db"] == pytest.approx(-70.0, abs=0.05)
    assert result["ocm_mv"] == pytest.approx(3.0, abs=1e-3)
    result = cm_sweep_post.figures(record(0, gain_error_db=-0.05, hd3_db=-80.0), 0)
    assert result["gain_error_db"] == pytest.approx(-0.05, abs=1e-3)
    assert result["thd_db"] == pytest.approx(-80.0, abs=0.05)


def test_code_sets_the_nominal_gain():
    # a record at code 0 read as code 82 is 41 dB off
    result = cm_sweep_post.figures(record(0), 82)
    assert result["gain_error_db"] == pytest.approx(-41.0, abs=1e-3)


def test_worst_in_either_order():
    low = {"gain_error_db": -0.3, "thd_db": -90.0}
    high = {"gain_error_db": 0.1, "thd_db": -70.0}
    assert cm_sweep_post.worst({82: low, 0: high}) == {"gain_error_db": 0.3, "thd_db": -70.0}
    assert cm_sweep_post.worst({0: high, 82: low}) == {"gain_error_db": 0.3, "thd_db": -70.0}
    with pytest.raises(RecordError):
        cm_sweep_post.worst({})


def test_silent_or_short_record_fails():
    silent = record(82)
    silent[:, 2] = 0.0
    with pytest.raises(RecordError):
        cm_sweep_post.figures(silent, 82)
    with pytest.raises(RecordError):
        cm_sweep_post.figures(record(82)[:1000], 82)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        cm_sweep_post.main(tmp_path)
