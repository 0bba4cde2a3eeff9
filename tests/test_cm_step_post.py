import math

import numpy as np
import pytest

import cm_step_post
from harmonics import RecordError

START, STOP = 50e-6, 550e-6


def record(peak, tau, omega=0.0, settled=2e-3):
    time = np.linspace(0, 1.05e-3, 105001)
    after = np.clip(time - START, 0, None)
    bump = peak * np.exp(-after / tau) * np.cos(omega * after)
    return time, np.where(time >= START, settled + bump, settled)


def test_exponential_settling():
    time, common = record(10e-3, 5e-6)
    settle, peak, ring = cm_step_post.response(time, common, START, STOP)
    assert settle == pytest.approx(5e-6 * math.log(10), rel=1e-3)
    assert peak == pytest.approx(10e-3, rel=1e-3)
    assert ring == pytest.approx(0.0, abs=1e-9)


def test_ringing_with_negative_peak():
    tau, omega = 4e-6, 2 * math.pi * 200e3
    time, common = record(-8e-3, tau, omega)
    settle, peak, ring = cm_step_post.response(time, common, START, STOP)
    first = (math.pi - math.atan(1 / (omega * tau))) / omega
    assert peak == pytest.approx(-8e-3, rel=1e-3)
    assert ring == pytest.approx(8e-3 * math.exp(-first / tau) * abs(math.cos(omega * first)), rel=1e-2)
    envelope = tau * math.log(8)
    assert envelope / 2 < settle <= envelope


def test_small_response_settles_at_once():
    time, common = record(0.5e-3, 5e-6)
    assert cm_step_post.response(time, common, START, STOP)[0] == 0.0


def test_worst_in_either_order():
    fast = (1e-6, -4e-3, 1e-3)
    slow = (9e-6, 2e-3, 0.0)
    expected = {"ocm_settle_us": pytest.approx(9.0), "ocm_overshoot_mv": pytest.approx(4.0), "ocm_ring_mv": pytest.approx(1.0)}
    assert cm_step_post.worst({"c82_up": fast, "c0_up": slow}) == expected
    assert cm_step_post.worst({"c0_up": slow, "c82_up": fast}) == expected
    with pytest.raises(RecordError):
        cm_step_post.worst({})


def test_unsettled_or_short_record_fails():
    time, common = record(10e-3, 200e-6)
    with pytest.raises(RecordError):
        cm_step_post.response(time, common, START, STOP)
    time, common = record(10e-3, 5e-6)
    keep = time < 400e-6
    with pytest.raises(RecordError):
        cm_step_post.response(time[keep], common[keep], START, STOP)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        cm_step_post.main(tmp_path)
