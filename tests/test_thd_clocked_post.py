import math

import numpy as np
import pytest

import thd_clocked_post
from harmonics import RecordError

CLOCK = 1.024e6


def record(kick_v=0.0, kick_phase=(0.0, 0.1), hd3_db=-60.0, clock_swing=1.2, periods=1100):
    points = 32
    time = np.arange(periods * points) / (CLOCK * points)
    tone = 0.4 * np.sin(2 * math.pi * 1e3 * time)
    signal = tone + 0.4 * 10 ** (hd3_db / 20) * np.sin(2 * math.pi * 3e3 * time)
    phase = (time * CLOCK) % 1.0
    inside = (phase >= kick_phase[0]) & (phase < kick_phase[1])
    signal = signal + kick_v * np.sign(tone) * inside
    clock = np.where(phase < 0.5, clock_swing, 0.0)
    return np.column_stack([time, signal, clock])


def test_known_third_harmonic():
    result = thd_clocked_post.figures(record(hd3_db=-60.0))
    assert result["thd_db"] == pytest.approx(-60.0, abs=0.2)
    assert result["thd_average_db"] == pytest.approx(-60.0, abs=0.2)


def test_known_third_harmonic_is_not_halved_or_doubled():
    result = thd_clocked_post.figures(record(hd3_db=-80.0))
    assert result["thd_db"] == pytest.approx(-80.0, abs=0.5)


def test_kick_that_follows_the_sign_is_seen_at_its_phase():
    # a 1 mV kick in phase with the tone, seen whole by a sampler at its phase
    early = thd_clocked_post.figures(record(kick_v=1e-3, kick_phase=(0.0, 0.1), hd3_db=-120))
    late = thd_clocked_post.figures(record(kick_v=1e-3, kick_phase=(0.8, 0.9), hd3_db=-120))
    square = 20 * math.log10(1e-3 * 4 / math.pi * math.sqrt(sum(1 / n ** 2 for n in (3, 5, 7, 9))) / 0.4)
    for result in (early, late):
        assert result["thd_db"] == pytest.approx(square, abs=1.0)
        assert result["thd_average_db"] < result["thd_db"] - 15


def test_clock_that_does_not_switch_fails():
    with pytest.raises(RecordError):
        thd_clocked_post.figures(record(clock_swing=0.0))


def test_short_record_fails():
    with pytest.raises(RecordError):
        thd_clocked_post.figures(record(periods=800))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(OSError):
        thd_clocked_post.main(tmp_path)
    (tmp_path / "thd_clocked_tran.txt").write_text("time vod clk\n0 0.1\n")
    with pytest.raises(RecordError):
        thd_clocked_post.main(tmp_path)
