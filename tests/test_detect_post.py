import math
from pathlib import Path

import numpy as np
import pytest

import detect_post
from harmonics import RecordError

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = detect_post.PERIOD
VDD = 1.2
CLEAR_EDGES = [61, 170, 272, 375, 477]


def edge(index):
    return PERIOD / 2 + index * PERIOD


def schedule(time):
    """The stimulus of bench/block_detect.sp."""
    dc = np.where((time >= 160.5e-6) & (time < 360.5e-6), -0.2, 0.2)
    amplitude = np.where(time < 260.5e-6, 0.16, 0.32) * 10 ** (1.0 / 20)
    amplitude = np.where(time >= 461e-6, 0.0, amplitude)
    ripple = np.where(time >= 465e-6, 0.02 * np.sin(2 * math.pi * 50e3 * (time - 465e-6)), 0.0)
    return dc + amplitude * np.sin(2 * math.pi * 5e3 * (time - 10e-6)) + ripple


def record(errors_db=None, kick_by_zc=0.0, flag_during_pd=None, current=None):
    """A detector with exact thresholds moved by errors_db, deciding at each rising edge."""
    errors_db = errors_db or {}
    time = np.arange(0, 580e-6, 25e-9)
    x = schedule(time)
    phase = np.mod(time - PERIOD / 2, PERIOD)
    clock_on = (time >= PERIOD / 2) & (time < 560.8e-6)
    clk = np.where(clock_on & (phase < PERIOD / 2), VDD, 0.0)
    clear = np.zeros_like(time)
    for index in CLEAR_EDGES:
        clear[(time >= edge(index) + 5e-9) & (time < edge(index + 1) + 5e-9)] = VDD
    pd = np.where(time < 10e-6, VDD, 0.0)

    flags = {name: np.zeros_like(time) for name in ("over", "under", "zc", "ready")}
    tests = {name: (flag, nominal * 10 ** (errors_db.get(name, 0.0) / 20)) for name, flag, nominal, _ in detect_post.TESTS}
    names = [name for name, *_ in detect_post.TESTS] + ["kick"]
    count = int((560e-6 - PERIOD / 2) / PERIOD)
    for k in range(count):
        start = edge(k)
        opened = [index for index in CLEAR_EDGES if edge(index + 1) + 5e-9 <= start]
        span = (time >= start) & (time < start + PERIOD)
        if start < 10e-6:
            continue
        if not opened:
            continue
        window = len(opened) - 1
        since = (time >= edge(opened[-1] + 1) + 5e-9) & (time <= start)
        level = (x[since].max() - x[since].min()) / 2 if since.any() else 0.0
        if window < len(detect_post.TESTS):
            flag, threshold = tests[names[window]]
            state = level >= threshold if flag == "over" else level < threshold
            flags[flag][span] = VDD * state
        flags["zc"][span] = VDD * (np.interp(start, time, x) > 0.2)
    flags["ready"][time >= edge(10) + 5e-9] = VDD
    if flag_during_pd:
        flags[flag_during_pd][(time > 4e-6) & (time < 6e-6)] = VDD

    zc_state = flags["zc"] > VDD / 2
    pulse = (phase < 100e-9) & (time > 470e-6)
    kick = 1e-5 * x + kick_by_zc * (zc_state & pulse)
    lowerp = VDD * ((np.floor((time - PERIOD / 2) / (7 * PERIOD)) % 2) == 0)
    lowern = VDD * ((np.floor((time - PERIOD / 2) / (5 * PERIOD)) % 2) == 0)
    isup = -np.full_like(time, 1.5e-6) if current is None else current(time, clk)
    columns = [time, x, kick / 2, -kick / 2, flags["over"], flags["under"], flags["zc"], flags["ready"], clk, clear, pd, isup, np.full_like(time, VDD), lowerp, lowern]
    return np.column_stack(columns)


def write(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(detect_post.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(tmp_path, rows, capsys):
    write(tmp_path / "detect_tran.txt", rows)
    detect_post.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_exact_thresholds_read_near_zero(tmp_path, capsys):
    result = figures(tmp_path, record(), capsys)
    for name in ("under_plus", "under_minus", "over_plus", "over_minus"):
        assert abs(result[f"{name}_db"]) < 0.06


def test_known_threshold_errors_and_signs(tmp_path, capsys):
    errors = {"under_plus": 0.3, "under_minus": -0.2, "over_plus": -0.4, "over_minus": 0.15}
    result = figures(tmp_path, record(errors), capsys)
    for name, value in errors.items():
        assert result[f"{name}_db"] == pytest.approx(value, abs=0.06)
    assert result["under_db"] == pytest.approx(0.3, abs=0.06)
    assert result["over_db"] == pytest.approx(-0.4, abs=0.06)


def test_worst_of_either_order(tmp_path, capsys):
    result = figures(tmp_path, record({"under_plus": -0.1, "under_minus": 0.35, "over_plus": 0.25, "over_minus": -0.05}), capsys)
    assert result["under_db"] == pytest.approx(0.35, abs=0.06)
    assert result["over_db"] == pytest.approx(0.25, abs=0.06)


def test_untripped_sweep_reports_its_top(tmp_path, capsys):
    result = figures(tmp_path, record({"over_plus": 1.5}), capsys)
    assert result["over_plus_db"] == pytest.approx(0.87, abs=0.05)
    assert result["over_db"] >= 0.8


def test_kick_by_decision_of_known_height(tmp_path, capsys):
    result = figures(tmp_path, record(kick_by_zc=40e-6), capsys)
    assert result["kick_zc_uv"] == pytest.approx(40.0, abs=2.0)
    assert result["kick_trough_p_uv"] < 2.0
    assert result["kick_decision_uv"] == pytest.approx(40.0, abs=2.0)
    assert result["kick_mv"] == pytest.approx(1e3 * (1e-5 * 0.22 + 40e-6), rel=0.05)


def test_smooth_kick_is_not_counted_as_decision(tmp_path, capsys):
    result = figures(tmp_path, record(), capsys)
    assert result["kick_decision_uv"] < 1.0


def test_power_and_idle_current(tmp_path, capsys):
    def current(time, clk):
        return -np.where(time < 560.8e-6, 2e-6, 0.5e-6)

    result = figures(tmp_path, record(current=current), capsys)
    assert result["power_uw"] == pytest.approx(2.4, rel=1e-3)
    assert result["idle_ua"] == pytest.approx(0.5, rel=1e-3)


def test_flags_during_power_down_are_counted(tmp_path, capsys):
    assert figures(tmp_path, record(), capsys)["pd_flags"] == 0
    result = figures(tmp_path, record(flag_during_pd="under"), capsys)
    assert result["pd_flags"] == 1
    assert result["ready_us"] == pytest.approx(1e6 * (edge(10) - 10e-6), abs=0.05)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        detect_post.report(CASES / "detect_garbled_tran.txt")


def test_short_row_fails():
    with pytest.raises(RecordError):
        detect_post.report(CASES / "detect_short_row_tran.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        detect_post.main(tmp_path)


def test_record_without_clears_fails(tmp_path, capsys):
    rows = record()
    rows[:, detect_post.COLUMNS.index("clear")] = 0.0
    write(tmp_path / "detect_tran.txt", rows)
    with pytest.raises(RecordError):
        detect_post.main(tmp_path)
