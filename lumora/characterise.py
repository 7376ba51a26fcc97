"""Characterisation of combinational cells on their extracted netlists, at one corner."""

import argparse
import itertools
import json
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from lumora import logic, spice
from lumora.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# Table indices: input slew 20 to 80 % (ns) by output load (pF)
SLEWS_NS = (0.02, 0.1, 0.3, 0.8, 2.0)
LOADS_PF = (0.001, 0.005, 0.02, 0.06, 0.15)

LOW, HIGH = 0.2, 0.8
START_NS = 0.05

# A window opens this long before its edge. ngspice's sample at an input breakpoint can fall just before our
# own sum of edge times, and the sample must stay in the window.
QUIET_S = 1e-12

# The capacitance and the default side state are taken at this entry
CAPACITANCE_ENTRY = (1, 1)


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    functions: dict
    power: dict = field(default_factory=dict)
    supplies: list = field(default_factory=list)
    kind: str = ""
    switch: dict = field(default_factory=dict)

    def related(self, pin):
        return self.power.get(pin, "VDD")


def library_cell(name, netlist):
    from lumora.library import catalogue
    entry = catalogue()[name]
    pins = {pin: value.split() for pin, value in entry["pins"].items()}
    return Cell(
        name=name,
        netlist=Path(netlist),
        ports=spice.subcircuit_ports(netlist, name),
        inputs=[pin for pin, (direction, _) in pins.items() if direction == "INPUT"],
        outputs=[pin for pin, (direction, _) in pins.items() if direction == "OUTPUT"],
        functions=dict(entry.get("function", {})),
        power=dict(entry.get("power", {})),
        supplies=[pin for pin, (_, use) in pins.items() if use in ("POWER", "GROUND")],
        kind=entry.get("kind", ""),
        switch=dict(entry.get("switch", {})),
    )


@dataclass
class Edge:
    """One input edge with the other inputs held, and the output edge it causes."""
    pin: str
    output: str
    rising: bool
    output_rising: bool
    state: dict


def sensitising_edges(cell, pin, output):
    """Every side state in which an edge on pin moves output, with both edges of the pin."""
    others = [name for name in cell.inputs if name != pin]
    edges = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = logic.evaluate(cell.functions[output], {**state, pin: 0})
        high = logic.evaluate(cell.functions[output], {**state, pin: 1})
        if low == high:
            continue
        for rising in (False, True):
            edges.append(Edge(pin, output, rising, (high > low) == rising, state))
    return edges


def ramp_ns(slew_ns):
    return slew_ns / (HIGH - LOW)


def period_ns(slew_ns, load_pf, stretch):
    """Time from the input edge to the end of the run; stretched when the output has not settled."""
    return (ramp_ns(slew_ns) + 8.0 + 200.0 * load_pf) * stretch


def edge_times(slew_ns, load_pf, stretch):
    """Start of the input edge and end of the run (s)."""
    start = START_NS * 1e-9
    return start, start + period_ns(slew_ns, load_pf, stretch) * 1e-9


def train_times(slew_ns, load_pf):
    """A preparing edge and two measured ones, a period apart: their starts and the end of the run (s)."""
    period = period_ns(slew_ns, load_pf, 1) * 1e-9
    first = START_NS * 1e-9
    return [first, first + period, first + 2 * period], first + 3 * period


def _pwl(levels, starts, ramp):
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + ramp, after)]
    points.append((1.0, levels[-1]))
    return " ".join(f"{time:.9e} {volts:.6g}" for time, volts in points)


def edge_deck(cell, corner, edges, slew_ns, loads_pf, stretch, prefix):
    """One deck: for each load and edge, a transient from the operating point of the old state through the edge.
    The shifter has a slow inner node, so an edge taken a few ns after the opposite one is up to 5 % faster; we
    start every edge settled, as a crossing that toggles at the controller's 32 kHz does."""
    lines = [f"* {cell.name} {prefix} at {corner.name}", *spice.model_lines(corner),
             f".include {cell.netlist}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    for supply in cell.supplies:
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {corner.supply(supply):.6g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines += [".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    probes = [f"v({name.lower()})" for name in cell.inputs + cell.outputs]
    probes += [f"i(v{name.lower()})" for name in cell.supplies + cell.inputs]
    outputs = []
    ramp = ramp_ns(slew_ns) * 1e-9
    for load_index, load in enumerate(loads_pf):
        start, stop = edge_times(slew_ns, load, stretch)
        for edge_index, edge in enumerate(edges):
            for pin in cell.inputs:
                swing = corner.supply(cell.related(pin))
                if pin == edge.pin:
                    levels = (0.0, swing) if edge.rising else (swing, 0.0)
                else:
                    levels = (swing * edge.state[pin],) * 2
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(levels, [start], ramp)} ]")
            for output in cell.outputs:
                lines.append(f"alter cload_{output.lower()} = {load * 1e-12:.6e}")
            step = max(0.5e-12, min(ramp, 50e-12) / 10)
            lines.append(f"tran {step:.4e} {stop:.6e} 0 {max(step, min(stop / 2000, 10e-12)):.4e}")
            name = f"{prefix}.{load_index}.{edge_index}.txt"
            lines.append(f"wrdata {name} " + " ".join(probes))
            lines.append("destroy all")
            outputs.append(name)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


@dataclass
class Measure:
    delay: float
    slew: float
    energy: dict
    charge: float
    settled: bool


def _window(wave, begin, end):
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    return {name: values[inside] for name, values in wave.items()}


def measure_edge(cell, corner, edge, wave, load_pf, begin, end, old, new):
    """Delay, output slew, internal energy per supply and input charge of the edge that starts at begin;
    the output must have settled by end. old and new hold the DC current that each source gives the cell in
    the states before and after the edge."""
    wave = _window(wave, begin - QUIET_S, end)
    time_s = wave["time"]
    if len(time_s) < 3:
        raise SpiceError(f"{cell.name}: no samples between {begin} and {end}")
    pin_swing = corner.supply(cell.related(edge.pin))
    out_swing = corner.supply(cell.related(edge.output))
    pin_wave = wave[f"v({edge.pin.lower()})"]
    out_wave = wave[f"v({edge.output.lower()})"]
    t_in = spice.crossing(time_s, pin_wave, 0.5 * pin_swing, edge.rising)
    t_out = spice.crossing(time_s, out_wave, 0.5 * out_swing, edge.output_rising)
    first, last = (LOW, HIGH) if edge.output_rising else (HIGH, LOW)
    t_first = spice.crossing(time_s, out_wave, first * out_swing, edge.output_rising)
    t_last = spice.crossing(time_s, out_wave, last * out_swing, edge.output_rising, after=t_first or 0.0)
    final = out_wave[-1] / out_swing
    settled = (t_out is not None and t_last is not None
               and (final > 0.99 if edge.output_rising else final < 0.01)
               and t_last < begin + 0.7 * (end - begin))
    if not settled:
        return Measure(0.0, 0.0, {}, 0.0, False)
    if t_in is None:
        raise SpiceError(f"{cell.name}: input {edge.pin} never crossed half swing")

    # energy and charge less the DC current: the old state's until the output crossed, the new one's after.
    # A slow inner node of the shifter still drifts when the next edge comes, so the window's own end current
    # is not the leakage.
    energy = {}
    for supply in cell.supplies:
        volts = corner.supply(supply)
        if volts == 0.0:
            continue
        current = -wave[f"i(v{supply.lower()})"]
        total = volts * spice.integral(time_s, current, begin, end)
        static = volts * (old[supply] * (t_out - begin) + new[supply] * (end - t_out))
        energy[supply] = total - static
    if edge.output_rising:
        energy[cell.related(edge.output)] -= load_pf * 1e-12 * out_swing ** 2

    source = -wave[f"i(v{edge.pin.lower()})"]
    pin = edge.pin
    charge = spice.integral(time_s, source, begin, end) - (old[pin] * (t_in - begin) + new[pin] * (end - t_in))
    return Measure(t_out - t_in, t_last - t_first, energy, charge, True)


def state_key(state):
    return tuple(sorted(state.items()))


def characterise_edges(cell, corner, edges, slews, loads, folder, static, stretch_limit=3):
    """Measures of every edge at every grid point: {(slew, load, edge): Measure}. static maps an input
    state to the DC current of each source."""
    results = {}
    pending = [(slew_index, 1) for slew_index in range(len(slews))]
    runs = 0
    while pending:
        jobs = []
        for slew_index, stretch in pending:
            prefix = f"s{slew_index}x{stretch}"
            deck, outputs = edge_deck(cell, corner, edges, slews[slew_index], loads, stretch, prefix)
            jobs.append(spice.Run(Path(folder) / prefix, deck, outputs))
        waves = spice.run_all(jobs)
        runs += len(jobs)
        retry = []
        for (slew_index, stretch), files in zip(pending, waves):
            unsettled = False
            for load_index, load in enumerate(loads):
                begin, end = edge_times(slews[slew_index], load, stretch)
                for edge_index, edge in enumerate(edges):
                    wave = files[load_index * len(edges) + edge_index]
                    old = static[state_key({**edge.state, edge.pin: int(not edge.rising)})]
                    new = static[state_key({**edge.state, edge.pin: int(edge.rising)})]
                    found = measure_edge(cell, corner, edge, wave, load, begin, end, old, new)
                    if not found.settled:
                        unsettled = True
                    results[(slew_index, load_index, edge_index)] = found
            if unsettled:
                if stretch >= 4 ** stretch_limit:
                    raise SpiceError(f"{cell.name} at {corner.name}: output not settled at slew "
                                     f"{slews[slew_index]} ns even with edges {stretch} times further apart")
                retry.append((slew_index, stretch * 4))
        pending = retry
    return results, runs


def slowest(values_by_state):
    """Index of the largest delay; on a tie the first state wins."""
    best = None
    for index, value in enumerate(values_by_state):
        if best is None or value > values_by_state[best]:
            best = index
    if best is None:
        raise SpiceError("no side state to choose from")
    return best


def arc_tables(cell, corner, pin, output, slews, loads, folder, static):
    edges = sensitising_edges(cell, pin, output)
    if not edges:
        return None, {}, 0
    measures, runs = characterise_edges(cell, corner, edges, slews, loads, folder, static)
    arc = {"pin": output, "related": pin, "type": "combinational", "when": None}
    senses = {edge.output_rising == edge.rising for edge in edges}
    arc["sense"] = ("positive_unate" if senses == {True} else "negative_unate" if senses == {False}
                    else "non_unate")
    supplies = [supply for supply in cell.supplies if corner.supply(supply) != 0.0]
    arc["energy_pj"] = {supply: {} for supply in supplies}
    for output_rising, delay_key, slew_key, energy_key in ((True, "cell_rise", "rise_transition", "rise"),
                                                          (False, "cell_fall", "fall_transition", "fall")):
        chosen = [index for index, edge in enumerate(edges) if edge.output_rising == output_rising]
        delay_table, slew_table = [], []
        energy_tables = {supply: [] for supply in supplies}
        for slew_index in range(len(slews)):
            delay_row, slew_row = [], []
            energy_rows = {supply: [] for supply in supplies}
            for load_index in range(len(loads)):
                found = [measures[(slew_index, load_index, index)] for index in chosen]
                worst = found[slowest([item.delay for item in found])]
                delay_row.append(worst.delay * 1e9)
                slew_row.append(worst.slew * 1e9)
                for supply in supplies:
                    energy_rows[supply].append(worst.energy[supply] * 1e12)
            delay_table.append(delay_row)
            slew_table.append(slew_row)
            for supply in supplies:
                energy_tables[supply].append(energy_rows[supply])
        arc[delay_key] = delay_table
        arc[slew_key] = slew_table
        for supply in supplies:
            arc["energy_pj"][supply][energy_key] = energy_tables[supply]

    # input charge over swing at the stated entry, worst side state of each edge
    swing = corner.supply(cell.related(pin))
    capacitance = {}
    slew_index, load_index = CAPACITANCE_ENTRY
    for rising, key in ((True, "rise"), (False, "fall")):
        charges = [abs(measures[(slew_index, load_index, index)].charge) for index, edge in enumerate(edges)
                   if edge.rising == rising]
        capacitance[key] = max(charges) / swing * 1e12
    return arc, capacitance, runs


def driver_energy(cell, corner, pin, capacitance, slews, loads, folder, driver="sg13g2_inv_1"):
    """Energy that the low supply gives a level shifter's input through a kit inverter on that supply, less the
    same inverter into a plain capacitor of the pin's capacitance: {"rise": [by slew], "fall": [by slew]} in pJ,
    by the edge of the pin. The inverter's input ramp has the table's slew; the output carries the second load."""
    netlist = Path(cell.netlist).parent / f"{driver}.spice"
    if not netlist.is_file():
        raise SpiceError(f"missing the driver's extracted netlist {netlist}")
    ports = spice.subcircuit_ports(netlist, driver)
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise SpiceError(f"{driver}: expected ports A Y VDD VSS, found {' '.join(ports)}")
    supply = cell.related(pin)
    swing = corner.supply(supply)
    load = loads[1]

    def inverter(name, out, rail):
        nets = {"A": "drive", "Y": out, "VDD": rail, "VSS": "vss"}
        return f"x{name} " + " ".join(nets[port] for port in ports) + f" {driver}"

    jobs, timings = [], []
    for slew_index, slew in enumerate(slews):
        starts, stop = train_times(slew, load)
        ramp = ramp_ns(slew) * 1e-9
        nets = {port: port.lower() for port in cell.ports}
        nets[pin] = "a_cell"
        lines = [f"* {cell.name} input driver energy, slew {slew} ns, at {corner.name}", *spice.model_lines(corner),
                 f".include {cell.netlist}", f".include {netlist}",
                 "x1 " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}",
                 inverter("cell", "a_cell", "rail_cell"), inverter("rise", "a_rise", "rail_rise"),
                 inverter("fall", "a_fall", "rail_fall"),
                 f"crise a_rise 0 {capacitance['rise'] * 1e-12:.6e}",
                 f"cfall a_fall 0 {capacitance['fall'] * 1e-12:.6e}"]
        for other in cell.outputs:
            lines.append(f"cload_{other.lower()} {other.lower()} 0 {load * 1e-12:.6e}")
        for name in cell.supplies:
            lines.append(f"v{name.lower()} {name.lower()} 0 {corner.supply(name):.6g}")
        for rail in ("rail_cell", "rail_rise", "rail_fall"):
            lines.append(f"v{rail} {rail} 0 {swing:.6g}")
        # the inverter's input falls first, so its output (the pin) rises, then falls, then rises
        lines.append(f"vdrive drive 0 pwl({_pwl((swing, 0.0, swing, 0.0), starts, ramp)})")
        lines += [".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17", ".control",
                  "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {max(0.5e-12, min(ramp, 50e-12) / 10):.4e} {stop:.6e}",
                  "wrdata driver.txt v(a_cell) v(a_rise) v(a_fall) i(vrail_cell) i(vrail_rise) i(vrail_fall)",
                  "destroy all"]
        for level, name in ((swing, "low"), (0.0, "high")):
            lines += [f"alter @vdrive[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]", "tran 1n 2n",
                      f"wrdata {name}.txt i(vrail_cell) i(vrail_rise) i(vrail_fall)", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        jobs.append(spice.Run(Path(folder) / f"s{slew_index}", "\n".join(lines) + "\n",
                              ["driver.txt", "low.txt", "high.txt"]))
        timings.append((starts, stop))
    energies = {"rise": [], "fall": []}
    for (starts, stop), (wave, low, high) in zip(timings, spice.run_all(jobs)):
        for key, begin, end, before, after in (("fall", starts[1], starts[2], high, low),
                                               ("rise", starts[2], stop, low, high)):
            reference = key
            part = _window(wave, begin, end)
            values = {}
            for rail in ("cell", reference):
                current = -part[f"i(vrail_{rail})"]
                node = part["v(a_cell)"] if rail == "cell" else part[f"v(a_{rail})"]
                middle = spice.crossing(part["time"], node, 0.5 * swing, key == "rise")
                if middle is None or abs(node[-1] - (swing if key == "rise" else 0.0)) > 0.01 * swing:
                    raise SpiceError(f"{cell.name}: the driver's output did not settle on its {key} edge")
                total = spice.integral(part["time"], current, begin, end)
                old, new = -before[f"i(vrail_{rail})"][0], -after[f"i(vrail_{rail})"][0]
                static = old * (middle - begin) + new * (end - middle)
                values[rail] = swing * (total - static)
            energies[key].append((values["cell"] - values[reference]) * 1e12)
    return energies, len(jobs)


def switch_tables(cell, corner, folder):
    """A header's switch pin: charge over swing with the switched rail held at the input supply, and the static
    power with the switch on (rail at the input supply) and off (rail at 0 V)."""
    pin, rail, source = cell.switch["pin"], cell.switch["output"], cell.switch["input"]
    swing = corner.supply(cell.related(pin))
    slew = SLEWS_NS[CAPACITANCE_ENTRY[0]]
    starts, stop = train_times(slew, 0.0)
    ramp = ramp_ns(slew) * 1e-9
    lines = [f"* {cell.name} switch pin at {corner.name}", *spice.model_lines(corner), f".include {cell.netlist}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}",
             f"v{pin.lower()} {pin.lower()} 0 pwl({_pwl((0.0, swing, 0.0, swing), starts, ramp)})"]
    for name in cell.supplies:
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.supply(name):.6g}")
    lines += [".option klu method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {max(0.5e-12, ramp / 10):.4e} {stop:.6e}", f"wrdata charge.txt i(v{pin.lower()})",
              "destroy all"]
    probes = " ".join(f"i(v{name.lower()})" for name in cell.supplies)
    for state, volts in ((0, corner.supply(source)), (1, 0.0)):
        lines += [f"alter @v{pin.lower()}[pwl] = [ 0 {state * swing:.6g} 1 {state * swing:.6g} ]",
                  f"alter v{rail.lower()} = {volts:.6g}", "tran 1n 2n", f"wrdata leak.{state}.txt {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    charge, on, off = spice.run(spice.Run(Path(folder), "\n".join(lines) + "\n",
                                          ["charge.txt", "leak.0.txt", "leak.1.txt"]))
    capacitance = {}
    for key, begin, end in (("fall", starts[1], starts[2]), ("rise", starts[2], stop)):
        part = _window(charge, begin, end)
        current = -part[f"i(v{pin.lower()})"]
        middle = begin + ramp / 2
        total = spice.integral(part["time"], current, begin, end)
        static = current[0] * (middle - begin) + current[-1] * (end - middle)
        capacitance[key] = abs(total - static) / swing * 1e12
    found = []
    for state, wave in ((0, on), (1, off)):
        # the switched rail is the cell's output, so its current is no supply's
        power = {}
        for name in cell.supplies:
            if name != rail and corner.supply(name) != 0.0:
                power[name] = corner.supply(name) * -wave[f"i(v{name.lower()})"][0] * 1e12
        found.append({"when": pin if state else f"!{pin}", **power})
    return {pin: capacitance}, found, 1


def leakage(cell, corner, folder):
    """Static power from each supply in every input state (pW), where a source that feeds the cell counts to its
    pin's supply; and the DC current of every source in each state, for the energy of the edges."""
    states = [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]
    lines = [f"* {cell.name} leakage at {corner.name}", *spice.model_lines(corner), f".include {cell.netlist}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    for supply in cell.supplies:
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {corner.supply(supply):.6g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines += [".option klu reltol=1e-6 abstol=1e-15", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    outputs = []
    probes = [f"i(v{name.lower()})" for name in cell.supplies + cell.inputs]
    for index, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter v{pin.lower()} = {value * corner.supply(cell.related(pin)):.6g}")
        # the first sample of a transient is the operating point
        lines.append("tran 1n 2n")
        lines.append(f"wrdata leak.{index}.txt " + " ".join(probes))
        lines.append("destroy all")
        outputs.append(f"leak.{index}.txt")
    lines += ["quit", ".endc", ".end"]
    waves = spice.run(spice.Run(Path(folder), "\n".join(lines) + "\n", outputs))
    found, static = [], {}
    for state, wave in zip(states, waves):
        currents = {name: -float(wave[f"i(v{name.lower()})"][0]) for name in cell.supplies + cell.inputs}
        static[state_key(state)] = currents
        power = {}
        for supply in cell.supplies:
            volts = corner.supply(supply)
            if volts != 0.0:
                power[supply] = power.get(supply, 0.0) + volts * currents[supply]
        for pin, value in state.items():
            if value and currents[pin] > 0:
                supply = cell.related(pin)
                power[supply] = power.get(supply, 0.0) + corner.supply(supply) * currents[pin]
        when = " & ".join(pin if value else f"!{pin}" for pin, value in state.items())
        found.append({"when": when, **{supply: watts * 1e12 for supply, watts in power.items()}})
    return found, static, 1


def characterise(cell, corner, folder, slews=SLEWS_NS, loads=LOADS_PF):
    started = time.monotonic()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    result = {"cell": cell.name,
              "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                         **corner.params},
              "supplies": {supply: corner.supply(supply) for supply in cell.supplies},
              "index": {"slew_ns": list(slews), "load_pf": list(loads)},
              "capacitance_pf": {}, "arcs": [], "pin_energy_pj": {}, "leakage_pw": [],
              "constraints": [], "min_pulse_width_ns": {}}
    runs = 0
    if cell.kind == "switch":
        result["capacitance_pf"], result["leakage_pw"], runs = switch_tables(cell, corner, folder / "switch")
        result["runs"] = runs
        result["seconds"] = round(time.monotonic() - started, 1)
        return result
    result["leakage_pw"], static, runs = leakage(cell, corner, folder / "leakage")
    for output in cell.outputs:
        for pin in cell.inputs:
            if pin not in logic.names(cell.functions[output]):
                continue
            arc, capacitance, count = arc_tables(cell, corner, pin, output, slews, loads,
                                                 folder / f"{pin}-{output}", static)
            runs += count
            if arc is None:
                continue
            result["arcs"].append(arc)
            previous = result["capacitance_pf"].get(pin)
            if previous:
                capacitance = {key: max(previous[key], capacitance[key]) for key in capacitance}
            result["capacitance_pf"][pin] = capacitance
    if cell.kind == "level_shifter":
        for arc in result["arcs"]:
            pin = arc["related"]
            supply = cell.related(pin)
            if supply == "VDD":
                continue
            extra, count = driver_energy(cell, corner, pin, result["capacitance_pf"][pin], slews, loads,
                                         folder / f"{pin}-driver")
            runs += count
            # the pin rising moves the output the way of the arc's sense
            for output_key in ("rise", "fall"):
                pin_key = output_key if arc["sense"] == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_key]
                table = arc["energy_pj"][supply][output_key]
                for slew_index, row in enumerate(table):
                    table[slew_index] = [value + extra[pin_key][slew_index] for value in row]
    missing = [pin for pin in cell.inputs if pin not in result["capacitance_pf"]]
    if missing:
        raise SpiceError(f"{cell.name}: no arc moves an output from {', '.join(missing)}")
    result["runs"] = runs
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.characterise",
                                     description="Characterise cells on their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, help="corner name (repeatable)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--runs", default="build/char/runs", help="run folders")
    parser.add_argument("--out", default="build/char", help="results, CORNER/CELL.json")
    options = parser.parse_args(arguments)
    known = spice.corners()
    for name in options.corner:
        if name not in known:
            parser.error(f"no corner {name} in {spice.LIMITS}")
    for corner_name in options.corner:
        corner = known[corner_name]
        for name in options.cells:
            netlist = (Path(options.netlists) / f"{name}.spice").resolve()
            if not netlist.is_file():
                raise SpiceError(f"missing extracted netlist {netlist}")
            cell = library_cell(name, netlist)
            result = characterise(cell, corner, Path(options.runs) / corner.name / name)
            out = Path(options.out) / corner.name / f"{name}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{name} at {corner.name}: {result['runs']} runs, {result['seconds']} s, {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
