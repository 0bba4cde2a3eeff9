import math
from pathlib import Path

import numpy as np
import pytest

import steps_post
from harmonics import RecordError

CASES = Path(__file__).parent / "cases"


def write_gains(path, gains_db, skip=None):
    rows = [" v-sweep code output input"]
    for code, gain in enumerate(gains_db):
        if code == skip:
            continue
        magnitude = 10 ** (gain / 20)
        for source in (-1e-3, 1e-3):
            rows.append(f" {source:.6e} {code} {-magnitude * source + 0.01:.10e} {source * 0.9998:.10e}")
    path.write_text("\n".join(rows) + "\n")


def test_case_file_with_one_raised_code():
    # code 30 sits 0.05 dB high, so the step into it is 0.55 dB and the step out 0.45 dB
    gains = steps_post.read_gains(CASES / "steps_sweep_c30_high.txt")
    step = steps_post.steps(gains)
    assert step.max() == pytest.approx(0.55, abs=1e-4)
    assert step.min() == pytest.approx(0.45, abs=1e-4)
    assert int(np.argmax(step)) == 29


def test_smallest_step_found_at_either_end(tmp_path):
    nominal = -1 + 0.5 * np.arange(83)
    low_first = nominal.copy()
    low_first[1:] -= 0.2
    low_last = nominal.copy()
    low_last[82] += 0.3
    write_gains(tmp_path / "first.txt", low_first)
    write_gains(tmp_path / "last.txt", low_last)
    first = steps_post.steps(steps_post.read_gains(tmp_path / "first.txt"))
    last = steps_post.steps(steps_post.read_gains(tmp_path / "last.txt"))
    assert first.min() == pytest.approx(0.3, abs=1e-6)
    assert first.max() == pytest.approx(0.5, abs=1e-6)
    assert last.min() == pytest.approx(0.5, abs=1e-6)
    assert last.max() == pytest.approx(0.8, abs=1e-6)


def test_missing_code_and_garbled_rows_fail(tmp_path):
    nominal = -1 + 0.5 * np.arange(83)
    write_gains(tmp_path / "missing.txt", nominal, skip=41)
    with pytest.raises(RecordError):
        steps_post.read_gains(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text(" v-sweep code output input\n -1e-3 0 x 1\n")
    with pytest.raises(RecordError):
        steps_post.read_gains(tmp_path / "garbled.txt")
    single = (tmp_path / "missing.txt").read_text().splitlines()
    (tmp_path / "single.txt").write_text("\n".join(single[:-1]) + "\n")
    with pytest.raises(RecordError):
        steps_post.read_gains(tmp_path / "single.txt")
    with pytest.raises(OSError):
        steps_post.read_gains(tmp_path / "absent.txt")
