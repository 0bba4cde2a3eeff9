from pathlib import Path

import pytest

import detect2_post
import detect_post
from harmonics import RecordError
from test_detect_post import record, write

CASES = Path(__file__).resolve().parent / "cases"


def figures(tmp_path, rows, capsys):
    write(tmp_path / "detect_tran.txt", rows)
    detect2_post.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def steady_holds(rows):
    """The trough nodes of a detector whose holds run in continuous time: no toggling."""
    rows = rows.copy()
    rows[:, detect_post.COLUMNS.index("lowerp")] = 0.0
    rows[:, detect_post.COLUMNS.index("lowern")] = 0.3
    return rows


def test_thresholds_with_known_errors_and_signs(tmp_path, capsys):
    errors = {"under_plus": 0.3, "under_minus": -0.2, "over_plus": -0.4, "over_minus": 0.15}
    result = figures(tmp_path, steady_holds(record(errors)), capsys)
    for name, value in errors.items():
        assert result[f"{name}_db"] == pytest.approx(value, abs=0.06)
    assert result["under_db"] == pytest.approx(0.3, abs=0.06)
    assert result["over_db"] == pytest.approx(-0.4, abs=0.06)


def test_worst_of_either_order(tmp_path, capsys):
    errors = {"under_plus": -0.1, "under_minus": 0.35, "over_plus": 0.25, "over_minus": -0.05}
    result = figures(tmp_path, steady_holds(record(errors)), capsys)
    assert result["under_db"] == pytest.approx(0.35, abs=0.06)
    assert result["over_db"] == pytest.approx(0.25, abs=0.06)


def test_steady_trough_nodes_are_read_where_the_clocked_reading_fails(tmp_path, capsys):
    rows = steady_holds(record(kick_by_zc=40e-6))
    result = figures(tmp_path, rows, capsys)
    assert result["kick_zc_uv"] == pytest.approx(40.0, abs=2.0)
    assert result["kick_decision_uv"] == pytest.approx(40.0, abs=2.0)
    with pytest.raises(RecordError):
        detect_post.main(tmp_path)


def test_smooth_kick_is_not_counted_as_decision(tmp_path, capsys):
    assert figures(tmp_path, steady_holds(record()), capsys)["kick_decision_uv"] < 1.0


def test_power_and_flags(tmp_path, capsys):
    def current(time, clk):
        return -1e-6 + 0 * time

    result = figures(tmp_path, steady_holds(record(current=current)), capsys)
    assert result["power_uw"] == pytest.approx(1.2, rel=1e-3)
    assert result["pd_flags"] == 0
    result = figures(tmp_path, steady_holds(record(flag_during_pd="zc")), capsys)
    assert result["pd_flags"] == 1


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        detect2_post.report(CASES / "detect_garbled_tran.txt")


def test_short_row_fails():
    with pytest.raises(RecordError):
        detect2_post.report(CASES / "detect_short_row_tran.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        detect2_post.main(tmp_path)


def test_zc_that_never_toggles_fails(tmp_path, capsys):
    rows = steady_holds(record())
    rows[:, detect_post.COLUMNS.index("zc")] = 0.0
    write(tmp_path / "detect_tran.txt", rows)
    with pytest.raises(RecordError):
        detect2_post.main(tmp_path)
