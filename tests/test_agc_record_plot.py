import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import agc_record_plot
from agc_record_plot import RecordError

CASES = Path(__file__).resolve().parent / "cases"
TOOL = Path(__file__).resolve().parent.parent / "tools" / "agc_record_plot.py"
HEADER = "time_s code output_peak_v input_peak_v"


def write_record(path, rows, header=HEADER):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_drawing_library_is_not_imported():
    assert "matplotlib" not in sys.modules


def test_known_record():
    record = agc_record_plot.read_record(CASES / "agc_record_known.txt")
    assert record["time_s"] == pytest.approx([0.001, 0.002, 0.003, 0.004, 0.005])
    assert list(record["code"]) == [82, 82, 81, 80, 41]
    assert record["output_peak_v"][2] == pytest.approx(0.4)


def test_level_against_full_scale():
    levels = agc_record_plot.level_dbfs([0.4, 0.2, 0.04, 0.0])
    assert levels[0] == pytest.approx(0.0, abs=1e-12)
    assert levels[1] == pytest.approx(-6.0206, abs=1e-4)
    assert levels[2] == pytest.approx(-20.0, abs=1e-9)
    assert levels[3] == pytest.approx(-80.0, abs=1e-9)


@pytest.mark.parametrize("peaks, expected_time", [((0.1, 0.3), 0.002), ((0.3, 0.1), 0.001)])
def test_loudest_peak_in_both_orders(tmp_path, peaks, expected_time):
    rows = [(0.001, 70, peaks[0], 0.001), (0.002, 71, peaks[1], 0.001)]
    record = agc_record_plot.read_record(write_record(tmp_path / "agc_record.txt", rows))
    facts = agc_record_plot.summary(record)
    assert facts["peak_v"] == pytest.approx(0.3)
    assert facts["peak_time_s"] == pytest.approx(expected_time)
    assert (facts["code_min"], facts["code_max"]) == (70, 71)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="unparsed line"):
        agc_record_plot.read_record(CASES / "agc_record_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        agc_record_plot.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("rows, header, message", [
    ([(0.001, 82, 0.1, 0.001), (0.002, 82, 0.1, 0.001)], "time code output input", "header"),
    ([(0.001, 82, 0.1, 0.001)], HEADER, "fewer than two"),
    ([(0.002, 82, 0.1, 0.001), (0.001, 82, 0.1, 0.001)], HEADER, "time does not increase"),
    ([(0.001, 83, 0.1, 0.001), (0.002, 82, 0.1, 0.001)], HEADER, "whole number"),
    ([(0.001, 81.5, 0.1, 0.001), (0.002, 82, 0.1, 0.001)], HEADER, "whole number"),
    ([(0.001, 82, -0.1, 0.001), (0.002, 82, 0.1, 0.001)], HEADER, "negative"),
    ([(0.001, 82, 0.1), (0.002, 82, 0.1, 0.001)], HEADER, "3 fields"),
    ([(0.001, 82, "nan", 0.001), (0.002, 82, 0.1, 0.001)], HEADER, "not finite"),
])
def test_bad_records_fail(tmp_path, rows, header, message):
    with pytest.raises(RecordError, match=message):
        agc_record_plot.read_record(write_record(tmp_path / "agc_record.txt", rows, header))


def test_command_fails_on_a_garbled_record(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "agc_record_garbled.txt"),
                             str(tmp_path / "agc.png"), "--label", "test"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert not (tmp_path / "agc.png").exists()
