from pathlib import Path

import numpy
import pytest

from lumora.characterise import Cell, Edge, measure_edge
from lumora.spice import Corner

CORNER = Corner("tt", "tt", 1.2, 25.0, {"vddl": 0.6})
CELL = Cell("INV", Path("inv.spice"), ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], {"Y": "!A"},
            supplies=["VDD", "VSS"])

BREAKPOINT = 1e-9
RAMP = 31e-12
LOAD_PF = 0.01
DISPLACEMENT = 12e-6


def falling_input_wave():
    """A falls from BREAKPOINT and Y rises from 20 to 60 ps later; no static current in either state. While
    A moves, VDD and A carry a flat displacement current, as the input's coupling to VDD gives."""
    time = numpy.concatenate([numpy.linspace(0.0, BREAKPOINT, 11), [BREAKPOINT + 3e-15],
                              BREAKPOINT + numpy.arange(1, 1001) * 1e-12])
    after = time - BREAKPOINT
    a = 1.2 * (1.0 - numpy.clip(after / RAMP, 0.0, 1.0))
    y = 1.2 * numpy.clip((after - 20e-12) / 40e-12, 0.0, 1.0)
    moving = (after > 0.0) & (after <= RAMP)
    charging = (after > 20e-12) & (after <= 60e-12)
    supply = DISPLACEMENT * moving + LOAD_PF * 1e-12 * 1.2 / 40e-12 * charging
    source = DISPLACEMENT * moving
    return {"time": time, "v(a)": a, "v(y)": y, "i(vvdd)": -supply, "i(vvss)": supply,
            "i(va)": -source}


def test_static_current_is_not_read_inside_the_edge():
    # ngspice writes the breakpoint as 1e-9 s, while our own sum of edge times comes out one ulp later
    wave = falling_input_wave()
    begin = numpy.nextafter(BREAKPOINT, 1.0)
    end = BREAKPOINT + 1e-9
    edge = Edge("A", "Y", rising=False, output_rising=True, state={})
    quiet = {"VDD": 0.0, "VSS": 0.0, "A": 0.0}
    found = measure_edge(CELL, CORNER, edge, wave, LOAD_PF, begin, end, quiet, quiet)

    # in fJ and fC, clear of pytest.approx's absolute tolerance
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    delivered = numpy.trapezoid(-wave["i(vvdd)"][inside], wave["time"][inside]) * 1e15
    energy = found.energy["VDD"] * 1e15
    assert found.settled
    assert energy == pytest.approx(1.2 * delivered - LOAD_PF * 1e3 * 1.2 ** 2, rel=1e-6)
    assert energy == pytest.approx(1.2 * DISPLACEMENT * RAMP * 1e15, rel=0.05)
    assert found.charge * 1e15 == pytest.approx(DISPLACEMENT * RAMP * 1e15, rel=0.05)


# side states, settling and the pick of the slowest state

from lumora import logic, spice  # noqa: E402
from lumora.characterise import sensitising_edges, slowest  # noqa: E402
from lumora.spice import SpiceError  # noqa: E402


def test_slowest_state_in_both_orders():
    assert slowest([1.0, 3.0]) == 1
    assert slowest([3.0, 1.0]) == 0
    assert slowest([2.0, 5.0, 4.0]) == 1


def test_slowest_of_nothing_fails():
    with pytest.raises(SpiceError):
        slowest([])


def test_only_the_enabling_state_moves_the_isolation_output():
    cell = Cell("ISO", Path("iso.spice"), ["A", "ISO_N", "Y", "VDD", "VSS"], ["A", "ISO_N"], ["Y"],
                {"Y": "A & ISO_N"}, supplies=["VDD", "VSS"])
    edges = sensitising_edges(cell, "A", "Y")
    assert [edge.state for edge in edges] == [{"ISO_N": 1}, {"ISO_N": 1}]
    assert [(edge.rising, edge.output_rising) for edge in edges] == [(False, False), (True, True)]
    inverted = Cell("NAND", Path("nand.spice"), ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                    {"Y": "!(A & B)"}, supplies=["VDD", "VSS"])
    assert [(edge.rising, edge.output_rising) for edge in sensitising_edges(inverted, "B", "Y")] == [
        (False, True), (True, False)]


@pytest.mark.parametrize("final, settled", [(0.985, False), (0.995, True)])
def test_an_output_short_of_99_percent_is_not_settled(final, settled):
    wave = falling_input_wave()
    wave["v(y)"] = numpy.minimum(wave["v(y)"], 1.2 * final)
    edge = Edge("A", "Y", rising=False, output_rising=True, state={})
    quiet = {"VDD": 0.0, "VSS": 0.0, "A": 0.0}
    found = measure_edge(CELL, CORNER, edge, wave, LOAD_PF, BREAKPOINT, BREAKPOINT + 1e-9, quiet, quiet)
    assert found.settled is settled


@pytest.mark.parametrize("text", ["A &", "A & (B", "A $ B", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.evaluate(text, {"A": 1, "B": 0})


def test_function_values():
    assert logic.evaluate("!(A & B) | C ^ D", {"A": 1, "B": 1, "C": 1, "D": 0}) == 1
    assert logic.evaluate("!(A & B) | C ^ D", {"A": 1, "B": 1, "C": 1, "D": 1}) == 0
    assert logic.names("!(A & ISO_N)") == ["A", "ISO_N"]


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wave(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(y)\n0 0\n1e-9 x\n")
    with pytest.raises(SpiceError):
        spice.read_wave(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(y)\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(SpiceError):
        spice.read_wave(short)


def test_a_failing_deck_fails(tmp_path):
    job = spice.Run(tmp_path / "run", "* broken deck\nx1 a b nosuchcell\n.end\n", ["out.txt"])
    with pytest.raises(SpiceError):
        spice.run(job)
