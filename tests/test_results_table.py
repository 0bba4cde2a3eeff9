import pytest

import results_table
from results_table import TableError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = {
    "noise text": {"name": "noise", "figure": "noise.vn_in_uv", "max": 4},
    "psrr text": {"name": "psrr", "figure": "psrr.psrr_db", "min": 40, "samples": 16},
    "model text": {"name": "model_gain", "figure": "model.gain_error_db", "max": 0.1},
    "window text": {"name": "window", "figure": "headroom.v1_offset_mv", "min": -15, "max": 15, "samples": 10,
                    "corners": ["slow_cold"]},
}


def write_run(tmp_path, values, table_rows):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    body = "".join(f"| {text} | {limit} | 0 | u | tt | 0 | 0 | met |\n" for text, limit in table_rows)
    (spec / "table.md").write_text(HEADER + body)
    return tmp_path


def cells_of(lines, name):
    start = lines.index(f"     - ``{name}``")
    return [line[len("     - "):] if line.startswith("     - ") else "" for line in lines[start + 1:start + 8]]


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    values = [("noise", "tt", 3.2), ("noise", "slow_hot", 3.6), ("noise", "slow_cold", 3.1)][::order]
    values += [("psrr", "tt sample 1", 60.0), ("psrr", "tt sample 2", 58.0), ("psrr", "tt sample 3", 65.0),
               ("psrr", "slow_hot sample 1", 57.0)][::order]
    run = write_run(tmp_path, values, [("noise text", "at most 4"), ("psrr text", "at least 40")])
    table = results_table.read_table(run / "spec" / "table.md")
    lines = results_table.characteristics(table, ROWS, results_table.all_values(run / "spec" / "values.csv"), "extracted")
    assert cells_of(lines, "noise") == ["3.1", "3.2", "3.6", "at most 4", "u", "extracted", "met"]
    assert cells_of(lines, "psrr") == ["57", "60", "65", "at least 40", "u", "extracted", "met"]


def test_model_row_source_and_row_without_typical(tmp_path):
    values = [("model_gain", "slow_hot", 0.001), ("window", "slow_cold sample 1", -4.0),
              ("window", "slow_cold sample 2", 2.0)]
    run = write_run(tmp_path, values, [("model text", "at most 0.1"), ("window text", "at least -15, at most 15")])
    table = results_table.read_table(run / "spec" / "table.md")
    lines = results_table.characteristics(table, ROWS, results_table.all_values(run / "spec" / "values.csv"), "extracted")
    assert cells_of(lines, "model_gain")[3:6] == ["at most 0.1", "u", "model against the extracted core, schematic strings"]
    assert cells_of(lines, "window")[:3] == ["-4", "n/a", "2"]


def test_row_without_a_value_fails(tmp_path):
    run = write_run(tmp_path, [("noise", "tt", 3.2)], [("noise text", "at most 4"), ("model text", "at most 0.1")])
    table = results_table.read_table(run / "spec" / "table.md")
    with pytest.raises(TableError):
        results_table.characteristics(table, ROWS, results_table.all_values(run / "spec" / "values.csv"), "x")


def test_several_typical_values_of_a_plain_row_fail(tmp_path):
    run = write_run(tmp_path, [("noise", "tt", 3.2), ("noise", "tt", 3.3)], [("noise text", "at most 4")])
    table = results_table.read_table(run / "spec" / "table.md")
    with pytest.raises(TableError):
        results_table.characteristics(table, ROWS, results_table.all_values(run / "spec" / "values.csv"), "x")


def test_unknown_row_text_fails(tmp_path):
    run = write_run(tmp_path, [], [("other text", "at most 1")])
    with pytest.raises(TableError):
        results_table.characteristics(results_table.read_table(run / "spec" / "table.md"), ROWS, {}, "x")


def test_garbled_values_and_table_fail(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value\nnoise,tt,three\n")
    with pytest.raises(TableError):
        results_table.all_values(spec / "values.csv")
    (spec / "values.csv").write_text("name,corner\nnoise,tt\n")
    with pytest.raises(TableError):
        results_table.all_values(spec / "values.csv")
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(TableError):
        results_table.read_table(spec / "table.md")
    with pytest.raises(OSError):
        results_table.all_values(spec / "missing.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_readme_typical_is_the_worst_at_tt(tmp_path, order):
    values = [("psrr", "tt sample 1", 60.0), ("psrr", "tt sample 2", 58.0), ("psrr", "fast_hot sample 1", 50.0)][::order]
    run = write_run(tmp_path, values, [("psrr text", "at least 40")])
    typical = results_table.typical_values(run / "spec" / "values.csv")
    lines = results_table.render(results_table.read_table(run / "spec" / "table.md"), ROWS, typical, "extracted")
    assert lines[2].split(" | ")[2] == "58"


def test_row_not_measured_names_no_netlist(tmp_path):
    run = write_run(tmp_path, [("noise", "tt", 3.0)], [("noise text", "at most 4")])
    table = (run / "spec" / "table.md").read_text() + "| model text | at most 0.1 |  | dB |  |  |  | not measured |\n"
    (run / "spec" / "table.md").write_text(table)
    typical = results_table.typical_values(run / "spec" / "values.csv")
    lines = results_table.render(results_table.read_table(run / "spec" / "table.md"), ROWS, typical, "extracted")
    assert lines[2].split(" | ")[6] == "extracted"
    assert lines[3].split(" | ")[6] == "none"


def test_row_without_a_value_passes_only_when_pending(tmp_path):
    run = write_run(tmp_path, [("noise", "tt", 3.2)], [("noise text", "at most 4"), ("model text", "at most 0.1")])
    table = results_table.read_table(run / "spec" / "table.md")
    values = results_table.all_values(run / "spec" / "values.csv")
    pending = tmp_path / "pending"
    pending.write_text("necora:spec:model_gain   not built yet\nnecora_agc   the logic\n")
    lines = results_table.characteristics(table, ROWS, values, "x", results_table.pending_rows(pending))
    assert lines[-1] == "Rows of parts not built yet, open in ``signoff/pending``: ``model_gain``."
    pending.write_text("necora:spec:noise   another row\n")
    with pytest.raises(TableError):
        results_table.characteristics(table, ROWS, values, "x", results_table.pending_rows(pending))


def test_logic_and_detector_rows_name_their_own_views():
    import results_table
    netlist = "extracted core, schematic strings"
    assert results_table.source_of({"figure": "agc_flow.slack_slow_ns"}, netlist) == "logic routed by the stock flow"
    assert results_table.source_of({"figure": "block_detect.over_db"}, netlist) == "detector schematic"
    assert results_table.source_of({"figure": "thd_clocked.thd_db"}, netlist) == netlist
