import shutil
from pathlib import Path

import pytest

from reveille import results
from reveille.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases" / "results"


def row(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def make_table(values=CASES / "values.csv"):
    # the configuration's include is read relative to the folder above it, as signoff's are
    return results.table(values, CASES / "config.toml")


@pytest.fixture()
def cases(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder)
    return folder


def test_worst_against_a_minimum_is_the_least():
    # 48.25 comes second at tt, 45.5 first at slow_cold
    assert row(make_table(), "gain") == ["gain", ">= 40", "dB", "48.25", "45.5", "", "schematic"]


def test_worst_against_a_maximum_is_the_greatest():
    # 7.25 comes second at tt, 9.5 first at fast_hot
    assert row(make_table(), "noise") == ["noise", "<= 10", "uV", "7.25", "", "9.5", "schematic"]


def test_two_sided_row_gives_its_range_and_reads_the_corner_off_where():
    assert row(make_table(), "window (stretch)") == ["window (stretch)", "1 .. 2", "V", "1.25 .. 1.75", "", "",
                                                     "schematic"]


def test_row_with_no_value_is_not_measured():
    assert row(make_table(), "ripple") == ["ripple", "<= 5", "mV", "not measured", "", "", "-"]


def test_missing_values_file(tmp_path):
    with pytest.raises(ResultsError, match="missing"):
        make_table(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("gain,tt,52.5", "gain,tt,5x2.5", "not a number"),
    ("gain,tt,52.5", "gain,warm,52.5", "unknown corner"),
    ("gain,tt,52.5", "gian,tt,52.5", "rows not in"),
    ("row,where,value,unit,netlist", "row,place,value,unit,netlist", "not a values table"),
])
def test_garbled_values_file(cases, old, new, message):
    path = cases / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ResultsError, match=message):
        results.table(path, cases / "config.toml")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert results.main([str(tmp_path / "none.csv"), str(CASES / "config.toml")]) == 1
    assert "missing" in capsys.readouterr().err


def test_only_keeps_the_named_rows_in_their_given_order():
    lines = results.table(CASES / "values.csv", CASES / "config.toml", ["noise", "gain"]).splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["noise", "gain"]


def test_only_fails_on_a_row_with_no_figure():
    with pytest.raises(ResultsError, match="no figure for ripple"):
        results.table(CASES / "values.csv", CASES / "config.toml", ["gain", "ripple"])


def drawn_table():
    return results.table(CASES / "drawn_values.csv", CASES / "drawn.toml")


def test_source_of_each_row():
    text = drawn_table()
    assert row(text, "gain")[-1] == "extracted"
    assert row(text, "noise")[-1] == "extracted + schematic"
    assert row(text, "agree")[-1] == "model"


def test_source_without_a_layout_is_the_schematic():
    assert row(make_table(), "gain")[-1] == "schematic"


def test_bench_that_reaches_no_drawn_cell_is_schematic():
    assert row(drawn_table(), "window (stretch)")[-1] == "schematic"


def test_corner_read_before_a_comma():
    assert row(drawn_table(), "window (stretch)")[3:6] == ["", "1.25 .. 1.5", ""]
    assert row(drawn_table(), "agree")[3:6] == ["12.5", "20", ""]
