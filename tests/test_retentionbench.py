import math
from pathlib import Path

import numpy
import pytest

from lumora import bench, retentionbench, spice
from lumora.retentionbench import CASES, Case
from lumora.spice import SpiceError

CASE_FILES = Path(__file__).parent / "cases" / "retention_x1"
SWING = 1.2


def held(q_share, q_n_share, swing=SWING):
    """A waveform that holds Q and Q_N at shares of the swing for 20 ns."""
    time = numpy.array([0.0, 10e-9, 20e-9])
    return {"time": time, "v(q)": numpy.full(3, q_share * swing), "v(q_n)": numpy.full(3, q_n_share * swing)}


def share(points, at):
    times, levels = zip(*points)
    return float(numpy.interp(at, times, levels))


def rises(points, after=0.0):
    """Times at which a PWL starts to rise, after `after`."""
    return [time for (time, level), (_, following) in zip(points, points[1:]) if following > level and time >= after]


# Counting wrong outputs

def test_recorded_value_kept():
    wave = spice.read_wave(CASE_FILES / "kept_one.txt")
    assert retentionbench.wrong_outputs(wave, 1, 15e-9, SWING) == 0
    assert retentionbench.wrong_outputs(wave, 0, 15e-9, SWING) == 2


@pytest.mark.parametrize("value, q_share, q_n_share, wrong", [
    (1, 0.901, 0.099, 0),
    (1, 0.899, 0.099, 1),
    (1, 0.901, 0.101, 1),
    (0, 0.099, 0.901, 0),
    (0, 0.101, 0.901, 1),
    (0, 0.099, 0.899, 1),
    (1, 0.5, 0.5, 2),
    (0, 0.5, 0.5, 2),
    (1, 0.0, 1.0, 2),
])
def test_each_rail_just_inside_and_just_past(value, q_share, q_n_share, wrong):
    assert retentionbench.wrong_outputs(held(q_share, q_n_share), value, 15e-9, SWING) == wrong


def test_rail_follows_the_corner_swing():
    assert retentionbench.wrong_outputs(held(0.95, 0.05, swing=1.08), 1, 15e-9, 1.08) == 0
    assert retentionbench.wrong_outputs(held(0.95 * 1.08 / 1.2, 0.0), 1, 15e-9, 1.2) == 1


@pytest.mark.parametrize("name, error", [("garbled.txt", SpiceError), ("ragged.txt", SpiceError),
                                         ("absent.txt", FileNotFoundError)])
def test_unreadable_waveform_fails(name, error):
    with pytest.raises(error):
        retentionbench.wrong_outputs(spice.read_wave(CASE_FILES / name), 1, 15e-9, SWING)


def test_missing_output_fails():
    with pytest.raises(SpiceError):
        retentionbench.wrong_outputs(spice.read_wave(CASE_FILES / "no_q_n.txt"), 1, 15e-9, SWING)


def test_read_outside_the_waveform_fails():
    with pytest.raises(SpiceError):
        retentionbench.wrong_outputs(held(1, 0), 1, 25e-9, SWING)


def test_not_a_number_fails():
    wave = held(1, 0)
    wave["v(q)"][1] = math.nan
    with pytest.raises(SpiceError):
        retentionbench.wrong_outputs(wave, 1, 15e-9, SWING)


def test_time_running_backwards_fails():
    wave = held(1, 0)
    wave["time"] = numpy.array([0.0, 20e-9, 10e-9])
    with pytest.raises(SpiceError):
        retentionbench.wrong_outputs(wave, 1, 15e-9, SWING)


def test_unknown_value_fails():
    with pytest.raises(SpiceError):
        retentionbench.wrong_outputs(held(1, 0), 2, 15e-9, SWING)


def test_complement_must_stand_before_restore():
    retentionbench.complement_before_restore(held(0, 1), 1, 15e-9, SWING)
    with pytest.raises(SpiceError):
        retentionbench.complement_before_restore(held(1, 0), 1, 15e-9, SWING)


# Adding up and taking the worst

def counts(vdd_first, tvdd_first):
    return {Case(0, "VDD"): vdd_first[0], Case(1, "VDD"): vdd_first[1],
            Case(0, "TVDD"): tvdd_first[0], Case(1, "TVDD"): tvdd_first[1]}


def test_lost_values_add_up_in_both_orders():
    assert retentionbench.lost_values(counts((1, 0), (2, 1))) == 4
    assert retentionbench.lost_values(counts((2, 1), (1, 0))) == 4
    assert retentionbench.lost_values(counts((0, 0), (0, 1))) == 1
    assert retentionbench.lost_values(counts((0, 1), (0, 0))) == 1
    assert retentionbench.lost_values(counts((2, 2), (2, 2))) == 8


def test_lost_values_need_every_case():
    partial = counts((0, 0), (0, 0))
    del partial[Case(1, "TVDD")]
    with pytest.raises(SpiceError):
        retentionbench.lost_values(partial)


def test_balloon_leak_takes_the_larger_value_either_way():
    assert retentionbench.balloon_leak_na({Case(0, "VDD"): 0.2, Case(1, "VDD"): 0.1}) == 0.2
    assert retentionbench.balloon_leak_na({Case(0, "VDD"): 0.1, Case(1, "VDD"): 0.2}) == 0.2
    assert retentionbench.balloon_leak_na({Case(0, "VDD"): 0.1, Case(1, "VDD"): 0.1,
                                           Case(0, "TVDD"): 0.1, Case(1, "TVDD"): 0.3}) == 0.3


@pytest.mark.parametrize("currents", [{Case(0, "VDD"): 0.1}, {Case(0, "VDD"): 0.1, Case(1, "VDD"): math.nan}])
def test_balloon_leak_needs_both_finite_values(currents):
    with pytest.raises(SpiceError):
        retentionbench.balloon_leak_na(currents)


# Sleep current

def sleep_wave(vdd=0.0, tvdd=SWING, current=-0.15e-9):
    time = numpy.linspace(0.0, 10e-6, 11)
    return {"time": time, "v(vdd)": numpy.full(11, vdd), "v(tvdd)": numpy.full(11, tvdd),
            "i(vtvdd)": numpy.full(11, current)}


def test_sleep_current_is_the_mean_out_of_tvdd():
    assert retentionbench.sleep_current_na(sleep_wave(), 5e-6, 10e-6, SWING) == pytest.approx(0.15)
    wave = sleep_wave()
    wave["i(vtvdd)"][-5:] = -0.25e-9
    assert retentionbench.sleep_current_na(wave, 6e-6, 10e-6, SWING) == pytest.approx(0.25)


@pytest.mark.parametrize("wave", [sleep_wave(vdd=0.02), sleep_wave(tvdd=1.1)])
def test_sleep_current_needs_sleep(wave):
    with pytest.raises(SpiceError):
        retentionbench.sleep_current_na(wave, 5e-6, 10e-6, SWING)


def test_sleep_window_outside_the_waveform_fails():
    with pytest.raises(SpiceError):
        retentionbench.sleep_current_na(sleep_wave(), 5e-6, 12e-6, SWING)


# Bisection

def test_bisection_finds_the_least_passing_value():
    found = retentionbench.bisect(lambda value: value >= 3.3, 0.0, 10.0, resolution=0.01, steps=20)
    assert 3.3 <= found <= 3.31


@pytest.mark.parametrize("low, high", [(3.5, 10.0), (0.0, 3.0), (5.0, 5.0)])
def test_bisection_needs_a_bracket(low, high):
    with pytest.raises(SpiceError):
        retentionbench.bisect(lambda value: value >= 3.3, low, high, resolution=0.01, steps=20)


def test_bisection_stops_at_its_step_limit():
    with pytest.raises(SpiceError):
        retentionbench.bisect(lambda value: value >= 3.3, 0.0, 10.0, resolution=0.01, steps=5)


# Search over both saved values

RESOLUTION = retentionbench.SEARCH_RESOLUTION_S
LOW, HIGH = -retentionbench.PULSE_S - retentionbench.STEP_S, retentionbench.STEP_S


class StandIn:
    """Race runs that restore each value from its own least delay, except inside its lost windows."""

    def __init__(self, limits, lost=None):
        self.limits = limits
        self.lost = lost or {}
        self.runs = []

    def __call__(self, setting, ports, value, delay, name):
        restored = delay >= self.limits[value] and not any(
            begin <= delay <= end for begin, end in self.lost.get(value, ()))
        self.runs.append((value, delay, restored, name))
        return restored


def search(monkeypatch, stand_in):
    monkeypatch.setattr(retentionbench, "race_restores", stand_in)
    return retentionbench.reset_to_restore(None, None)


def test_search_with_both_values_restored_alike(monkeypatch):
    found = search(monkeypatch, StandIn({0: -20.3e-9, 1: -20.3e-9}))
    assert -20.3e-9 <= found <= -20.3e-9 + RESOLUTION


@pytest.mark.parametrize("one, zero", [(-20.3e-9, -15.0e-9), (-15.0e-9, -20.3e-9)], ids=["zero_lost", "one_lost"])
def test_search_takes_the_later_value(monkeypatch, one, zero):
    stand_in = StandIn({0: zero, 1: one})
    found = search(monkeypatch, stand_in)
    assert max(one, zero) <= found <= max(one, zero) + RESOLUTION

    # the search saw the later value lost between the two limits
    later = 0 if zero > one else 1
    assert any(value == later and not restored and min(one, zero) <= delay < max(one, zero)
               for value, delay, restored, _ in stand_in.runs)


@pytest.mark.parametrize("later", [0, 1])
@pytest.mark.parametrize("past", [1e-12, RESOLUTION / 2, 2 * RESOLUTION])
def test_search_just_past_each_limit(monkeypatch, later, past):
    limits = {later: -20.3e-9 + past, 1 - later: -20.3e-9}
    found = search(monkeypatch, StandIn(limits))
    assert limits[later] <= found <= limits[later] + RESOLUTION


def test_search_fails_or_moves_when_only_the_zero_is_lost_at_the_found_time(monkeypatch):
    kept = search(monkeypatch, StandIn({0: LOW, 1: -20.3e-9}))
    stand_in = StandIn({0: LOW, 1: -20.3e-9}, lost={0: [(kept, kept)]})
    try:
        found = search(monkeypatch, stand_in)
    except SpiceError:
        return
    assert found != kept
    assert {(1, found, True), (0, found, True)} <= {run[:3] for run in stand_in.runs}


def test_search_moves_past_a_window_that_loses_the_zero(monkeypatch):
    kept = search(monkeypatch, StandIn({0: LOW, 1: -20.3e-9}))
    lost = (kept - RESOLUTION, kept + 3 * RESOLUTION)
    found = search(monkeypatch, StandIn({0: LOW, 1: -20.3e-9}, lost={0: [lost]}))
    assert lost[1] < found <= lost[1] + RESOLUTION


def test_search_runs_the_zero_only_where_the_one_came_back(monkeypatch):
    stand_in = StandIn({0: LOW, 1: -20.3e-9})
    search(monkeypatch, stand_in)
    ones = {delay: restored for value, delay, restored, _ in stand_in.runs if value == 1}
    zeros = [delay for value, delay, _, _ in stand_in.runs if value == 0]
    assert zeros and all(ones[delay] for delay in zeros)

    # both bracket ends and 11 halvings of 40 ns down to 20 ps
    assert len(ones) == 13 and len(zeros) == sum(ones.values())
    assert len({name for *_, name in stand_in.runs}) == len(stand_in.runs)


def test_search_at_the_bracket_ends(monkeypatch):
    assert search(monkeypatch, StandIn({0: HIGH, 1: -20.3e-9})) == HIGH
    found = search(monkeypatch, StandIn({0: LOW, 1: LOW + 1e-12}))
    assert LOW < found <= LOW + RESOLUTION


@pytest.mark.parametrize("limits, lost", [
    ({0: LOW, 1: LOW}, {}),
    ({0: HIGH + 1e-12, 1: -20.3e-9}, {}),
    ({0: -20.3e-9, 1: HIGH + 1e-12}, {}),
    ({0: LOW, 1: -20.3e-9}, {0: [(HIGH, HIGH)]}),
], ids=["both_kept_at_low_end", "zero_lost_past_high_end", "one_lost_past_high_end", "zero_lost_at_high_end"])
def test_search_bracket_must_hold_for_both_values(monkeypatch, limits, lost):
    with pytest.raises(SpiceError):
        search(monkeypatch, StandIn(limits, lost))


# Stimulus

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_sequence_order(case):
    timing = retentionbench.schedule(case)
    levels = timing.levels
    first, second = ("VDD", "TVDD") if case.order == "VDD" else ("TVDD", "VDD")
    assert rises(levels[first])[0] < rises(levels[second])[0]

    # both saves with both supplies up and the clock low, the value last
    saves = rises(levels["SAVE"])
    assert len(saves) == 2
    for at in saves:
        assert share(levels["VDD"], at) == share(levels["TVDD"], at) == 1
        assert share(levels["CLK"], at) == 0 and share(levels["CLK"], at + retentionbench.PULSE_S) == 0
    assert share(levels["D"], saves[0]) == 1 - case.value and share(levels["D"], saves[1]) == case.value

    # sleep, with every VDD input at 0 V through VDD
    begin, end = timing.sleep
    assert end - begin == pytest.approx(retentionbench.LEAK_WINDOW_S)
    assert share(levels["VDD"], begin) == share(levels["VDD"], end) == 0
    assert share(levels["TVDD"], begin) == 1
    assert share(levels["SAVE"], begin) == share(levels["RESTORE"], begin) == 0

    # reset released, then the complement clocked in, then RESTORE with the clock low
    (restore,) = rises(levels["RESTORE"])
    woken = rises(levels["VDD"], after=begin)[0]
    (released,) = rises(levels["RESET_B"], after=woken)
    clocked = rises(levels["CLK"], after=woken)
    assert len(clocked) == 1 and released < clocked[0] < restore
    assert restore - released >= 5 * retentionbench.STEP_S
    assert share(levels["D"], clocked[0]) == 1 - case.value
    assert share(levels["CLK"], restore) == share(levels["CLK"], timing.read) == 0
    assert clocked[0] < timing.before_restore < restore < timing.read < timing.stop
    assert share(levels["RESTORE"], timing.read) == 0


def test_unknown_supply_order_fails():
    with pytest.raises(SpiceError):
        retentionbench.power_up("VDDL")


@pytest.mark.parametrize("delay", [-25e-9, 0.0, 5e-9])
def test_race_delay(delay):
    for value in retentionbench.VALUES:
        levels = retentionbench.race_schedule(value, delay).levels
        released = rises(levels["RESET_B"])[-1]
        (restore,) = rises(levels["RESTORE"])
        assert restore - released == pytest.approx(delay)


# ngspice on the extracted cell

@pytest.fixture(scope="module")
def slow_hot(tmp_path_factory):
    return bench.standalone("ss", [retentionbench.CELL], tmp_path_factory.mktemp("retention_ss"))


def dc_sleep_current_na(setting, value):
    """TVDD current of a DC operating point in sleep, the balloon started on the value by .nodeset."""
    ports = spice.subcircuit_ports(setting.netlist, retentionbench.CELL)
    nodes = {port: "0" for port in ports}
    nodes.update({"TVDD": "tvdd", "Q": "q", "Q_N": "q_n"})
    high, low = ("bal", "baln") if value else ("baln", "bal")
    lines = ["x1 " + " ".join(nodes[port] for port in ports) + f" {retentionbench.CELL}",
             f"vtvdd tvdd 0 {setting.vdd:g}", f".nodeset v(x1.{high})={setting.vdd:g} v(x1.{low})=0",
             ".option klu reltol=1e-6 abstol=1e-15", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "op", f"wrdata op.txt i(vtvdd) v(x1.{high}) v(x1.{low})", "quit", ".endc"]
    bench.run(setting, f"dc.v{value}", bench.deck(setting, "* LURDFF_X1 sleep operating point", lines), [])

    # an operating point is one row, under names led by ngspice's own scale
    names, values = (setting.folder / f"dc.v{value}" / "op.txt").read_text().splitlines()
    point = dict(zip(names.split(), map(float, values.split())))
    assert point[f"v(x1.{high})"] > 0.99 * setting.vdd and point[f"v(x1.{low})"] < 0.01 * setting.vdd
    return -point["i(vtvdd)"] * 1e9


def test_balloon_leak_against_operating_point(slow_hot):
    # The transient's sleep hold must end at the DC current. A hold of 10 us read 12 % low at ss 125 C, because
    # the save stack's middle node was still discharging from its last SAVE pulse.
    ports = spice.subcircuit_ports(slow_hot.netlist, retentionbench.CELL)
    counts, currents = retentionbench.retention_runs(slow_hot, ports)
    assert retentionbench.lost_values(counts) == 0
    for case, current in currents.items():
        assert current == pytest.approx(dc_sleep_current_na(slow_hot, case.value), rel=0.1)


def test_swapped_save_and_restore_lose_every_value(slow_hot):
    ports = spice.subcircuit_ports(slow_hot.netlist, retentionbench.CELL)
    save, restore = ports.index("SAVE"), ports.index("RESTORE")
    ports[save], ports[restore] = ports[restore], ports[save]
    counts, _ = retentionbench.retention_runs(slow_hot, ports)
    assert retentionbench.lost_values(counts) == 8


def test_no_race_search_for_a_flop_that_loses_values(monkeypatch, tmp_path):
    def runs(setting, ports):
        return counts((0, 2), (0, 2)), {case: 0.1 for case in CASES}

    def search(setting, ports):
        raise AssertionError("the race search ran")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LURDFF_X1 D CLK RESET_B SAVE RESTORE Q Q_N VDD TVDD VSS\n.ends\n")
    setting = bench.Setting("tt", "tt", 1.2, 25.0, tmp_path / "header.spice", netlist, tmp_path)
    monkeypatch.setattr(retentionbench, "retention_runs", runs)
    monkeypatch.setattr(retentionbench, "reset_to_restore", search)
    assert retentionbench.measure(setting) == {"lost_values": 4, "balloon_leak_na": 0.1}
