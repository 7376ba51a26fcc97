"""Characterisation of the retention flop LURDFF_X1 on its extracted netlist, at one corner."""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from lumora import spice
from lumora.characterise import (CAPACITANCE_ENTRY, LOADS_PF, QUIET_S, SLEWS_NS, START_NS, Edge, _window,
                                 library_cell, measure_edge, period_ns, ramp_ns, slowest)
from lumora.spice import SpiceError

CELL = "LURDFF_X1"
OUTPUTS = ("Q", "Q_N")

# Constraint tables take these entries of SLEWS_NS, pulse widths the middle one
CONSTRAINT_ENTRIES = (0, 2, 4)
PULSE_ENTRY = 2

# Constraints are searched with SAVE high only. SAVE reaches no device of the master latch, and high it adds
# the balloon's write stacks to the slave's load; searching SAVE low as well doubled the flop's time in CI.
CONSTRAINT_SAVES = (1,)

# Slew of the edges that only prepare a state (ns)
QUICK_NS = SLEWS_NS[1]

# Pass criterion of a constraint, as sign-off re-simulates it: Q and Q_N end within RAIL of their rails, glitch
# by under GLITCH_SLACK of the swing more than the reference does, and are pushed out by under PUSH_OUT. The
# flop must be disturbed SHORT of the limit.
PUSH_OUT = 0.01
GLITCH_SLACK = 0.02
RAIL = 0.1
SHORT = 0.3

# Bisection steps take each point's bracket to 8.8 ps or finer; sign-off re-simulates a limit 16.8 ps above
# the table's value
RESOLUTION_S = 8.8e-12

# Every constraint copy runs in a deck of its own. A deck's time grows faster than its copies, since each
# copy's own edges set time steps for all of them: at tt one copy took 1.0 s, four 5.6 s and twenty 46 s.
COPIES_PER_DECK = 1

# A flop's runs are long, so we take sign-off's step control (trtol 0.15) instead of characterise's fixed
# step. Delays and slews stay within 0.3 ps of a 3 ps step at a quarter of the time. Constraint decks take
# ngspice's own trtol, at half the time of trtol 1, and the reference runs with the same options. A looser
# abstol and chgtol halved the time again but moved hold limits by up to 150 ps, which 30 % short then failed
# to disturb.
OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16 trtol=0.15"
CONSTRAINT_OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16"
MAX_STEP_S = 100e-12

# Leakage is read at the last step, where trapezoidal integration still rings after the edges
LEAKAGE_OPTIONS = ".option klu method=gear reltol=1e-6 abstol=1e-15"

# The inner nodes of off stacks charge by leakage alone, over milliseconds for the middle of the save stack, so a
# leakage state is held this long before it is read
LEAKAGE_HOLD_S = 20e-3


# Input waveforms

@dataclass
class Drive:
    """An input's level at time zero and its edges, each (time at half swing in s, slew in ns) turning it over."""
    level: int
    edges: list = field(default_factory=list)

    def toggle(self, at, slew_ns):
        self.edges.append((at, slew_ns))


def pwl(drive, swing):
    """PWL points of a drive. Edges of one pin that overlap add up, so a pulse shorter than its ramps stays a
    triangle."""
    ramps = [(at - 0.5 * ramp_ns(slew) * 1e-9, ramp_ns(slew) * 1e-9) for at, slew in sorted(drive.edges)]
    if ramps and ramps[0][0] <= 0.0:
        raise SpiceError(f"an edge at {sorted(drive.edges)[0][0]:.3e} s starts before time zero")
    times = sorted({0.0, *(begin for begin, _ in ramps), *(begin + ramp for begin, ramp in ramps)})
    direction = 1 - 2 * drive.level

    def share(moment):
        value = drive.level
        for index, (begin, ramp) in enumerate(ramps):
            value += direction * (-1) ** index * min(max((moment - begin) / ramp, 0.0), 1.0)
        return min(max(value, 0.0), 1.0)

    points = [(moment, share(moment)) for moment in times] + [(1.0, share(1.0))]
    return " ".join(f"{moment:.12e} {value * swing:.6g}" for moment, value in points)


def instance(cell, name, nodes):
    return f"x{name} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"


# Decks of one flop, a transient per state

@dataclass
class Step:
    """One window of a sequence: the input that turns over as it opens (or none), what it measures, and Q after it."""
    pin: str
    label: str
    q: int
    slew_ns: float = None


@dataclass
class Sequence:
    name: str
    drives: dict
    windows: list
    load_pf: float
    stop: float
    step: float


def sequence(name, start, steps, slew_ns, load_pf, stretch):
    """Equal windows, each opened by one edge whose ramp begins at the window's start, as characterise.edge_deck
    places them."""
    window = period_ns(slew_ns, load_pf, stretch) * 1e-9
    drives = {pin: Drive(level) for pin, level in start.items()}
    windows = []
    for index, step in enumerate(steps):
        begin = START_NS * 1e-9 + index * window
        slew = step.slew_ns or slew_ns
        if step.pin:
            drives[step.pin].toggle(begin + 0.5 * ramp_ns(slew) * 1e-9, slew)
        windows.append((step, begin, begin + window))
    output_step = max(0.5e-12, min(ramp_ns(slew_ns) * 1e-9, 50e-12) / 10)
    return Sequence(name, drives, windows, load_pf, windows[-1][2], output_step)


def sequence_deck(cell, corner, title, sequences, options=OPTIONS):
    lines = [f"* {cell.name} {title} at {corner.name}", *spice.model_lines(corner), f".include {cell.netlist}",
             instance(cell, "1", {port: port.lower() for port in cell.ports})]
    for supply in cell.supplies:
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {corner.supply(supply):.6g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines += [options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    probes = [f"v({name.lower()})" for name in cell.inputs + cell.outputs]
    probes += [f"i(v{name.lower()})" for name in cell.supplies + cell.inputs]
    for run in sequences:
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(run.drives[pin], corner.supply(cell.related(pin)))} ]")
        for output in cell.outputs:
            lines.append(f"alter cload_{output.lower()} = {run.load_pf * 1e-12:.6e}")
        lines.append(f"tran {run.step:.4e} {run.stop:.6e} 0 {max(MAX_STEP_S, run.stop / 2000):.4e}")
        lines.append(f"wrdata {run.name}.txt " + " ".join(probes))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"{run.name}.txt" for run in sequences]


def settled_as_expected(wave, windows, swing):
    """Whether Q ends every window at the level its step expects."""
    for step, _, end in windows:
        level = float(numpy.interp(end, wave["time"], wave["v(q)"])) / swing
        if abs(level - step.q) > RAIL:
            return False
    return True


def quiet_edge(cell, corner, pin, rising, wave, begin, end):
    """Internal energy per supply and input charge of an edge that moves no output, less the DC current of the
    state before the input's half-swing crossing and of the state after it."""
    old, new = statics(wave, begin, end)
    wave = _window(wave, begin - QUIET_S, end)
    time_s = wave["time"]
    if len(time_s) < 3:
        raise SpiceError(f"{cell.name}: no samples between {begin} and {end}")
    t_in = spice.crossing(time_s, wave[f"v({pin.lower()})"], 0.5 * corner.supply(cell.related(pin)), rising)
    if t_in is None:
        raise SpiceError(f"{cell.name}: input {pin} never crossed half swing")
    energy = {}
    for supply in cell.supplies:
        volts = corner.supply(supply)
        if volts == 0.0:
            continue
        current = -wave[f"i(v{supply.lower()})"]
        total = volts * spice.integral(time_s, current, begin, end)
        energy[supply] = total - volts * (old[supply] * (t_in - begin) + new[supply] * (end - t_in))
    source = -wave[f"i(v{pin.lower()})"]
    charge = spice.integral(time_s, source, begin, end) - (old[pin] * (t_in - begin) + new[pin] * (end - t_in))
    return energy, charge


# Clock, reset and retention sequences

QUIET = "quiet"


def balloon_step(save):
    """SAVE is high during the reset, so that the balloon starts from a defined value, and then takes its side
    state. The balloon's operating point at time zero is its metastable middle otherwise."""
    return Step("SAVE" if save == 0 else None, None, 0, QUICK_NS)


def clock_steps(save):
    """Q falls and then rises, each one clock period after an opposite edge. The clock also turns over with D
    equal to Q, and D moves with the clock low."""
    return [balloon_step(save), Step("RESET_B", None, 0, QUICK_NS),
            Step("CLK", QUIET, 0), Step("CLK", QUIET, 0), Step("D", QUIET, 0),
            Step("CLK", None, 1), Step("CLK", QUIET, 1), Step("D", QUIET, 1),
            Step("CLK", "Q fall", 0), Step("CLK", QUIET, 0), Step("D", QUIET, 0),
            Step("CLK", "Q rise", 1), Step("CLK", QUIET, 1),
            Step("CLK", QUIET, 1), Step("CLK", QUIET, 1)]


def reset_steps(save, clock):
    """Q rises on a clock edge and falls two windows later as RESET_B falls, with the clock at its side state."""
    return [balloon_step(save), Step("RESET_B", QUIET, 0), Step("CLK", None, 1, QUICK_NS),
            Step("CLK" if clock == 0 else None, None, 1, QUICK_NS),
            Step("RESET_B", "Q fall", 0), Step("RESET_B", QUIET, 0)]


def retention_steps():
    """SAVE writes a new value into the balloon and then one that it already holds. RESTORE turns over with the
    clock low and the balloon equal to the slave, so that Q stands."""
    return [Step("RESET_B", None, 0, QUICK_NS), Step("SAVE", QUIET, 0),
            Step("CLK", None, 1, QUICK_NS), Step("CLK", None, 1, QUICK_NS),
            Step("SAVE", QUIET, 1), Step("SAVE", QUIET, 1), Step("SAVE", QUIET, 1), Step("SAVE", QUIET, 1),
            Step("RESTORE", QUIET, 1), Step("RESTORE", QUIET, 1)]


def clock_sequences(slew_index, stretch):
    slew = SLEWS_NS[slew_index]
    start = {"D": 0, "CLK": 0, "RESET_B": 0, "SAVE": 1, "RESTORE": 0}
    runs = [sequence(f"clock.{load_index}.{save}", start, clock_steps(save), slew, load, stretch)
            for load_index, load in enumerate(LOADS_PF) for save in (0, 1)]
    start = {"D": 1, "CLK": 0, "RESET_B": 0, "SAVE": 1, "RESTORE": 0}
    runs.append(sequence("retention", start, retention_steps(), slew, LOADS_PF[CAPACITANCE_ENTRY[1]], stretch))
    return runs


def reset_sequences(slew_index, stretch):
    slew = SLEWS_NS[slew_index]
    start = {"D": 1, "CLK": 0, "RESET_B": 0, "SAVE": 1, "RESTORE": 0}
    return [sequence(f"reset.{load_index}.{save}.{clock}", start, reset_steps(save, clock), slew, load, stretch)
            for load_index, load in enumerate(LOADS_PF) for save in (0, 1) for clock in (0, 1)]


def run_sequences(cell, corner, build, folder, stretch_limit=3):
    """{(slew index, sequence name): (Sequence, wave)} from one deck per slew. A slew at which Q does not settle
    as expected runs again with longer windows."""
    found = {}
    pending = [(slew_index, 1) for slew_index in range(len(SLEWS_NS))]
    runs = 0
    swing = corner.supply("VDD")
    while pending:
        jobs, decks = [], []
        for slew_index, stretch in pending:
            sequences = build(slew_index, stretch)
            deck, outputs = sequence_deck(cell, corner, f"{build.__name__} s{slew_index}", sequences)
            jobs.append(spice.Run(Path(folder) / f"s{slew_index}x{stretch}", deck, outputs))
            decks.append(sequences)
        waves = spice.run_all(jobs)
        runs += len(jobs)
        retry = []
        for (slew_index, stretch), sequences, files in zip(pending, decks, waves):
            if all(settled_as_expected(wave, run.windows, swing) for run, wave in zip(sequences, files)):
                found.update({(slew_index, run.name): (run, wave) for run, wave in zip(sequences, files)})
                continue
            if stretch >= 4 ** stretch_limit:
                raise SpiceError(f"{cell.name} at {corner.name}: Q not as expected at slew {SLEWS_NS[slew_index]} ns "
                                 f"even with windows {stretch} times longer")
            retry.append((slew_index, stretch * 4))
        pending = retry
    return found, runs


def edges(run, pin, label):
    """(rising, begin, end) of each window so labelled that an edge of the pin opens."""
    drive = run.drives[pin]
    for step, begin, end in run.windows:
        if step.pin == pin and step.label == label:
            count = sum(1 for at, _ in drive.edges if at < end)
            yield bool(drive.level ^ count % 2), begin, end


# Arcs, pin energy and capacitance

def slowest_state(delays):
    """The side state with the largest delay, from {state: delay}; on a tie the first listed wins."""
    states = list(delays)
    if not states:
        raise SpiceError("no side state to choose from")
    return states[slowest([delays[state] for state in states])]


def statics(wave, begin, end):
    """Current of each source into the flop just before the window's edge and at its end: the flop's state
    holds its stored value, so the settled ends of the window stand for its DC leakage."""
    found = []
    for at in (begin, end):
        found.append({name[3:-1].upper(): -float(numpy.interp(at - QUIET_S, wave["time"], values))
                      for name, values in wave.items() if name.startswith("i(v")})
    return found


def event(cell, corner, pin, state, run, wave, label):
    """Measures of both outputs at the input edge that opens the labelled window. The energy is the event's, taken
    from the output that rises, which is the one whose load measure_edge takes out."""
    (rising, begin, end), = edges(run, pin, label)
    q_rising = label == "Q rise"
    old, new = statics(wave, begin, end)
    found = {}
    for output in OUTPUTS:
        edge = Edge(pin, output, rising, q_rising == (output == "Q"), state)
        found[output] = measure_edge(cell, corner, edge, wave, run.load_pf, begin, end, old, new)
    if not all(item.settled for item in found.values()):
        raise SpiceError(f"{cell.name}: outputs not settled in window {label!r} of {run.name}")
    energy = found["Q" if q_rising else "Q_N"].energy
    return {output: (item, energy) for output, item in found.items()}


def empty_arc(output, related, kind, sense, supplies):
    return {"pin": output, "related": related, "type": kind, "when": None, "sense": sense,
            "energy_pj": {supply: {} for supply in supplies}}


def fill(arc, keys, events, output, supplies):
    """Tables of one output direction from {(slew, load): {state: {output: (Measure, energy)}}}, each entry from
    its slowest side state."""
    delay_key, slew_key, energy_key = keys
    arc[delay_key], arc[slew_key] = [], []
    for supply in supplies:
        arc["energy_pj"][supply][energy_key] = []
    for slew_index in range(len(SLEWS_NS)):
        delay_row, slew_row = [], []
        energy_rows = {supply: [] for supply in supplies}
        for load_index in range(len(LOADS_PF)):
            states = events[(slew_index, load_index)]
            worst = states[slowest_state({state: found[output][0].delay for state, found in states.items()})]
            measure, energy = worst[output]
            delay_row.append(measure.delay * 1e9)
            slew_row.append(measure.slew * 1e9)
            for supply in supplies:
                energy_rows[supply].append(energy.get(supply, 0.0) * 1e12)
        arc[delay_key].append(delay_row)
        arc[slew_key].append(slew_row)
        for supply in supplies:
            arc["energy_pj"][supply][energy_key].append(energy_rows[supply])


RISE = ("cell_rise", "rise_transition", "rise")
FALL = ("cell_fall", "fall_transition", "fall")


def clock_arcs(cell, corner, found, supplies):
    rises, falls = {}, {}
    for slew_index in range(len(SLEWS_NS)):
        for load_index in range(len(LOADS_PF)):
            rises[(slew_index, load_index)], falls[(slew_index, load_index)] = {}, {}
            for save in (0, 1):
                run, wave = found[(slew_index, f"clock.{load_index}.{save}")]
                state = {"SAVE": save}
                rises[(slew_index, load_index)][save] = event(cell, corner, "CLK", state, run, wave, "Q rise")
                falls[(slew_index, load_index)][save] = event(cell, corner, "CLK", state, run, wave, "Q fall")
    arcs = []
    for output in OUTPUTS:
        arc = empty_arc(output, "CLK", "rising_edge", "non_unate", supplies)
        fill(arc, RISE, rises if output == "Q" else falls, output, supplies)
        fill(arc, FALL, falls if output == "Q" else rises, output, supplies)
        arcs.append(arc)
    return arcs


def reset_arcs(cell, corner, found, supplies):
    clears = {}
    for slew_index in range(len(SLEWS_NS)):
        for load_index in range(len(LOADS_PF)):
            clears[(slew_index, load_index)] = {}
            for save in (0, 1):
                for clock in (0, 1):
                    run, wave = found[(slew_index, f"reset.{load_index}.{save}.{clock}")]
                    clears[(slew_index, load_index)][(save, clock)] = event(
                        cell, corner, "RESET_B", {"SAVE": save, "CLK": clock}, run, wave, "Q fall")
    clear = empty_arc("Q", "RESET_B", "clear", "positive_unate", supplies)
    fill(clear, FALL, clears, "Q", supplies)
    preset = empty_arc("Q_N", "RESET_B", "preset", "negative_unate", supplies)
    fill(preset, RISE, clears, "Q_N", supplies)
    return [clear, preset]


def pin_energy(cell, corner, found, pin, supplies):
    """Mean energy per supply of the pin's quiet edges at each slew, over loads and side states (pJ)."""
    table = {supply: {"rise": [], "fall": []} for supply in supplies}
    for slew_index in range(len(SLEWS_NS)):
        measured = {True: [], False: []}
        for (index, _), (run, wave) in found.items():
            if index == slew_index and pin in run.drives:
                for rising, begin, end in edges(run, pin, QUIET):
                    measured[rising].append(quiet_edge(cell, corner, pin, rising, wave, begin, end)[0])
        for rising, key in ((True, "rise"), (False, "fall")):
            if not measured[rising]:
                raise SpiceError(f"no quiet {key} of {pin} at slew {SLEWS_NS[slew_index]} ns")
            for supply in supplies:
                joules = [energy.get(supply, 0.0) for energy in measured[rising]]
                table[supply][key].append(sum(joules) / len(joules) * 1e12)
    return table


def capacitance(cell, corner, found, pin):
    """Charge over swing of the pin's edges at the capacitance entry, quiet ones and those that move an output,
    the largest of each direction (pF)."""
    slew_index, load_index = CAPACITANCE_ENTRY
    charges = {True: [], False: []}
    for (index, _), (run, wave) in found.items():
        if index != slew_index or run.load_pf != LOADS_PF[load_index]:
            continue
        for label in (QUIET, "Q rise", "Q fall"):
            for rising, begin, end in edges(run, pin, label):
                charges[rising].append(quiet_edge(cell, corner, pin, rising, wave, begin, end)[1])
    if not charges[True] or not charges[False]:
        raise SpiceError(f"no rising and falling edge of {pin} to take its capacitance from")
    swing = corner.supply(cell.related(pin))
    return {key: max(abs(charge) for charge in charges[rising]) / swing * 1e12
            for rising, key in ((True, "rise"), (False, "fall"))}


# Leakage

def leakage_states():
    """(inputs, stored value) of every leakage state: clock, data and stored value with the reset released, with
    SAVE low and high, and the reset states, which store 0."""
    states = []
    for reset in (1, 0):
        for save in (0, 1):
            for clock in (0, 1):
                for data in (0, 1):
                    for stored in ((0, 1) if reset else (0,)):
                        states.append(({"CLK": clock, "D": data, "RESET_B": reset, "SAVE": save, "RESTORE": 0},
                                       stored))
    return states


def leakage_sequence(index, state, stored):
    """Store the value with SAVE high, so that the balloon holds it too, then set the state's inputs without a
    rising clock edge."""
    quick = QUICK_NS
    drives = {"D": Drive(stored), "CLK": Drive(0), "RESET_B": Drive(0), "SAVE": Drive(1), "RESTORE": Drive(0)}
    drives["RESET_B"].toggle(1e-9, quick)
    drives["CLK"].toggle(3e-9, quick)
    drives["SAVE"].toggle(7e-9, quick)
    if state["CLK"] == 0:
        drives["CLK"].toggle(9e-9, quick)
    held = {"D": stored, "SAVE": 0, "RESET_B": 1}
    for pin, at in (("D", 11e-9), ("SAVE", 11e-9), ("RESET_B", 13e-9)):
        if state[pin] != held[pin]:
            drives[pin].toggle(at, quick)
    return Sequence(f"leak.{index}", drives, [], LOADS_PF[0], LEAKAGE_HOLD_S, 10e-12)


def leakage(cell, corner, folder):
    """Static power from each supply in each state (pW); a high input that feeds the cell counts to its pin's
    supply."""
    states = leakage_states()
    sequences = [leakage_sequence(index, state, stored) for index, (state, stored) in enumerate(states)]
    deck, outputs = sequence_deck(cell, corner, "leakage", sequences, LEAKAGE_OPTIONS)
    waves = spice.run(spice.Run(Path(folder), deck, outputs))
    swing = corner.supply("VDD")
    found = []
    for (state, stored), wave in zip(states, waves):
        if abs(wave["v(q)"][-1] / swing - stored) > RAIL:
            raise SpiceError(f"{cell.name}: leakage state {state} does not hold Q={stored}")
        power = {}
        for supply in cell.supplies:
            volts = corner.supply(supply)
            if volts != 0.0:
                power[supply] = volts * -wave[f"i(v{supply.lower()})"][-1]
        for pin, value in state.items():
            fed = -wave[f"i(v{pin.lower()})"][-1]
            if value and fed > 0:
                supply = cell.related(pin)
                power[supply] = power.get(supply, 0.0) + corner.supply(supply) * fed
        when = " & ".join(pin if value else f"!{pin}" for pin, value in {**state, "Q": stored}.items())
        found.append({"when": when, **{supply: watts * 1e12 for supply, watts in power.items()}})
    return found, 1


# Constraints and pulse widths

@dataclass(frozen=True)
class Point:
    """One limit to find: its kind, the level the constrained pin or Q goes to, the side state, and the slews of
    the related and the constrained pin (ns)."""
    kind: str
    edge: int
    save: int
    clock: int
    related_ns: float
    constrained_ns: float


PULSES = ("clock_high", "clock_low", "reset_low")


def bracket(point):
    """(low, high) of a bisection (s): the low end must fail and the high end pass."""
    # A reset pulse must outlast the clear of both latches, about 0.7 ns at tt and more at ss
    if point.kind in PULSES:
        return 0.0, (0.5 * (ramp_ns(point.related_ns) + ramp_ns(point.constrained_ns)) + 2.0) * 1e-9
    span = (0.5 * (ramp_ns(point.related_ns) + ramp_ns(point.constrained_ns)) + 0.4) * 1e-9
    return -span, span


@dataclass
class Timeline:
    """Times shared by the flops of one deck (s). Quick edges prepare each flop's state a gap apart; the measured
    edge comes at the origin, and data far from it arrives one far offset before or after."""
    span: float
    ramp: float
    gap: float = 2.5e-9

    @property
    def far(self):
        return self.span + 0.5 * self.ramp + 1e-9

    @property
    def prepared(self):
        return 6 * self.gap

    @property
    def origin(self):
        return self.prepared + self.far + 0.5 * self.ramp + self.gap

    @property
    def watch(self):
        return self.origin - self.far - 0.5 * self.ramp

    @property
    def stop(self):
        return self.origin + self.far + 0.5 * self.ramp + 3e-9


def timeline(points):
    span = max(max(abs(end) for end in bracket(point)) for point in points)
    ramp = max(ramp_ns(slew) * 1e-9 for point in points for slew in (point.related_ns, point.constrained_ns, QUICK_NS))
    return Timeline(span, ramp)


@dataclass
class Trial:
    """One flop of a constraint deck: its drives, Q before and after the measured events, and the time its delays
    are taken from."""
    drives: dict
    before: int
    after: int
    origin: float
    watch: float
    stop: float


def trial(point, value, line):
    """The flop's inputs for a point at a value (s): a setup, recovery or pulse width, or the time from the clock to
    a hold or removal edge. Each output edge that is measured follows an opposite one a few gaps earlier."""
    origin, gap, quick = line.origin, line.gap, QUICK_NS
    related, constrained, level = point.related_ns, point.constrained_ns, point.edge
    drives = {"D": Drive(1), "CLK": Drive(0), "RESET_B": Drive(0), "SAVE": Drive(1), "RESTORE": Drive(0)}
    clock, data, reset = drives["CLK"], drives["D"], drives["RESET_B"]

    def prepare(pin, *gaps):
        for count in gaps:
            drives[pin].toggle(line.prepared - count * gap, quick)

    prepare("RESET_B", 5)
    if point.save == 0:
        prepare("SAVE", 5.5)
    if point.kind in ("setup", "hold", "clock_high", "clock_low"):
        captured = level if point.kind != "hold" else 1 - level
        data.level = captured
        prepare("CLK", 4, 3, 1)
        prepare("D", 2)
        if point.kind == "setup":
            prepare("CLK", 0)
            data.toggle(origin - value, constrained)
            clock.toggle(origin, related)
        elif point.kind == "hold":
            prepare("CLK", 0)
            data.toggle(origin - line.far, quick)
            clock.toggle(origin, related)
            data.toggle(origin + value, constrained)
        elif point.kind == "clock_high":
            prepare("CLK", 0)
            data.toggle(origin - line.far, quick)
            clock.toggle(origin, related)
            clock.toggle(origin + value, related)
        else:
            prepare("D", 0)
            clock.toggle(origin - value, related)
            clock.toggle(origin, related)
        return Trial(drives, 1 - captured, captured, origin, line.watch, line.stop)

    if point.kind in ("recovery", "removal"):
        prepare("CLK", 4, 3)
        prepare("RESET_B", 1)
        reset.toggle(origin - value if point.kind == "recovery" else origin + value, constrained)
        clock.toggle(origin, related)
        return Trial(drives, 0, 1 if point.kind == "recovery" else 0, origin, line.watch, line.stop)
    if point.kind == "reset_low":
        prepare("CLK", 1)
        if point.clock == 0:
            prepare("CLK", 0)
        reset.toggle(origin, constrained)
        reset.toggle(origin + value, constrained)
        return Trial(drives, 1, 0, origin, line.watch, line.stop)
    raise SpiceError(f"no constraint kind {point.kind!r}")


def trial_deck(cell, corner, trials, load_pf, title):
    """Many flops in one deck, each with its own sources; the supplies are shared."""
    lines = [f"* {cell.name} {title} at {corner.name}", *spice.model_lines(corner), f".include {cell.netlist}"]
    for supply in cell.supplies:
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {corner.supply(supply):.6g}")
    probes = []
    for index, copy in enumerate(trials):
        nodes = {port: port.lower() if port in cell.supplies else f"{port.lower()}_{index}" for port in cell.ports}
        lines.append(instance(cell, str(index), nodes))
        for pin in cell.inputs:
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 pwl({pwl(copy.drives[pin], corner.supply(cell.related(pin)))})")
        for output in cell.outputs:
            lines.append(f"c{nodes[output]} {nodes[output]} 0 {load_pf * 1e-12:.6e}")
            probes.append(f"v({nodes[output]})")
    ramps = [ramp_ns(slew) * 1e-9 for copy in trials for drive in copy.drives.values() for _, slew in drive.edges]
    step = max(0.5e-12, min(min(ramps), 50e-12) / 10)
    start = min(copy.watch for copy in trials) - 0.5e-9
    stop = max(copy.stop for copy in trials)
    lines += [CONSTRAINT_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"tran {step:.4e} {stop:.6e} {start:.6e} {MAX_STEP_S:.4e}"]
    outputs = []
    for first in range(0, len(probes), 40):
        outputs.append(f"outputs.{first // 40}.txt")
        lines.append(f"wrdata {outputs[-1]} " + " ".join(probes[first:first + 40]))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


@dataclass
class Outcome:
    right: bool
    glitch: float
    delays: dict


def last_crossing(time_s, values, level, rising):
    over = (values - level) * (1 if rising else -1)
    found = numpy.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if not len(found):
        return None
    at = found[-1]
    return float(time_s[at] + (time_s[at + 1] - time_s[at]) * over[at] / (over[at] - over[at + 1]))


def outcome(wave, index, copy, swing):
    """Whether Q and Q_N start and end at their levels, the largest glitch (share of swing), and the delay of each
    output that switches, to its last half-swing crossing."""
    time_s = wave.get("time")
    if time_s is None or len(time_s) < 3 or time_s[0] > copy.watch or time_s[-1] < copy.stop * (1 - 1e-6):
        raise SpiceError(f"waveform of flop {index} does not cover {copy.watch:.4e} to {copy.stop:.4e} s")
    inside = time_s >= copy.watch
    right, glitch, delays = True, 0.0, {}
    for output in OUTPUTS:
        name = f"v({output.lower()}_{index})"
        if name not in wave:
            raise SpiceError(f"no {name} in the waveform")
        volts = wave[name][inside] / swing
        if not numpy.isfinite(volts).all():
            raise SpiceError(f"{name} holds a value that is not a number")
        before, after = (copy.before, copy.after) if output == "Q" else (1 - copy.before, 1 - copy.after)
        away = numpy.abs(volts - after)
        right &= bool(abs(volts[0] - before) < RAIL and away[-1] < RAIL)
        if before == after:
            glitch = max(glitch, float(away.max()))
            continue
        crossed = last_crossing(time_s[inside], volts, 0.5, after == 1)
        if crossed is None:
            right = False
            delays[output] = math.inf
            continue
        delays[output] = crossed - copy.origin
        close = numpy.flatnonzero((time_s[inside] > crossed) & (away < RAIL))
        if len(close):
            tail = away[close[0]:]
            glitch = max(glitch, float((tail - numpy.minimum.accumulate(tail)).max()))
    return Outcome(right, glitch, delays)


def passes(found, reference):
    """The cell works: Q and Q_N end right, with no glitch beyond the reference's and each delay pushed out by
    under 1 %."""
    if not reference.right:
        raise SpiceError("the reference flop, with its data far from the clock, does not work")
    if not found.right or found.glitch >= 0.5 or found.glitch >= reference.glitch + GLITCH_SLACK:
        return False
    return all(found.delays.get(output, math.inf) - delay < PUSH_OUT * abs(delay)
               for output, delay in reference.delays.items())


def bisect(judge, low, high, resolution):
    """Least passing value of each point, to resolution or finer. judge(values) -> [passed] takes a list of
    values of every point in turn, None for a point that is not run; it is called once for both ends and once
    a step, and a point stops once its bracket is within resolution."""
    low, high = list(low), list(high)
    count = len(low)
    if resolution <= 0 or count != len(high) or any(above <= below for below, above in zip(low, high)):
        raise SpiceError("bisection needs one low end under one high end a point and a positive resolution")
    ends = judge(low + high)
    failing = [index for index in range(count) if not ends[count + index]]
    if failing:
        raise SpiceError(f"points {failing[:8]} fail even at the high end of their bisection")
    passing = [index for index in range(count) if ends[index]]
    if passing:
        raise SpiceError(f"points {passing[:8]} pass even at the low end of their bisection")
    while True:
        middle = [(below + above) / 2 if above - below > resolution else None for below, above in zip(low, high)]
        if all(value is None for value in middle):
            return high
        for index, passed in enumerate(judge(middle)):
            if middle[index] is None:
                continue
            if passed is None:
                raise SpiceError(f"point {index} was not judged")
            if passed:
                high[index] = middle[index]
            else:
                low[index] = middle[index]


class Judge:
    """Runs the flops of given values, point after point, in a few decks at once and tells which work. The first
    call also runs every point's reference."""

    def __init__(self, cell, corner, points, folder, size=COPIES_PER_DECK):
        self.cell, self.corner, self.points, self.folder = cell, corner, points, Path(folder)
        order = sorted(range(len(points)), key=lambda index: (points[index].related_ns, points[index].constrained_ns))
        self.groups = [order[first:first + size] for first in range(0, len(order), size)]
        self.lines = [timeline([points[index] for index in group]) for group in self.groups]
        self.references = {}
        self.calls = 0
        self.runs = 0

    def __call__(self, values):
        count = len(self.points)
        if len(values) % count:
            raise SpiceError("values must cover every point the same number of times")
        jobs, layouts = [], []
        for number, (group, line) in enumerate(zip(self.groups, self.lines)):
            # references sit at the far offset, where the data, reset or pulse cannot disturb the flop
            layout = [(index, None) for index in group if index not in self.references]
            layout += [(at % count, at) for at in range(len(values))
                       if at % count in group and values[at] is not None]
            if not layout:
                continue
            trials = [trial(self.points[index], line.far if at is None else values[at], line)
                      for index, at in layout]
            deck, outputs = trial_deck(self.cell, self.corner, trials, LOADS_PF[0], f"constraints, call {self.calls}")
            jobs.append(spice.Run(self.folder / f"call{self.calls}" / f"deck{number}", deck, outputs))
            layouts.append((layout, trials))
        waves = spice.run_all(jobs)
        self.calls += 1
        self.runs += len(jobs)
        swing = self.corner.supply("VDD")
        passed = [None] * len(values)
        for (layout, trials), files in zip(layouts, waves):
            merged = {name: column for file in files for name, column in file.items()}
            found = [outcome(merged, position, copy, swing) for position, copy in enumerate(trials)]
            for (index, at), result in zip(layout, found):
                if at is None:
                    self.references[index] = result
            for (index, at), result in zip(layout, found):
                if at is not None:
                    passed[at] = passes(result, self.references[index])
        return passed


def short_of(value, kind):
    """30 % short of a limit, towards the failing side: a pulse 70 % as wide, and a setup, hold, recovery or
    removal made smaller by 30 % of its size, so that a negative limit moves further below zero."""
    return 0.7 * value if kind in PULSES else value - SHORT * abs(value)


def constraint_points(saves=CONSTRAINT_SAVES):
    points = []
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            for related in CONSTRAINT_ENTRIES:
                for constrained in CONSTRAINT_ENTRIES:
                    for save in saves:
                        points.append(Point(kind, edge, save, 0, SLEWS_NS[related], SLEWS_NS[constrained]))
    for kind in ("recovery", "removal"):
        for related in CONSTRAINT_ENTRIES:
            for constrained in CONSTRAINT_ENTRIES:
                for save in saves:
                    points.append(Point(kind, 1, save, 0, SLEWS_NS[related], SLEWS_NS[constrained]))
    middle = SLEWS_NS[PULSE_ENTRY]
    for kind in ("clock_high", "clock_low"):
        for edge in (1, 0):
            for save in saves:
                points.append(Point(kind, edge, save, 0, middle, middle))
    for save in saves:
        for clock in (0, 1):
            points.append(Point("reset_low", 0, save, clock, middle, middle))
    return points


def entry(point):
    """The table entry or pulse width that a point serves; the side states and the level that Q takes under a
    pulse are left out."""
    edge = point.edge if point.kind in ("setup", "hold") else 1
    return point.kind, edge, point.related_ns, point.constrained_ns


def constraints(cell, corner, folder):
    """Setup, hold, recovery and removal tables and the least pulse widths, each the largest over its side states,
    and the entries that are not disturbed 30 % short of their value."""
    points = constraint_points()
    judge = Judge(cell, corner, points, folder)
    ends = [bracket(point) for point in points]
    found = bisect(judge, [low for low, _ in ends], [high for _, high in ends], RESOLUTION_S)

    # worst side state of every entry
    entries = {}
    for point, value in zip(points, found):
        entries[entry(point)] = max(entries.get(entry(point), -math.inf), value)

    # 30 % short, an entry is disturbed when any of its side states is
    disturbed = {}
    shorts = judge([short_of(entries[entry(point)], point.kind) for point in points])
    for point, passed in zip(points, shorts):
        disturbed[entry(point)] = disturbed.get(entry(point), False) or not passed
    notes = []
    for key, value in entries.items():
        kind, edge, related, constrained = key
        if not disturbed[key]:
            notes.append(f"{kind} {'rise' if edge else 'fall'} at slews {related} and {constrained} ns is not "
                         f"disturbed at {short_of(value, kind) * 1e9:.4f} ns, 30 % short of {value * 1e9:.4f} ns")

    slews = [SLEWS_NS[index] for index in CONSTRAINT_ENTRIES]
    tables = []
    for kind, pin, directions in (("setup", "D", ("rise", "fall")), ("hold", "D", ("rise", "fall")),
                                  ("recovery", "RESET_B", ("rise",)), ("removal", "RESET_B", ("rise",))):
        table = {"pin": pin, "related": "CLK", "type": f"{kind}_rising", "when": None,
                 "index_related_ns": slews, "index_constrained_ns": slews}
        for direction in directions:
            edge = int(direction == "rise")
            table[direction] = [[entries[(kind, edge, row, column)] * 1e9 for column in slews] for row in slews]
        tables.append(table)
    middle = SLEWS_NS[PULSE_ENTRY]
    widths = {"CLK": {"high": entries[("clock_high", 1, middle, middle)] * 1e9,
                      "low": entries[("clock_low", 1, middle, middle)] * 1e9},
              "RESET_B": {"low": entries[("reset_low", 1, middle, middle)] * 1e9}}
    return tables, widths, notes, judge.runs


# The whole flop

def characterise(cell, corner, folder):
    started = time.monotonic()
    folder = Path(folder)
    supplies = [supply for supply in cell.supplies if corner.supply(supply) != 0.0]
    result = {"cell": cell.name,
              "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                         **corner.params},
              "supplies": {supply: corner.supply(supply) for supply in cell.supplies},
              "index": {"slew_ns": list(SLEWS_NS), "load_pf": list(LOADS_PF)},
              "capacitance_pf": {}, "arcs": [], "pin_energy_pj": {}, "leakage_pw": [],
              "constraints": [], "min_pulse_width_ns": {}}
    clock_runs, runs = run_sequences(cell, corner, clock_sequences, folder / "clock")
    reset_runs, count = run_sequences(cell, corner, reset_sequences, folder / "reset")
    runs += count
    result["arcs"] = clock_arcs(cell, corner, clock_runs, supplies) + reset_arcs(cell, corner, reset_runs, supplies)

    for pin in ("CLK", "D", "SAVE"):
        result["pin_energy_pj"][pin] = pin_energy(cell, corner, clock_runs, pin, supplies)
    for pin in cell.inputs:
        result["capacitance_pf"][pin] = capacitance(cell, corner, reset_runs if pin == "RESET_B" else clock_runs, pin)

    result["leakage_pw"], count = leakage(cell, corner, folder / "leakage")
    runs += count
    result["constraints"], result["min_pulse_width_ns"], notes, count = constraints(cell, corner,
                                                                                    folder / "constraints")
    runs += count
    result["notes"] = notes
    result["runs"] = runs
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.flopchar",
                                     description="Characterise the retention flop on its extracted netlist.")
    parser.add_argument("--corner", action="append", required=True, help="corner name (repeatable)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--runs", default="build/char/runs", help="run folders")
    parser.add_argument("--out", default="build/char", help="results, CORNER/CELL.json")
    options = parser.parse_args(arguments)
    known = spice.corners()
    for name in options.corner:
        if name not in known:
            parser.error(f"no corner {name} in {spice.LIMITS}")
    netlist = (Path(options.netlists) / f"{CELL}.spice").resolve()
    if not netlist.is_file():
        raise SpiceError(f"missing extracted netlist {netlist}")
    cell = library_cell(CELL, netlist)
    for corner_name in options.corner:
        corner = known[corner_name]
        result = characterise(cell, corner, Path(options.runs) / corner.name / CELL)
        out = Path(options.out) / corner.name / f"{CELL}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1) + "\n")
        for note in result["notes"]:
            print(f"{CELL} at {corner.name}: {note}", file=sys.stderr)
        print(f"{CELL} at {corner.name}: {result['runs']} runs, {result['seconds']} s, {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
