import math
from pathlib import Path

import numpy
import pytest

from lumora import bench, clampbench, liberty
from lumora.spice import SpiceError, read_wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clamp_iso"
SS_LIBERTY = ROOT / "views" / "lib" / "lumora_ss_1p08V_125C.lib"
VDD = 1.2


# picking the highest case

def fractions(**changes):
    values = {case: 1e-6 for case in clampbench.CASES}
    values.update(changes)
    return values


@pytest.mark.parametrize("first, last", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_highest_takes_the_greater_in_either_order(first, last):
    found = clampbench.highest(fractions(a_0=first, a_open_vdd=last))
    assert found == (("a_0", first) if first > last else ("a_open_vdd", last))


def test_highest_takes_an_open_case_above_the_driven_ones():
    assert clampbench.highest(fractions(a_open_vss=0.3)) == ("a_open_vss", 0.3)


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_failed_case_fails(value):
    with pytest.raises(SpiceError):
        clampbench.highest(fractions(a_half=value))


def test_missing_case_fails():
    values = fractions()
    del values["a_open_vdd"]
    with pytest.raises(SpiceError):
        clampbench.highest(values)


# the open cases' waveforms

def open_wave(supply_share=1.0, output=None, stop=clampbench.STOP_S, drift=0.0):
    time = numpy.array([0.0, 0.5e-6, clampbench.RAMP_S, 2e-6, 1e-3, 0.6 * stop, stop])
    supply = numpy.minimum(time / clampbench.RAMP_S, 1.0) * VDD * supply_share
    return {"time": time, "v(vdd)": supply,
            "v(y)": numpy.array(output if output is not None else [0.0, 0.0, 5e-6, 1e-7, 1e-7, 1e-7, 1e-7]),
            "v(a)": numpy.array([0.0, 0.4, 0.8, 0.8, 0.7, 0.6 + drift, 0.6])}


def test_open_case_takes_the_highest_output_after_the_ramp():
    assert clampbench.open_output(open_wave(), VDD) == (5e-6, 0.6, 0.0)


def test_open_case_ignores_the_ramp_but_not_what_follows():
    # a spike while the supply ramps is not judged, one after it is
    assert clampbench.open_output(open_wave(output=[0.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0]), VDD)[::2] == (0.0, 0.5)
    assert clampbench.open_output(open_wave(output=[0.0, 0.0, 0.0, 0.0, 0.2, 0.0, 0.0]), VDD)[0] == 0.2


def test_open_case_needs_the_supply_up():
    clampbench.open_output(open_wave(supply_share=0.9995), VDD)
    with pytest.raises(SpiceError):
        clampbench.open_output(open_wave(supply_share=0.9985), VDD)


def test_open_case_needs_input_settled():
    clampbench.open_output(open_wave(drift=0.0095 * VDD), VDD)
    with pytest.raises(SpiceError):
        clampbench.open_output(open_wave(drift=0.0105 * VDD), VDD)


def test_open_case_cut_short_fails():
    with pytest.raises(SpiceError):
        clampbench.open_output(open_wave(stop=0.9 * clampbench.STOP_S), VDD)
    with pytest.raises(SpiceError):
        clampbench.open_output(read_wave(CASES / "short_open.txt"), VDD)


def test_garbled_open_case_fails():
    with pytest.raises(SpiceError):
        clampbench.open_output(read_wave(CASES / "garbled_open.txt"), VDD)


# the deck's instances

def test_wrong_ports_fail(tmp_path):
    setting = bench.Setting("tt", "tt", VDD, 25.0, tmp_path / "header.spice", CASES / "wrong_ports.spice", tmp_path)
    with pytest.raises(SpiceError):
        clampbench.instances(setting)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "wrong_ports.spice").read_text().replace("sg13g2_inv_1", "nokit_inv_1"))
    setting = bench.Setting("tt", "tt", VDD, 25.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(SpiceError):
        clampbench.instances(setting)


# cross-check: the bench's supply current against the characteriser's leakage at ss, 125 C

def leakage_states(path, cell):
    library = liberty.read(path)
    assert liberty.plain(library.get("leakage_power_unit")) == "1pW"
    states = {}
    for group in liberty.cell_group(library, cell).get_groups("leakage_power"):
        states[liberty.plain(group.get("when"))] = float(group.get("value"))
    return library, states


@pytest.fixture(scope="module")
def ss_points(tmp_path_factory):
    setting = bench.standalone("ss", clampbench.CELLS, tmp_path_factory.mktemp("clamp_ss"))
    return setting, clampbench.driven(setting, [0.0, setting.vdd])


def test_ss_setting_matches_the_liberty(ss_points):
    setting, _ = ss_points
    library, _ = leakage_states(SS_LIBERTY, clampbench.CELL)
    assert float(library.get("nom_temperature")) == setting.temp == 125.0
    assert float(library.get("nom_voltage")) == setting.vdd


@pytest.mark.parametrize("index, when", [(0, "!A & !ISO_N"), (1, "A & !ISO_N")])
def test_supply_current_matches_the_leakage_table(ss_points, index, when):
    # The characteriser counts the power out of VDD and out of each input source held high. The load inverter on
    # Y is the only difference between the decks, so the two agree within 2 %, and a factor of 2, a current
    # of the wrong sign or the load's supply counted in would show.
    setting, points = ss_points
    _, states = leakage_states(SS_LIBERTY, clampbench.CELL)
    point = points[index]
    assert point.level == pytest.approx(index * setting.vdd, abs=1e-6)
    power_pw = setting.vdd * (point.supply + max(point.input, 0.0) * index) * 1e12
    assert power_pw == pytest.approx(states[when], rel=0.02)
