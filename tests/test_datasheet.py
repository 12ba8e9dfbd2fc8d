import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scofab import datasheet
from scofab.datasheet import DatasheetError

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
CORNERS = ["tt", "ss", "ff"]


def rows():
    return datasheet.read_rows(CASES / "limits.toml", CASES / "config.toml")


def found():
    return {item.row.name: item for item in datasheet.entries(
        rows(), datasheet.read_report(RUN / "report.json"), datasheet.read_table(RUN / "spec" / "table.md"),
        datasheet.read_values(RUN / "spec" / "values.csv"), datasheet.read_pending(CASES / "pending"),
        CORNERS)}


def case_paths(**changes):
    paths = {"limits": CASES / "limits.toml", "config": CASES / "config.toml", "pending": CASES / "pending",
             "netlist": CASES / "pll.spice", "plots": PROJECT / "doc" / "plots"}
    return paths | changes


def whole_run(tmp_path, **changes):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    for name, source in changes.items():
        target = run / name
        if source is None:
            target.unlink()
        else:
            shutil.copyfile(source, target)
    return run


# ROWS AND STATUS

def test_met_row_keeps_each_corner_in_its_column():
    item = found()["range_low"]
    assert item.status == "met"
    assert item.cells == {"tt": "302.3", "ss": "242", "ff": "396.8"}
    assert item.view == "schematic, vco bench"


def test_corners_listed_in_another_order_land_in_the_same_columns():
    item = found()["range_high"]
    assert item.cells == {"tt": "1593", "ss": "1320", "ff": "1990"}


def test_missed_row_off_the_pending_list_is_unmet_and_says_so():
    item = found()["decision_to_dac"]
    assert item.status == "unmet"
    assert item.best == "8.5 ns at ss"
    assert "not on the pending list" in datasheet.open_rows([item])


def test_pending_row_is_unmet_even_when_the_run_passes_it():
    item = found()["relock"]
    assert item.status == "unmet"
    assert item.reason == "the transistor stop and restart are not built"
    assert item.best == "1.89 us at ff"


def test_missed_pending_row_gives_its_worst_figure_and_reason():
    text = datasheet.open_rows([found()["bandwidth_high"]])
    assert "3.096 MHz at ss" in text
    assert "gm Rp follows the res_high_po corner" in text


def test_row_without_a_figure_is_not_measured():
    items = found()
    assert items["jitter"].status == "not measured"
    assert items["jitter"].cells == {"tt": "no figure", "ss": "no figure", "ff": "no figure"}
    assert items["jitter_stretch"].status == "not measured"
    assert "no figure" in datasheet.open_rows([items["jitter"]])


def test_row_asked_on_the_extracted_layout_is_met_on_the_schematic_only():
    item = found()["spur"]
    assert item.status == "met on the schematic only"
    assert item.cells == {"tt": "—", "ss": "−43.11", "ff": "—"}


def test_no_row_on_the_pending_list_or_without_figure_is_met():
    items = found()
    for name in ("bandwidth_high", "relock", "jitter", "jitter_stretch", "decision_to_dac"):
        assert not items[name].status.startswith("met")


def test_pending_key_with_a_wildcard_matches_its_rows():
    pending = {"scofab:spec:bandwidth_*": "gm Rp", "layout-pfdcp": "not drawn"}
    assert datasheet.pending_reason(pending, "scofab", "bandwidth_high") == "gm Rp"
    assert datasheet.pending_reason(pending, "scofab", "relock") == ""
    assert datasheet.pending_reason(pending, "other", "bandwidth_high") == ""


def test_samples_give_their_least_and_greatest_in_either_order():
    values = datasheet.read_values(RUN / "spec" / "values.csv")["spe_mismatch"]
    row = next(row for row in rows() if row.name == "spe_mismatch")
    for ordered in (values, values[::-1]):
        cells = datasheet.corner_cells(row, ordered, CORNERS)
        assert cells["tt"] == "36.89 to 40.34 (3 samples)"


def test_limits_are_written_with_their_direction():
    by_name = {row.name: row for row in rows()}
    assert datasheet.limit(by_name["range_low"]) == "≤ 600 MHz"
    assert datasheet.limit(by_name["range_high"]) == "≥ 1000 MHz"
    assert datasheet.limit(by_name["spur"]) == "≤ −30 dBc"


def test_corner_that_gave_no_figure_is_told_from_one_the_row_skips():
    by_name = {row.name: row for row in rows()}
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert datasheet.corner_cells(by_name["range_low"], values["range_low"][1:], CORNERS) == \
        {"tt": "no figure", "ss": "242", "ff": "396.8"}
    assert datasheet.corner_cells(by_name["power"], [], CORNERS) == {"tt": "no figure", "ss": "—", "ff": "—"}


def test_value_at_a_corner_that_the_limits_lack_fails():
    row = rows()[0]
    value = datasheet.Value("ss_cold", 250.0, "MHz", "schematic")
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.corner_cells(row, [value], CORNERS)


def test_row_of_the_run_that_the_configuration_lacks_fails():
    report = datasheet.read_report(RUN / "report.json")
    with pytest.raises(DatasheetError, match="range_low"):
        datasheet.entries(rows()[1:], report, datasheet.read_table(RUN / "spec" / "table.md"),
                          datasheet.read_values(RUN / "spec" / "values.csv"), {}, CORNERS)


def test_row_without_a_report_item_fails():
    report = datasheet.read_report(RUN / "report.json")
    del report.items["power"]
    with pytest.raises(DatasheetError, match="power has no item"):
        datasheet.entries(rows(), report, datasheet.read_table(RUN / "spec" / "table.md"),
                          datasheet.read_values(RUN / "spec" / "values.csv"), {}, CORNERS)


# POWER

def test_power_by_block_takes_the_rest_as_the_difference():
    table = datasheet.power_table(RUN, CORNERS)
    lines = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:4] for line in table.splitlines()[2:]}
    assert lines["ring, DAC and transconductor, tuning point nearest 1 GHz"] == ["1.5", "1.25", "1.75"]
    assert lines["output buffer into the spine load, same point"] == ["2.25", "2", "2.5"]
    assert lines["whole IP in lock at 1 GHz, N = 20"] == ["5", "4", "6"]
    rest = next(value for key, value in lines.items() if key.startswith("other blocks"))
    assert rest == ["1.25", "0.75", "1.75"]


def test_power_fails_when_a_bench_printed_no_figure(tmp_path):
    run = whole_run(tmp_path, **{"spec/loop/ss/command.log": CASES / "loop_without_power.log"})
    with pytest.raises(DatasheetError, match="loop bench at ss printed no power_mw"):
        datasheet.power_table(run, CORNERS)


def test_power_fails_when_a_bench_log_is_missing(tmp_path):
    run = whole_run(tmp_path, **{"spec/vco/ff/command.log": None})
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.power_table(run, CORNERS)


# JITTER BUDGET

def test_budget_gives_each_source_at_each_corner():
    table = datasheet.budget_table(RUN, CORNERS)
    lines = {line.split(" | ")[0].lstrip("| "): line.rstrip(" |").split(" | ")[1:4] for line in table.splitlines()[2:]}
    assert lines["ring input mirrors and transconductor"] == ["54.87", "50", "59.25"]
    assert lines["root sum of squares"] == ["57.93", "60", "62"]
    assert lines["DAC LSB at the lock point (MHz)"] == ["0.64", "0.48", "0.446"]


def test_budget_fails_when_the_model_bench_printed_no_total(tmp_path):
    run = whole_run(tmp_path, **{"spec/model/ss/command.log": CASES / "model_without_budget.log"})
    with pytest.raises(DatasheetError, match="model bench at ss printed no jitter_budget_ps"):
        datasheet.budget_table(run, CORNERS)


def test_budget_fails_when_the_model_log_is_missing(tmp_path):
    run = whole_run(tmp_path, **{"spec/model/tt/command.log": None})
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.budget_table(run, CORNERS)


# PINS

def test_pins_of_the_netlist_match_the_pin_table():
    buses = datasheet.read_pins(PROJECT / "spice" / "scofab_pll.spice")
    assert len(buses["therm"]) == 31
    assert len(buses["bin"]) == 5
    assert list(buses)[:2] == ["ref_in", "clk_out"]
    assert "therm[30:0]" in datasheet.pins_table(buses)


def test_bus_with_a_gap_fails():
    with pytest.raises(DatasheetError, match="band"):
        datasheet.read_pins(CASES / "pll_gap.spice")


def test_pin_missing_from_the_table_fails():
    with pytest.raises(DatasheetError, match="bias_en"):
        datasheet.read_pins(CASES / "pll_unknown.spice")


def test_ratio_table_follows_n_is_2p_plus_s():
    lines = datasheet.ratio_table().splitlines()[2:]
    assert lines[0] == "| 12 | 600 | 6 | 0 1 1 0 | 0 |"
    assert lines[1] == "| 13 | 650 | 6 | 0 1 1 0 | 1 |"
    assert lines[-1] == "| 20 | 1000 | 10 | 1 0 1 0 | 0 |"


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "line 15 has no number"),
    ("values_header.csv", "header"),
    ("values_short.csv", "line 18 is not"),
    ("missing.csv", "missing"),
])
def test_bad_values_file_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("report_garbled.json", "not JSON"),
    ("report_partial.json", "partial run"),
    ("report_no_spec.json", "no items of the spec check"),
    ("missing.json", "missing"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(CASES / case)


def test_table_with_an_unknown_status_fails():
    with pytest.raises(DatasheetError, match="line 6 can't be read"):
        datasheet.read_table(CASES / "table_garbled.md")


def test_pending_row_without_a_reason_fails():
    with pytest.raises(DatasheetError, match="line 1 gives no reason"):
        datasheet.read_pending(CASES / "pending_garbled")


# WHOLE DOCUMENT

def test_document_names_its_run_and_prints_unmet_rows():
    text = datasheet.build(RUN, "b71f770", "CI on a clean clone", **case_paths())
    assert "commit b71f770 (CI on a clean clone)" in text
    assert "generated by scofab/datasheet.py" in text
    assert "The run's verdict is FAIL" in text
    assert "| relock |" in text and "**unmet**" in text
    assert "${" not in text


def test_commit_recorded_by_the_report_is_used(tmp_path):
    run = whole_run(tmp_path, **{"report.json": CASES / "report_commit.json"})
    text = datasheet.build(run, **case_paths())
    assert "commit 0123abc" in text


def test_run_without_a_commit_fails():
    with pytest.raises(DatasheetError, match="no commit"):
        datasheet.build(RUN, **case_paths())


def test_missing_plots_fail(tmp_path):
    with pytest.raises(DatasheetError, match="tuning_tt.png"):
        datasheet.build(RUN, "b71f770", **case_paths(plots=tmp_path))


def test_missing_table_fails(tmp_path):
    run = whole_run(tmp_path, **{"spec/table.md": None})
    with pytest.raises(DatasheetError, match="table .* is missing"):
        datasheet.build(run, "b71f770", **case_paths())


def test_worst_case_that_the_values_lack_fails(tmp_path):
    run = whole_run(tmp_path, **{"spec/table.md": CASES / "table_where.md"})
    with pytest.raises(DatasheetError, match="relock has its worst case at 'ss_cold'"):
        datasheet.build(run, "b71f770", **case_paths())
