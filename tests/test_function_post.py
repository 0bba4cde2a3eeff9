import math

import numpy as np
import pytest

import function_post
from harmonics import RecordError


def record(gain_offsets=None, kick=0.0):
    gain_offsets = gain_offsets or {}
    time = np.linspace(0, 14.5e-3, 29001)
    schedule = [(0.0, 82, 4.04e-3), (5e-3, 42, 40e-3), (7.25e-3, 41, 40e-3), (9.5e-3, 0, 0.4), (11.5e-3, 82, 4.04e-3)]
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, (start, code, amplitude) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else 1.0
        inside = (time >= start) & (time < stop)
        gain = 10 ** ((function_post.nominal_gain_db(code) + gain_offsets.get(start, 0.0)) / 20)
        wave = amplitude * np.sin(2 * math.pi * 1e3 * time[inside])
        source[inside] = wave
        output[inside] = -gain * wave + 0.01
    after = time - 7.25e-3
    output += np.where(after >= 0, kick * np.exp(-after / 20e-6), 0.0)
    return time, output, source


def worst(time, output, source):
    return max(abs(gain - function_post.nominal_gain_db(code)) for code, gain, _ in function_post.gains(time, output, source).values())


def test_exact_gains_give_no_error():
    assert worst(*record()) < 2e-3


def test_gain_error_found_in_first_or_last_window():
    assert worst(*record({0.0: 0.3, 9.5e-3: -0.1})) == pytest.approx(0.3, abs=3e-3)
    assert worst(*record({0.0: -0.1, 11.5e-3: 0.4})) == pytest.approx(0.4, abs=3e-3)


def test_kick_of_known_height():
    # the kick decays over 20 us and is read from 2 us after the edge
    time, output, _ = record(kick=0.03)
    assert function_post.kick_mv(time, output) == pytest.approx(30.0 * math.exp(-0.1), abs=1.0)
    time, output, _ = record(kick=-0.012)
    assert function_post.kick_mv(time, output) == pytest.approx(12.0 * math.exp(-0.1), abs=1.0)
    time, output, _ = record()
    assert function_post.kick_mv(time, output) < 1.0


def test_record_cut_short_fails():
    time, output, source = record()
    keep = time < 13e-3
    with pytest.raises(RecordError):
        function_post.gains(time[keep], output[keep], source[keep])
