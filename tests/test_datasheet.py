import shutil

import pytest

from lumora import datasheet
from lumora.datasheet import DatasheetError

from pathlib import Path

CASES = Path(__file__).parent / "cases" / "datasheet"
VIEWS = Path(__file__).parent.parent / "views" / "lib"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_bench_values_read():
    run, values = datasheet.bench_values(CASES / "values.csv")
    assert run == "a test case of bench figures, not from a run"
    assert values[("header_drop", "ss")] == (5.01, "%")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nheader_drop,tt,4.99,%,layout\n",
    "# run\nrow,where,value,netlist\nheader_drop,tt,4.99,layout\n",
    "# run\nrow,where,value,unit,netlist\nheader_drop,tt,4.99,%\n",
    "# run\nrow,where,value,unit,netlist\nheader_drop,tt,four,%,layout\n",
    "# run\nrow,where,value,unit,netlist\nheader_drop,tt,nan,%,layout\n",
    "# run\nrow,where,value,unit,netlist\nheader_drop,tt,4.99,%,layout\nheader_drop,tt,4.98,%,layout\n",
])
def test_garbled_bench_values_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.bench_values(write(tmp_path, text))


def test_missing_bench_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.bench_values(tmp_path / "none.csv")


def test_limits_just_past():
    row = {"name": "header_drop", "max": 5}
    assert datasheet._met(row, 5.0)
    assert not datasheet._met(row, 5.0001)
    row = {"name": "low", "min": 2}
    assert datasheet._met(row, 2.0)
    assert not datasheet._met(row, 1.9999)


def test_bench_rows_judge_each_value():
    rows = [{"name": "header_drop", "figure": "header_x4.drop_pct", "cell": "LUHDR_X4", "max": 5, "unit": "%"},
            {"name": "header_wake", "figure": "header_x4.wake_ns", "cell": "LUHDR_X4", "max": 50, "unit": "ns"}]
    _, values = datasheet.bench_values(CASES / "values.csv")
    found = datasheet.bench_rows("LUHDR_X4", rows, values)
    assert [(row[0], row[3], row[5]) for row in found] == [
        ("header_drop", "ss", "not met"), ("header_drop", "tt", "met"), ("header_wake", "not run", "")]


@pytest.mark.parametrize("cell", ["RISING", "FALLING"])
def test_leakage_least_and_greatest_in_either_order(cell):
    libraries = datasheet.corner_libraries(CASES)
    assert datasheet.leakages(libraries, cell) == [("VDD", 2, 1.0, 2.0, 3.0, 6.0)]


def test_corner_without_liberty_fails(tmp_path):
    shutil.copy(CASES / "lumora_tt_case.lib", tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.corner_libraries(tmp_path)


def test_two_liberty_files_of_a_corner_fail(tmp_path):
    for name in ("lumora_tt_case.lib", "lumora_ss_case.lib"):
        shutil.copy(CASES / name, tmp_path)
    shutil.copy(CASES / "lumora_tt_case.lib", tmp_path / "lumora_tt_other.lib")
    with pytest.raises(DatasheetError):
        datasheet.corner_libraries(tmp_path)


def test_kit_comparison_of_the_flop():
    from lumora import kitcheck
    libraries = datasheet.corner_libraries(VIEWS)
    kit = kitcheck.read_library(kitcheck.liberty_path("tt"), {"sg13g2_dfrbp_1"})
    kit_cell, slew, load, rows = datasheet.kit_comparison(libraries["tt"][1], kit, "LURDFF_X1")
    figures = {row[0]: row[1:] for row in rows}
    assert kit_cell == "sg13g2_dfrbp_1" and (slew, load) == (0.1, 0.005)
    assert figures["area (um2)"][0] == pytest.approx(94.3488)
    # the kit's delay at 0.1 ns and 5 fF, interpolated in its own tables
    assert 0.1 < figures["CLK to Q delay, Q rise (ns)"][1] < 0.5


def test_shifter_is_compared_on_energy_only():
    from lumora import kitcheck
    libraries = datasheet.corner_libraries(VIEWS)
    kit = kitcheck.read_library(kitcheck.liberty_path("tt"), {"sg13g2_buf_1"})
    _, _, _, rows = datasheet.kit_comparison(libraries["tt"][1], kit, "LUSHRCC_X1")
    assert all(" energy, " in row[0] for row in rows) and len(rows) == 2


def test_leakage_by_state_keeps_each_state():
    libraries = datasheet.corner_libraries(CASES)
    assert datasheet.leakage_by_state(libraries, "FALLING") == [("VDD", "!A", 3.0, 6.0), ("VDD", "A", 1.0, 2.0)]
