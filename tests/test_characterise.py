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
