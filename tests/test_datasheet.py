# ==============================================================================
# test_datasheet.py : the datasheet's specification and read-timing tables
# ==============================================================================

import shutil

import pytest

from conftest import CASES, liberty_table as table, liberty_timing as timing
from copcolumnsizer import datasheet, liberty
from copcolumnsizer.datasheet import DatasheetError, Row, Value
from copcolumnsizer.liberty import FF, NS

PS = 1e-12


def make_run(folder, report="datasheet_report.json", values="datasheet_values.csv"):
    """A sign-off run folder of the written cases, with the bench run folders that datasheet_values.csv names."""
    (folder / "spec").mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    for bench in ("bitcell_snm", "bitcell_leakage"):
        for point in ("tt_temp_27", "tt_temp_85", "ss_temp_27", "ss_temp_85"):
            (folder / "spec" / bench / point).mkdir(parents=True)
    (folder / "spec" / "column_verilog" / "tt_temp_27").mkdir(parents=True)
    return folder


def run_main(folder, capsys):
    status = datasheet.main(["--run", str(folder), "--library", str(folder / "lib"), "--commit", "ddde703",
                             "--output", str(folder / "doc" / "datasheet.rst"), "--figures", str(folder / "doc" / "datasheet"),
                             "--limits", str(CASES / "datasheet_limits.toml"), "--config", str(CASES / "datasheet_config.toml")])
    message = capsys.readouterr().err
    return status, message


def entries(folder):
    limits = datasheet.load_limits(CASES / "datasheet_limits.toml", CASES / "datasheet_config.toml")
    return datasheet.specification(folder, limits.rows, datasheet.read_report(folder), datasheet.read_values(folder))


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path, capsys):
    status, message = run_main(make_run(tmp_path, report=None), capsys)
    assert status != 0
    assert "report.json" in message and message.count("\n") == 1


def test_report_without_spec_section_fails(tmp_path, capsys):
    status, message = run_main(make_run(tmp_path, report="datasheet_report_no_spec.json"), capsys)
    assert status != 0
    assert "has no spec section" in message


def test_row_without_figure_fails(tmp_path):
    folder = make_run(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("leakage")))
    with pytest.raises(DatasheetError, match="leakage_per_cell has no figure"):
        entries(folder)


def test_garbled_values_fail(tmp_path, capsys):
    status, message = run_main(make_run(tmp_path, values="datasheet_values_garbled.csv"), capsys)
    assert status != 0
    assert "line 3" in message and "not a number" in message


def test_report_figure_that_differs_from_values_fails(tmp_path):
    folder = make_run(tmp_path)
    path = folder / "report.json"
    path.write_text(path.read_text().replace('"spec.hold_snm": 412.5', '"spec.hold_snm": 455'))
    with pytest.raises(DatasheetError, match="worst hold_snm"):
        entries(folder)


# ------------------------------------------------------------------------------
# Worst figure and table row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_least_for_a_min_row_and_greatest_for_a_max_row(order):
    values = [Value(205.0, "tt temp=27", "mV", "layout"), Value(230.0, "ss temp=85", "mV", "layout")][::order]
    assert datasheet.worst(Row("low", "b.x", least=200), values).value == 205.0
    assert datasheet.worst(Row("high", "b.x", most=300), values).value == 230.0


def test_table_row_against_hand_reading(tmp_path):
    # By hand from datasheet_values.csv: the least hold SNM is 412.5 mV at ss 85 C, and the greatest
    # leakage 240.7 pA at ss 85 C, over the 100 pA of a stretch row.
    found = {entry.row.name: entry for entry in entries(make_run(tmp_path))}
    assert datasheet.spec_row(found["hold_snm"]) == [
        "Hold SNM (``hold_snm``)", "at least 200 mV", "412.5", "ss 85 C", "``spec/bitcell_snm/ss_temp_85``", "met"]
    assert datasheet.spec_row(found["leakage_per_cell"])[2:] == [
        "240.7", "ss 85 C", "``spec/bitcell_leakage/ss_temp_85``", "missed (stretch)"]
    assert datasheet.spec_row(found["verilog_mismatches"])[1:4] == ["at most 0 vectors", "0", "tt 27 C"]


# ------------------------------------------------------------------------------
# Read timing
# ------------------------------------------------------------------------------

def test_timing_rows_read_the_tables_at_50_ps_and_2_ff():
    corner = datasheet.simulate.Corner("tt", "tt", 1.2, 27)
    header, rows = datasheet.timing_rows({"tt": timing()}, [corner])
    found = {row[0]: row[2] for row in rows}
    assert header[2] == "tt 27 C"
    # on the 50 ps row, a quarter of the way from 1 to 5 fF: 3.4 ns + 10 ps + 40 ps / 4
    assert found["Read delay, PULSE rising to DOUT"] == "3420"
    assert found["Setup of X to PULSE on a read, X falling"] == "-6.1 to -3.5"
    assert found["Least WWL width of a write"] == "61.0"
    assert found["Setup of X to PRE_N rising before an evaluation, X falling"] == "515 to 535"
    _, capacitances = datasheet.capacitance_rows({"tt": timing()}, [corner])
    # X_0 is the 16th input, so it is the largest X at 1.15 fF
    assert dict((row[0], row[2]) for row in capacitances)["X[i], largest of the 16"] == "1.15"


def test_read_point_outside_the_table_fails():
    narrow = timing(read_delay=table(3.4 * NS, 10 * PS, 40 * PS, index_2=(3 * FF, 5 * FF)))
    with pytest.raises(DatasheetError, match="outside the table"):
        datasheet.timing_rows({"tt": narrow}, [datasheet.simulate.Corner("tt", "tt", 1.2, 27)])


def test_liberty_of_another_temperature_fails(tmp_path):
    (tmp_path / "cim_column_ss.lib").write_text(liberty.text(timing(corner="ss", temp=27)))
    with pytest.raises(DatasheetError, match="not ss at 1.2 V 85 C"):
        datasheet.read_library(tmp_path, [datasheet.simulate.Corner("ss", "ss", 1.2, 85)])
