import pytest

import records_table
from records_table import TableError

CONFIG = {
    "corner": [{"name": "tt"}, {"name": "slow_cold"}, {"name": "slow"}],
    "spec": [
        {"name": "margin", "figure": "headroom.margin_v", "min": 0, "unit": "V"},
        {"name": "thd_mismatch", "figure": "thd.thd_db", "max": -74, "unit": "dB", "samples": 2, "corners": ["slow_cold"]},
        {"name": "cm_thd", "figure": "sweep.thd_db", "max": -74, "unit": "dB", "at": {"cm_offset": [-0.2, 0.2]}},
    ],
}


def make_run(tmp_path, values, folders, logs=None):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for (row, where), value in values.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for bench, folder, seed, mismatch in folders:
        path = spec / bench / folder
        path.mkdir(parents=True)
        library = "mos_ss_mismatch" if mismatch else "mos_ss"
        (path / "run.sp").write_text(f"* run\n.lib models.lib {library}\n.option seed={seed} \n")
        for name, text in (logs or {}).get(folder, {}).items():
            (path / name).write_text(text)
    return tmp_path


def test_folder_names_read_back():
    corners = ["tt", "slow_cold", "slow"]
    assert records_table.where_of("slow_cold", corners, []) == "slow_cold"
    assert records_table.where_of("slow_cold_sample_12", corners, []) == "slow_cold sample 12"
    assert records_table.where_of("slow_sample_3", corners, []) == "slow sample 3"
    assert records_table.where_of("tt_cm_offset_-0.2", corners, ["cm_offset"]) == "tt cm_offset=-0.2"
    with pytest.raises(TableError):
        records_table.where_of("fast_hot", corners, [])
    with pytest.raises(TableError):
        records_table.where_of("tt_width_3", corners, ["cm_offset"])


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_worst_of_a_lower_bound_in_either_order(tmp_path, first, second):
    run = make_run(tmp_path, {("margin", "tt"): first, ("margin", "slow_cold"): second},
                   [("headroom", "tt", 1, False), ("headroom", "slow_cold", 1, False)])
    table = records_table.rows(CONFIG, run, "cmd", "abc1234")
    assert len(table) == 1
    where = "tt" if first < second else "slow_cold"
    assert table[0] == ["cmd", "abc1234", where, "none", "margin", "0.02 V", "at least 0", "pass"]


def test_every_failure_and_lost_run_is_listed(tmp_path):
    values = {("thd_mismatch", "slow_cold sample 1"): -70.0, ("thd_mismatch", "slow_cold sample 2"): -90.0}
    folders = [("thd", "slow_cold_sample_1", 1, True), ("thd", "slow_cold_sample_2", 2, True), ("thd", "slow_cold_sample_3", 3, True),
               ("thd", "tt", 1, False)]
    table = records_table.rows(CONFIG, make_run(tmp_path, values, folders), "cmd", "abc1234")
    assert [(row[2], row[3], row[5], row[7]) for row in table] == [
        ("slow_cold sample 1", "1", "-70 dB", "fail"),
        ("slow_cold sample 3", "3", "no value, run voided", "fail"),
    ]


def test_values_left_out_by_a_voided_run_are_read_from_the_logs(tmp_path):
    logs = {"tt": {"run.log": "margin_v = 0.03\n"},
            "slow_cold": {"run.log": "Error: Transient op failed, timestep too small\nmargin_v = 0.2\n"},
            "slow": {"run.log": "margin_v = -0.01\n"}}
    folders = [("headroom", "tt", 1, False), ("headroom", "slow_cold", 1, False), ("headroom", "slow", 1, False)]
    table = records_table.rows(CONFIG, make_run(tmp_path, {}, folders, logs), "cmd", "abc1234")
    assert [(row[2], row[5], row[7]) for row in table] == [
        ("slow", "-0.01 V", "fail"),
        ("slow_cold", "0.2 V, run voided", "fail"),
    ]


def test_upper_bound_over_a_sweep(tmp_path):
    values = {("cm_thd", "tt cm_offset=-0.2"): -80.0, ("cm_thd", "tt cm_offset=0.2"): -76.0}
    folders = [("sweep", "tt_cm_offset_-0.2", 1, False), ("sweep", "tt_cm_offset_0.2", 1, False)]
    table = records_table.rows(CONFIG, make_run(tmp_path, values, folders), "cmd", "abc1234")
    assert [(row[2], row[5], row[7]) for row in table] == [("tt cm_offset=0.2", "-76 dB", "pass")]


def test_recorded_figures_from_the_logs(tmp_path):
    logs = {"tt": {"post.log": "ocm_settle_us = 2.5\nnoise line\n"}, "slow_cold": {"run.log": "other = 1\n"}}
    run = make_run(tmp_path, {}, [("step", "tt", 1, False), ("step", "slow_cold", 1, False)], logs)
    table = records_table.rows(CONFIG, run, "cmd", "abc1234", ["step.ocm_settle_us"])
    assert [(row[2], row[5], row[7]) for row in table] == [("slow_cold", "no value", "fail"), ("tt", "2.5", "recorded")]
    with pytest.raises(TableError):
        records_table.rows(CONFIG, run, "cmd", "abc1234", ["loop.pm_deg"])


def test_garbled_values_or_deck_fail(tmp_path):
    run = make_run(tmp_path, {("margin", "tt"): "n/a"}, [("headroom", "tt", 1, False)])
    with pytest.raises(TableError):
        records_table.rows(CONFIG, run, "cmd", "abc1234")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (run / "spec" / "headroom" / "tt" / "run.sp").write_text("* no seed\n")
    with pytest.raises(TableError):
        records_table.rows(CONFIG, run, "cmd", "abc1234")


def test_table_replaced_between_its_markers():
    text = "intro\n\n.. table a: generated by tools/records_table.py, do not edit\nold\n.. end of table a\n\nafter\n"
    lines = records_table.render("a", [["cmd", "abc", "tt", "none", "margin", "0.1 V", "at least 0", "pass"]])
    result = records_table.replace(text, "a", lines)
    assert "old" not in result and "     - 0.1 V" in result and result.endswith("after\n")
    with pytest.raises(TableError):
        records_table.replace("no markers\n", "a", lines)


def test_command_bench_read_from_its_header_and_log(tmp_path):
    run = make_run(tmp_path, {}, [("headroom", "tt", 1, False), ("headroom", "slow", 4, True)])
    for folder, text in (("tt", "margin_v = 0.05\n"), ("slow", "Error: no operating point\nmargin_v = 0.3\n")):
        path = run / "spec" / "headroom" / folder
        (path / "run.sp").rename(path / "header.spice")
        (path / "command.log").write_text(text)
    table = records_table.rows(CONFIG, run, "cmd", "abc1234")
    assert [(row[2], row[3], row[5], row[7]) for row in table] == [("slow", "4", "0.3 V, run voided", "fail")]
    (run / "spec" / "headroom" / "slow" / "command.log").write_text("margin_v = 0.3\n")
    table = records_table.rows(CONFIG, run, "cmd", "abc1234")
    assert [(row[2], row[3], row[5], row[7]) for row in table] == [("tt", "none", "0.05 V", "pass")]
    (run / "spec" / "headroom" / "tt" / "header.spice").unlink()
    with pytest.raises(TableError):
        records_table.rows(CONFIG, run, "cmd", "abc1234")
