import shutil
from pathlib import Path

import pytest

from nonquad.datasheet import (DatasheetError, block_tables, corner_cells, main, netlist_source,
                               parse_where, read_config, read_table, read_values, results, spice_source,
                               write)

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run_known"
CORE = CASES / "run_core"
RUNS = [("config/nonquad.toml", RUN), ("config/core.toml", CORE)]
CORNERS = ["tt", "slow_cold", "fast_hot"]


def table_of(runs=RUNS):
    lines, corners = results(runs, root=CASES)
    return {line["name"]: line for line in lines}, corners


def copy_run(tmp_path, values=None, table=None):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    if values:
        shutil.copy(CASES / "values" / values, run / "spec" / "values.csv")
    if table:
        shutil.copy(CASES / "tables" / table, run / "spec" / "table.md")
    return run


def test_config_follows_its_include_and_marks_commands_with_no_corner():
    corners, rows = read_config(CASES / "config/nonquad.toml", root=CASES)
    assert corners == CORNERS
    assert rows["main_function"]["bench"] == "frontend"
    assert rows["iq_phase_error"]["limit"] == "at least -1.5, at most 1.5"
    assert rows["s11"]["stretch"] and not rows["noise_figure"]["stretch"]
    assert rows["sequencer_bench"]["once"] and not rows["main_function"]["once"]


def test_values_are_read_with_their_place_and_netlist():
    values = read_values(RUN / "spec/values.csv")
    assert len(values) == 10
    assert values[0] == {"row": "main_function", "where": "tt", "value": 33.625, "unit": "mS",
                         "netlist": "schematic"}
    assert values[6]["where"] == "tt, 3sigma of 3 samples"
    assert values[-1]["unit"] == "" and values[-1]["netlist"] == "configured"


@pytest.mark.parametrize("case, message", [
    ("garbled_value.csv", "is not a number"),
    ("no_netlist.csv", "first line"),
    ("unknown_netlist.csv", "unknown netlist"),
])
def test_a_garbled_value_or_a_missing_column_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        read_values(CASES / "values" / case)


def test_a_missing_values_file_or_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="no such file"):
        read_table(tmp_path / "table.md")
    run = copy_run(tmp_path)
    (run / "spec/table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md: no such file"):
        results([("config/nonquad.toml", run)], root=CASES)


def test_table_lines_keep_escaped_bars_in_the_row_text():
    table = dict(read_table(RUN / "spec/table.md"))
    assert table["I/Q phase error | rising edges (extracted core, fixed-seed mismatch)"] == {
        "limit": "at least -1.5, at most 1.5", "status": "missed on the schematic"}
    assert table["RF pins to the I output at LO + 2 MHz (model, from block benches)"]["status"] == "not measured"


@pytest.mark.parametrize("case, message", [
    ("unknown_status.md", "unknown status 'passed'"),
    ("short_line.md", "eight cells"),
])
def test_an_unknown_status_or_a_short_table_line_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        read_table(CASES / "tables" / case)


def test_places_are_split_into_corner_conditions_and_statistic():
    assert parse_where("tt", CORNERS) == ("tt", "", None, None)
    assert parse_where("slow_cold vgate=0.45", CORNERS) == ("slow_cold", "vgate=0.45", None, None)
    assert parse_where("tt, 3sigma of 30 samples", CORNERS) == ("tt", "", "3sigma", "30")
    with pytest.raises(DatasheetError, match="names no corner"):
        parse_where("typical", CORNERS)
    with pytest.raises(DatasheetError, match="unreadable place"):
        parse_where("tt; 3sigma", CORNERS)


def test_known_table_comes_out_right():
    rows, corners = table_of()
    assert corners == ["tt", "slow_cold", "fast_hot", "fs_cold"]
    gain = rows["main_function"]
    assert gain["cells"] == {"tt": "33.62", "slow_cold": "26.1", "fast_hot": "31.2"}
    assert (gain["limit"], gain["status"]) == ("at least 10", "met on the schematic")
    assert gain["source"] == "schematic, divider and switch_quad extracted"
    assert rows["noise_figure"]["cells"] == {"tt": "2.7", "slow_cold": "2.836", "fast_hot": "3.304"}
    assert rows["iq_phase_error"]["cells"] == {"tt": "-2.65 to 2.85 (3sigma of 3 samples)"}
    assert rows["power_down_current"]["cells"] == {"fast_hot": "3.723"}
    assert rows["sequencer_bench"]["source"] == "no SPICE cell, run once with no process corner"
    assert rows["core_one_hot"]["source"] == "extracted (divider and switch_quad)"
    assert rows["core_one_hot"]["cells"] == {"tt": "0", "fs_cold": "0"}


def test_rows_that_were_not_measured_or_not_run_say_so():
    rows, _ = table_of()
    model = rows["conversion_gain"]
    assert (model["status"], model["cells"], model["limit"]) == ("not measured", {}, "at least 28")
    assert rows["s11"]["status"] == "not run (stretch)"
    assert rows["s11"]["limit"] == "at most -10"


def test_a_row_named_by_the_model_says_so(tmp_path):
    run = copy_run(tmp_path)
    with open(run / "spec/values.csv", "a") as stream:
        stream.write("conversion_gain,tt,31.8,dB,schematic\r\n")
    (run / "spec/model/tt").mkdir(parents=True)
    shutil.copy(RUN / "spec/frontend/tt/cells.spice", run / "spec/model/tt/cells.spice")
    with pytest.raises(DatasheetError, match="conversion_gain is not measured with 1 values"):
        table_of([("config/nonquad.toml", run)])
    table = run / "spec/table.md"
    table.write_text(table.read_text().replace(
        "| at least 28 |  | dB |  |  |  | not measured |",
        "| at least 28 | 31.8 | dB | tt | 31.8 | 31.8 | met on the schematic |"))
    rows, _ = table_of([("config/nonquad.toml", run)])
    assert rows["conversion_gain"]["source"] == (
        "model, from block testbenches (schematic, divider and switch_quad extracted)")
    assert rows["main_function"]["source"] == "schematic, divider and switch_quad extracted"


def test_the_statistic_pair_reads_low_to_high_in_either_order():
    low = read_values(CASES / "values/iq_low_first.csv")
    high = read_values(CASES / "values/iq_high_first.csv")
    assert [line["value"] for line in low] != [line["value"] for line in high]
    for values in (low, high):
        points = [(*parse_where(line["where"], CORNERS), line["value"]) for line in values]
        assert corner_cells(points, CORNERS) == {"tt": "-2.65 to 2.85 (3sigma of 3 samples)"}


def test_two_values_at_one_place_read_low_to_high_in_either_order():
    for order in ((3.1, 2.4), (2.4, 3.1)):
        points = [("tt", "", None, None, value) for value in order]
        assert corner_cells(points, CORNERS) == {"tt": "2.4 to 3.1"}


@pytest.mark.parametrize("case, message", [
    ("unknown_row.csv", "standby_current is no row"),
    ("unknown_corner.csv", "names no corner"),
    ("wrong_unit.csv", "in 'mA', the row is in 'uA'"),
])
def test_a_row_corner_or_unit_that_the_configuration_lacks_fails(tmp_path, case, message):
    run = copy_run(tmp_path, values=case)
    with pytest.raises(DatasheetError, match=message):
        results([("config/nonquad.toml", run)], root=CASES)


def test_a_table_line_that_no_row_reads_fails(tmp_path):
    run = copy_run(tmp_path, table="unknown_row.md")
    with pytest.raises(DatasheetError, match="no row of config/nonquad.toml reads"):
        results([("config/nonquad.toml", run)], root=CASES)


def test_a_row_in_two_run_folders_fails():
    with pytest.raises(DatasheetError, match="appears in"):
        results([("config/nonquad.toml", RUN), ("config/nonquad.toml", RUN)], root=CASES)


def test_a_run_folder_without_the_testbench_folder_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/power_down")
    with pytest.raises(DatasheetError, match="no run folder for 'fast_hot'"):
        results([("config/nonquad.toml", run)], root=CASES)


def test_sources_from_cells_spice():
    assert spice_source(RUN / "spec/frontend/tt") == "schematic, divider and switch_quad extracted"
    assert spice_source(CORE / "spec/iq_phase/tt") == "extracted (divider and switch_quad)"
    assert netlist_source(RUN / "spec/sequencer/tt", "configured") == "no SPICE cell"
    with pytest.raises(DatasheetError, match="no SPICE cell"):
        spice_source(RUN / "spec/sequencer/tt")
    with pytest.raises(DatasheetError, match="no such file"):
        spice_source(RUN / "spec")


def test_written_file_names_its_command_and_run_folders(tmp_path):
    lines, corners = results(RUNS, root=CASES)
    blocks = block_tables(RUNS, root=CASES, strict=False)
    text = write(lines, corners, RUNS, "python -m nonquad.datasheet --run a b", blocks)
    first, *rest = text.splitlines()
    assert first.startswith("Generated by `python -m nonquad.datasheet --run a b` from the sign-off run folders")
    assert str(RUN) in first and str(CORE) in first
    header = "| Row | Figure | tt | slow_cold | fast_hot | fs_cold | Unit | Limit | Status | From |"
    assert header in rest
    assert (r"| iq_phase_error | I/Q phase error \| rising edges (extracted core, fixed-seed mismatch) | "
            r"-2.65 to 2.85 (3sigma of 3 samples) |  |  |  | deg | at least -1.5, at most 1.5 | "
            r"missed on the schematic | schematic, divider and switch_quad extracted |") in rest
    assert "| Quantity | Unit | tt | slow_cold | fast_hot |" in rest
    assert "| lo_core | mA | 10.37 | 6.611 | 14.2 |" in rest
    assert "No run folder read holds the model testbench." in rest


def test_block_tables_read_each_corner_of_the_one_run_folder_that_holds_the_testbench():
    frontend, model = block_tables([("config/nonquad.toml", RUN), ("config/nonquad.toml", CASES / "run_model")],
                                   root=CASES)
    assert frontend["corners"] == ["tt", "slow_cold", "fast_hot"]
    assert frontend["source"] == "whole circuit (schematic, divider and switch_quad extracted)"
    assert frontend["rows"][0] == ["bias", "mA", "0.3329", "0.2022", "0.45"]
    assert frontend["rows"][4] == ["TIA, Q", "mA", "3.929", "2.239", "5.31"]
    assert frontend["rows"][5] == ["receive power", "mW", "29.51", "15.61", "48.2"]
    assert model["corners"] == ["tt", "slow_cold"]
    assert model["rows"][3] == ["LNTA output impedance, real part", "ohm", "739.1", "591.2"]
    assert model["rows"][4] == ["LNTA output impedance, imaginary part", "ohm", "53.05", "-378.4"]


def test_a_testbench_that_no_run_folder_holds_fails_unless_runs_were_named():
    with pytest.raises(DatasheetError, match="no run folder holds testbench model"):
        block_tables([("config/nonquad.toml", RUN)], root=CASES)
    frontend, model = block_tables([("config/nonquad.toml", RUN)], root=CASES, strict=False)
    assert "rows" in frontend
    assert model == {"heading": "Model figures", "note": "No run folder read holds the model testbench."}


def test_a_testbench_in_two_run_folders_or_a_missing_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="testbench frontend is in"):
        block_tables([("config/nonquad.toml", RUN), ("config/nonquad.toml", RUN)], root=CASES, strict=False)
    run = copy_run(tmp_path)
    log = run / "spec/frontend/slow_cold/command.log"
    log.write_text(log.read_text().replace("lo_ma = 6.611\n", ""))
    with pytest.raises(DatasheetError, match="slow_cold/command.log: lo_ma printed 0 times"):
        block_tables([("config/nonquad.toml", run)], root=CASES, strict=False)
    log.unlink()
    with pytest.raises(DatasheetError, match="no command.log or post.log"):
        block_tables([("config/nonquad.toml", run)], root=CASES, strict=False)


def test_command_fails_on_a_missing_run_folder(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        main(["--run", "signoff/nonquad.toml", str(tmp_path / "none"), "--out", str(tmp_path / "out.md")])
    assert not (tmp_path / "out.md").exists()


def test_a_sample_of_its_own_is_read_as_one_of_many():
    from nonquad.datasheet import DatasheetError, corner_cells, parse_where
    assert parse_where("tt sample 3", ["tt"]) == ("tt", "", "each", None)
    values = [("tt", "", "each", None, 40.5), ("tt", "", "each", None, 31.0)]
    assert corner_cells(values, ["tt"]) == {"tt": f"{corner_cells([values[1]], ['tt'])['tt'].split(' (')[0]} to "
                                                 f"{corner_cells([values[0]], ['tt'])['tt'].split(' (')[0]} (2 samples)"}
    with pytest.raises(DatasheetError):
        parse_where("tt sample 3, 3sigma of 30 samples", ["tt"])
