import pytest

from lumora import energyreport
from lumora.liberty import LibertyError

INDEX_1 = [0.1, 0.3]
INDEX_2 = [0.001, 0.011]
VALUES = [[1.0, 3.0], [5.0, 11.0]]


def test_interpolation_at_the_corners_and_between():
    assert energyreport.interpolate(INDEX_1, INDEX_2, VALUES, 0.1, 0.001) == pytest.approx(1.0)
    assert energyreport.interpolate(INDEX_1, INDEX_2, VALUES, 0.3, 0.011) == pytest.approx(11.0)
    # halfway on both axes: mean of the four corners
    assert energyreport.interpolate(INDEX_1, INDEX_2, VALUES, 0.2, 0.006) == pytest.approx(5.0)
    # a quarter along the load axis on the first row, unequal neighbours in both orders
    assert energyreport.interpolate(INDEX_1, INDEX_2, VALUES, 0.1, 0.0035) == pytest.approx(1.5)
    assert energyreport.interpolate(INDEX_1, INDEX_2, [[3.0, 1.0], [11.0, 5.0]], 0.1, 0.0035) == pytest.approx(2.5)


@pytest.mark.parametrize("slew, load", [(0.099, 0.005), (0.301, 0.005), (0.2, 0.0009), (0.2, 0.0111)])
def test_a_point_just_outside_the_index_fails(slew, load):
    with pytest.raises(LibertyError):
        energyreport.interpolate(INDEX_1, INDEX_2, VALUES, slew, load)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        energyreport.report(tmp_path / "none.lib", tmp_path / "kit.lib")


def test_report_command_fails_on_missing_input(tmp_path):
    assert energyreport.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_report_takes_the_second_slew_and_load_of_each_supply(tmp_path):
    import json
    from pathlib import Path

    from lumora import kitcheck
    from lumora.liberty import write_library

    root = Path(__file__).resolve().parent
    char = root / "cases" / "char"
    path = write_library("tt", char, root.parent / "views" / "lef", tmp_path)
    slew, load, rows = energyreport.report(path, kitcheck.liberty_path("tt"))
    shifter = json.loads((char / "tt" / "LUSHRCC_X1.json").read_text())
    assert (slew, load) == (shifter["index"]["slew_ns"][1], shifter["index"]["load_pf"][1])
    energy = shifter["arcs"][0]["energy_pj"]
    found = {supply: (rise, fall) for cell, _, supply, rise, fall, _, _ in rows if cell == "LUSHRCC_X1"}
    assert set(found) == {"VDD", "VDDL"}
    for supply, (rise, fall) in found.items():
        assert rise == pytest.approx(energy[supply]["rise"][1][1] * 1e3, rel=1e-5)
        assert fall == pytest.approx(energy[supply]["fall"][1][1] * 1e3, rel=1e-5)
