from pathlib import Path

import pytest

from lumora import spice
from lumora.characterise import Cell, characterise, leakage

CASES = Path(__file__).resolve().parent / "cases" / "handcalc"
CORNER = spice.corners()["tt"]
VDD, VDDL = CORNER.supply("VDD"), CORNER.supply("VDDL")

SLEWS_NS = (0.02, 0.1)
LOADS_PF = (0.001, 0.15)
INTERNAL_FF = 50.0
RESISTOR = 1e6


def cell(name, supplies, power=None):
    netlist = CASES / f"{name.lower()}.spice"
    return Cell(name, netlist, spice.subcircuit_ports(netlist, name), ["A"], ["Y"], {"Y": "!A"},
                power=dict(power or {}), supplies=supplies)


def femtojoules(arc, supply, edge):
    """One energy table of an arc, in fJ, as a flat list over slew and then load."""
    return [value * 1e3 for row in arc["energy_pj"][supply][edge] for value in row]


def by_state(found):
    return {entry["when"]: entry for entry in found}


@pytest.fixture(scope="module")
def split(tmp_path_factory):
    result = characterise(cell("HC_SPLIT", ["VDD", "VDDL", "VSS"]), CORNER, tmp_path_factory.mktemp("split"),
                          SLEWS_NS, LOADS_PF)
    (arc,) = result["arcs"]
    return arc


@pytest.fixture(scope="module")
def lowered(tmp_path_factory):
    result = characterise(cell("HC_INVL", ["VDD", "VDDL", "VSS"], {"A": "VDDL", "Y": "VDDL"}), CORNER,
                          tmp_path_factory.mktemp("invl"), SLEWS_NS, LOADS_PF)
    (arc,) = result["arcs"]
    return arc


# energy per supply

def test_second_supply_charges_its_capacitor_on_the_rising_edge(split):
    # 50 fF at VDDL is 18 fJ. The VDDL inverter's own gate and drain capacitance, about 3 fF at 1.12 um, can
    # add up to 15 %, and nothing in the cell can take energy away.
    expected = INTERNAL_FF * VDDL ** 2
    for energy in femtojoules(split, "VDDL", "rise"):
        assert 0.97 * expected <= energy <= 1.15 * expected
    for energy in femtojoules(split, "VDDL", "fall"):
        assert abs(energy) < 0.1 * expected


def test_main_supply_holds_no_second_supply_term(split):
    # The VDD inverter's own output capacitance, about 3 fF, is 4 fJ at VDD
    for edge in ("rise", "fall"):
        for energy in femtojoules(split, "VDD", edge):
            assert abs(energy) < 0.5 * INTERNAL_FF * VDDL ** 2


# output load

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_is_not_internal_energy(split, edge):
    # A rising output draws C VDD^2 from VDD for its load, which we subtract, and a falling one draws nothing
    swing = (LOADS_PF[-1] - LOADS_PF[0]) * 1e3 * VDD ** 2
    energies = femtojoules(split, "VDD", edge)
    for slew_index in range(len(SLEWS_NS)):
        smallest, largest = energies[slew_index * len(LOADS_PF)], energies[(slew_index + 1) * len(LOADS_PF) - 1]
        assert abs(largest - smallest) < 0.01 * swing


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_load_on_the_second_supply(lowered, edge):
    swing = (LOADS_PF[-1] - LOADS_PF[0]) * 1e3 * VDDL ** 2
    energies = femtojoules(lowered, "VDDL", edge)
    for slew_index in range(len(SLEWS_NS)):
        smallest, largest = energies[slew_index * len(LOADS_PF)], energies[(slew_index + 1) * len(LOADS_PF) - 1]
        assert abs(largest - smallest) < 0.01 * swing
    assert all(abs(energy) < 0.01 * swing for energy in femtojoules(lowered, "VDD", edge))


# leakage

def test_resistor_leaks_in_the_low_state(tmp_path):
    # The on nmos holds Y a few mV above VSS, which takes under 1 % off V^2 / R
    found = by_state(leakage(cell("HC_LEAK", ["VDD", "VSS"]), CORNER, tmp_path)[0])
    assert found["A"]["VDD"] == pytest.approx(VDD ** 2 / RESISTOR * 1e12, rel=0.02)
    assert 0.0 < found["!A"]["VDD"] < 1e3


def test_resistor_on_the_second_supply(tmp_path):
    netlist = cell("HC_LEAKL", ["VDD", "VDDL", "VSS"], {"A": "VDDL", "Y": "VDDL"})
    found = by_state(leakage(netlist, CORNER, tmp_path)[0])
    assert found["A"]["VDDL"] == pytest.approx(VDDL ** 2 / RESISTOR * 1e12, rel=0.02)
    assert abs(found["!A"]["VDDL"]) < 1e3
    for state in ("A", "!A"):
        assert 0.0 < found[state]["VDD"] < 1e3
