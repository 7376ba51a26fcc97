import dataclasses
import math
from pathlib import Path

import numpy
import pytest

from lumora import flopchar, spice
from lumora.characterise import library_cell
from lumora.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "flopchar"
SCHEMATIC = Path(__file__).parent / "cases" / "lurdff_schematic" / "lurdff_x1.spice"
SWING = 1.2

# A clock edge at 1 ns that Q follows, and one that it stands through
SWITCHING = flopchar.Trial(drives={}, before=0, after=1, origin=1e-9, watch=0.5e-9, stop=3e-9)
STANDING = flopchar.Trial(drives={}, before=0, after=0, origin=1e-9, watch=0.5e-9, stop=3e-9)


def found(name, trial=SWITCHING):
    return flopchar.outcome(spice.read_wave(CASES / name), 0, trial, SWING)


# Slowest side state

def test_slowest_state_either_order():
    assert flopchar.slowest_state({"SAVE=0": 0.30, "SAVE=1": 0.31}) == "SAVE=1"
    assert flopchar.slowest_state({"SAVE=0": 0.31, "SAVE=1": 0.30}) == "SAVE=0"
    assert flopchar.slowest_state({(0, 1): 0.2, (1, 0): 0.5, (1, 1): 0.4}) == (1, 0)


def test_slowest_state_needs_a_state():
    with pytest.raises(SpiceError):
        flopchar.slowest_state({})


# Pass criterion

def test_reference_delays():
    reference = found("reference.txt")
    assert reference.right
    assert reference.delays["Q"] == pytest.approx(100e-12)
    assert reference.delays["Q_N"] == pytest.approx(100e-12)


def test_push_out_under_one_percent_passes():
    assert flopchar.passes(found("late_under.txt"), found("reference.txt"))


def test_push_out_over_one_percent_fails():
    assert not flopchar.passes(found("late_over.txt"), found("reference.txt"))


def test_output_that_falls_back_fails():
    glitched = found("rebound.txt")
    assert glitched.right and glitched.glitch == pytest.approx(1 / 3)
    assert not flopchar.passes(glitched, found("reference.txt"))


def test_wrong_value_fails():
    assert not found("wrong.txt").right
    assert not flopchar.passes(found("wrong.txt"), found("reference.txt"))


def test_standing_output_glitch():
    reference = found("standing.txt", STANDING)
    assert flopchar.passes(found("standing_small.txt", STANDING), reference)
    assert not flopchar.passes(found("standing_glitch.txt", STANDING), reference)


def test_reference_that_fails_raises():
    with pytest.raises(SpiceError):
        flopchar.passes(found("reference.txt"), found("wrong.txt"))


# Waveform input

@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "cut_short.txt", "no_q_n.txt", "not_a_number.txt"])
def test_bad_waveform_raises(name):
    with pytest.raises(SpiceError):
        found(name)


def test_missing_waveform_raises():
    with pytest.raises(SpiceError):
        flopchar.outcome({}, 0, SWITCHING, SWING)
    with pytest.raises(OSError):
        spice.read_wave(CASES / "absent.txt")


# Bisection

def test_bisection_stops_by_count():
    limits = [0.123, -0.456, 0.999]
    calls = []

    def judge(values):
        calls.append(sum(value is not None for value in values))
        return [None if value is None else value >= limits[index % len(limits)] for index, value in enumerate(values)]

    # brackets of 2 halve ten times to under 2.1 / 1024, the narrower one of 1 nine times
    result = flopchar.bisect(judge, [-1.0, -1.0, 0.0], [1.0, 1.0, 1.0], 2.1 / 2 ** 10)
    assert calls == [6] + [3] * 9 + [2]
    for value, limit in zip(result, limits):
        assert limit <= value <= limit + 2.0 / 2 ** 10


def test_bisection_fails_when_a_point_is_not_judged():
    with pytest.raises(SpiceError):
        flopchar.bisect(lambda values: [None if index == 0 and len(values) == 1 else value >= 0.5
                                        for index, value in enumerate(values)], [0.0], [1.0], 0.1)


def test_bisection_that_never_passes_raises():
    with pytest.raises(SpiceError):
        flopchar.bisect(lambda values: [False] * len(values), [0.0], [1.0], 1 / 2 ** 8)


def test_bisection_that_always_passes_raises():
    with pytest.raises(SpiceError):
        flopchar.bisect(lambda values: [True] * len(values), [0.0], [1.0], 1 / 2 ** 8)


def test_short_of_a_negative_limit_goes_further_below_zero():
    assert flopchar.short_of(-100e-12, "hold") == pytest.approx(-130e-12)
    assert flopchar.short_of(100e-12, "setup") == pytest.approx(70e-12)
    assert flopchar.short_of(100e-12, "clock_high") == pytest.approx(70e-12)


# One constraint deck in ngspice, on the schematic

def test_setup_deck_in_ngspice(tmp_path):
    corner = spice.corners()["tt"]
    cell = library_cell(flopchar.CELL, SCHEMATIC)
    point = flopchar.Point("setup", 1, 1, 0, flopchar.SLEWS_NS[0], flopchar.SLEWS_NS[0])
    judge = flopchar.Judge(cell, corner, [point], tmp_path)
    low, high = flopchar.bracket(point)
    assert judge([low, high]) == [False, True]
    assert judge.runs == 1
    reference = judge.references[0]
    assert reference.right and 0 < reference.delays["Q"] < reference.delays["Q_N"] < 1e-9
    assert not math.isinf(reference.glitch)


# The leakage state, held on the schematic at ss

def held_current(tmp_path, hold):
    corner = spice.corners()["ss"]
    cell = library_cell(flopchar.CELL, SCHEMATIC)
    state, stored = flopchar.leakage_states()[1]
    sequence = dataclasses.replace(flopchar.leakage_sequence(1, state, stored), stop=hold)
    deck, outputs = flopchar.sequence_deck(cell, corner, "leakage", [sequence], flopchar.LEAKAGE_OPTIONS)
    wave, = spice.run(spice.Run(tmp_path / f"hold_{hold:g}", deck, outputs))
    return -wave["i(vtvdd)"][-1]


def test_leakage_is_read_once_settled(tmp_path):
    held = held_current(tmp_path, flopchar.LEAKAGE_HOLD_S)
    assert held == pytest.approx(held_current(tmp_path, 10 * flopchar.LEAKAGE_HOLD_S), rel=0.01, abs=0)


# Static current of a quiet edge

def test_quiet_edge_static_from_before_the_window():
    """ngspice's sample at the ramp's start can land just before the window; the first sample inside then carries
    the input's displacement current, which must not be taken for the static current."""
    corner = spice.corners()["tt"]
    cell = library_cell(flopchar.CELL, SCHEMATIC)
    begin, end = 1e-9, 2e-9
    time = numpy.array([0.0, begin - 1e-16, begin + 5e-12, begin + 10e-12, begin + 20e-12, begin + 40e-12, end])
    static = numpy.full(len(time), 1e-9)
    spike = static.copy()
    spike[2:4] = 1e-4
    wave = {"time": time, "v(d)": numpy.interp(time, [begin, begin + 20e-12], [0.0, corner.vdd]),
            "i(vvdd)": -spike, "i(vtvdd)": -static, "i(vd)": -spike}
    energy, charge = flopchar.quiet_edge(cell, corner, "D", True, wave, begin, end)
    inside = time >= begin
    pulse = numpy.trapezoid(spike[inside], time[inside]) - 1e-9 * (end - begin)
    assert energy["VDD"] == pytest.approx(corner.vdd * pulse, rel=1e-6, abs=0)
    # the integral starts at the first sample inside, 5 ps late: 6e-21 J of static TVDD current
    assert energy["TVDD"] == pytest.approx(0.0, abs=1e-20)
    assert charge == pytest.approx(pulse, rel=1e-6, abs=0)
