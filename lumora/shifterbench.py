"""The shifter_rcc bench: LUSHRCC_X1 between a kit inverter on VDDL and a kit inverter load on VDD."""

import math
import sys
from dataclasses import dataclass, field

import numpy

from lumora import bench, energyreport, liberty, spice
from lumora.spice import SpiceError

NAME = "shifter_rcc"
CELL = "LUSHRCC_X1"
INVERTER = "sg13g2_inv_1"
CELLS = [CELL, INVERTER]

FREQUENCY_HZ = 1e6
PERIODS = 4
LEAD_S = 10e-9
PULSE_EDGE_S = 0.1e-9
MAX_STEP_S = 2e-9

MEASURED_VDDL = 0.4
STEP_V = 0.005

# working criterion: output levels and the half periods left out while the bench settles
LOW, HIGH = 0.1, 0.9
SKIPPED_EDGES = 4
MIN_SAMPLES = 10

# the last two periods must agree this closely to count as settled
SETTLED = 0.01

# VDD ramp with VDDL missing, and the last part of the window that we read
RAMP_S = 1e-6
HOLD_S = 9e-6
READ_S = 2e-6

OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


# Working criterion

def _samples(time, *waves):
    arrays = [numpy.asarray(wave, dtype=float) for wave in (time, *waves)]
    if any(array.ndim != 1 or len(array) != len(arrays[0]) for array in arrays):
        raise SpiceError("waveforms of unequal length")
    if len(arrays[0]) < MIN_SAMPLES:
        raise SpiceError(f"{len(arrays[0])} samples, fewer than {MIN_SAMPLES}")
    if not all(numpy.isfinite(array).all() for array in arrays):
        raise SpiceError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(arrays[0]) <= 0):
        raise SpiceError("time does not increase")
    return arrays


def input_edges(time, a, vddl):
    """A's crossings of VDDL / 2 in order, as (time, rising)."""
    level = 0.5 * vddl
    above = a >= level
    edges = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]) + 1:
        share = (level - a[index - 1]) / (a[index] - a[index - 1])
        edges.append((float(time[index - 1] + share * (time[index] - time[index - 1])), bool(above[index])))
    return edges


def works(time, a, y, vddl, vdd, skipped=SKIPPED_EDGES):
    """Whether Y follows A: in every half period between two edges of A from edge number `skipped` (counted
    from 0) on, Y crosses 10 % and then 90 % of VDD the way A went, after A's edge and before its next one."""
    time, a, y = _samples(time, a, y)
    edges = input_edges(time, a, vddl)
    if len(edges) < skipped + 2:
        raise SpiceError(f"A has {len(edges)} edges, so no whole half period after edge {skipped} to judge")
    bounds = edges[skipped:]
    for (start, rising), (stop, _) in zip(bounds, bounds[1:]):
        first, last = (LOW, HIGH) if rising else (HIGH, LOW)
        early = spice.crossing(time, y, first * vdd, rising, after=start)
        if early is None or early < start or early >= stop:
            return False
        late = spice.crossing(time, y, last * vdd, rising, after=early)
        if late is None or late >= stop:
            return False
    return True


def output_moves(time, y, vdd, after):
    """Whether Y crosses both 10 % and 90 % of VDD, either way, after the given time."""
    time, y = _samples(time, y)
    return any(spice.crossing(time, y, LOW * vdd, rising, after) is not None
               and spice.crossing(time, y, HIGH * vdd, rising, after) is not None for rising in (True, False))


# Least working VDDL

def bisect(works_at, top, bottom=0.0, step=STEP_V):
    """Lowest VDDL that works, within step, from a bracket whose top must work and whose bottom must not.
    Returns the value and every VDDL tried, in order."""
    tried = []

    def judge(vddl):
        tried.append(vddl)
        return works_at(vddl)

    if not top > bottom:
        raise SpiceError(f"empty bracket {bottom:g} to {top:g} V")
    if not judge(top):
        raise SpiceError(f"the shifter does not work at the top of the bracket, VDDL = VDD = {top:g} V")
    if judge(bottom):
        raise SpiceError(f"the shifter seems to work at the bottom of the bracket, VDDL = {bottom:g} V")
    low, high = bottom, top
    for _ in range(math.ceil(math.log2((top - bottom) / step))):
        middle = 0.5 * (low + high)
        if judge(middle):
            high = middle
        else:
            low = middle
    if high - low > step * (1 + 1e-9):
        raise SpiceError(f"bisection ended with an interval of {(high - low) * 1e3:.2f} mV")
    return high, tried


# Decks

def period_s():
    return 1.0 / FREQUENCY_HZ


def stop_s(periods=PERIODS):
    """The last pulse edge comes at the end of the periods, and A follows it within the added half period."""
    return LEAD_S + (periods + 0.5) * period_s()


def _pulse(vddl):
    half = 0.5 * period_s()
    return (f"pulse(0 {vddl:.6g} {LEAD_S:.6e} {PULSE_EDGE_S:.6e} {PULSE_EDGE_S:.6e} "
            f"{half - PULSE_EDGE_S:.6e} {period_s():.6e})")


def _transient(name, probes):
    return [*bench.CONTROL, "option numdgt=9",
            f"tran {PULSE_EDGE_S / 5:.4e} {stop_s():.6e} 0 {MAX_STEP_S:.4e}",
            f"wrdata {name} " + " ".join(probes), "quit", ".endc"]


def shifter_lines(setting, vddl, input_source):
    """The shifter between its driver and its load. The driver has a supply of its own (vdrive), and a 0 V
    source (vsense) carries A's current."""
    return [input_source,
            bench.instance(setting, "driver", INVERTER, {"A": "in", "Y": "drive", "VDD": "rail_drive", "VSS": "0"}),
            "vsense drive a 0",
            bench.instance(setting, "dut", CELL, {"A": "a", "Y": "y", "VDD": "vdd", "VDDL": "vddl", "VSS": "0"}),
            bench.instance(setting, "load", INVERTER, {"A": "y", "Y": "out", "VDD": "rail_load", "VSS": "0"}),
            "vvdd vdd 0 {vdd}", f"vvddl vddl 0 {vddl:.6g}", f"vdrive rail_drive 0 {vddl:.6g}",
            "vload rail_load 0 {vdd}"]


DYNAMIC_PROBES = ["v(in)", "v(a)", "v(y)", "i(vvdd)", "i(vvddl)", "i(vdrive)", "i(vsense)"]


def dynamic_deck(setting, vddl, probes=DYNAMIC_PROBES):
    lines = [*shifter_lines(setting, vddl, f"vin in 0 {_pulse(vddl)}"), OPTIONS, *_transient("wave.txt", probes)]
    return bench.deck(setting, f"* {CELL} at {setting.corner}, {setting.temp:g} C, VDDL {vddl:g} V, 1 MHz",
                      lines)


REFERENCE_PROBES = ["v(a_rise)", "v(a_fall)", "i(vrise)", "i(vfall)"]


def reference_deck(setting, vddl, capacitance):
    """The driver alone into a plain capacitor of A's rise and of A's fall capacitance (F)."""
    lines = [f"vin in 0 {_pulse(vddl)}"]
    for edge in ("rise", "fall"):
        lines += [bench.instance(setting, f"driver_{edge}", INVERTER,
                            {"A": "in", "Y": f"a_{edge}", "VDD": f"rail_{edge}", "VSS": "0"}),
                  f"c{edge} a_{edge} 0 {capacitance[edge]:.6e}", f"v{edge} rail_{edge} 0 {vddl:.6g}"]
    lines += [OPTIONS, *_transient("reference.txt", REFERENCE_PROBES)]
    return bench.deck(setting, f"* {INVERTER} into plain capacitors at {setting.corner}, VDDL {vddl:g} V", lines)


# Waveforms of one run

def run_wave(setting, name, text, output, probes):
    wave = bench.run(setting, name, text, [output])[0]
    missing = [key for key in ("time", *probes) if key not in wave]
    if missing:
        raise SpiceError(f"{name}: {output} lacks {', '.join(missing)}")
    return wave


def works_at(setting, vddl, name=None):
    name = name or f"vddl_{vddl * 1e3:.2f}mV"
    probes = ["v(a)", "v(y)"]
    wave = run_wave(setting, name, dynamic_deck(setting, vddl, probes), "wave.txt", probes)
    if vddl == 0.0:
        # with no VDDL, A has no edge to judge by; the output must then simply stay put
        return output_moves(wave["time"], wave["v(y)"], setting.vdd, LEAD_S + SKIPPED_EDGES * 0.5 * period_s())
    return converts(wave, vddl, setting.vdd)


def converts(wave, vddl, vdd):
    time, a, y = wave["time"], wave["v(a)"], wave["v(y)"]
    return driven(time, a, vddl) and works(time, a, y, vddl, vdd)


def driven(time, a, vddl, periods=PERIODS):
    """Whether the driver moves A across VDDL / 2 once for every edge of the pulse, the closing one included.
    At a low VDDL the shifter's input current from VDD (through Mn2) holds A above VDDL / 2 against the kit
    inverter, and the pair does not work."""
    return len(input_edges(*_samples(time, a), vddl)) == 2 * periods + 1


def minimum_vddl(setting):
    return bisect(lambda vddl: works_at(setting, vddl), setting.vdd)


# Delay and total power

@dataclass
class Dynamic:
    works: bool
    delay_rise_s: float = math.nan
    delay_fall_s: float = math.nan
    power_w: float = math.nan
    power_by_source_w: dict = field(default_factory=dict)
    capacitance_f: dict = field(default_factory=dict)
    slew_s: dict = field(default_factory=dict)


def _window(wave, begin, end):
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    if inside.sum() < 3:
        raise SpiceError(f"no samples between {begin:.4e} and {end:.4e} s")
    return {name: values[inside] for name, values in wave.items()}


def _tail_mean(wave, name, begin, end):
    """Mean of a current over the last tenth of a half period, where the edge has settled."""
    part = _window(wave, end - 0.1 * (end - begin), end)
    return float(numpy.mean(part[name]))


def half_periods(periods=PERIODS):
    """Starts of every half period, as (start, A rising). The pulse rises first, so A falls first."""
    half = 0.5 * period_s()
    return [(LEAD_S + index * half, index % 2 == 1) for index in range(2 * periods)]


def edge_delays(wave, vddl, vdd, period):
    """Delays of the rising and falling edge in one whole period (0-based), A at VDDL / 2 to Y at VDD / 2."""
    found = {}
    for start, rising in half_periods()[2 * period:2 * period + 2]:
        stop = start + 0.5 * period_s()
        time = wave["time"]
        moved = spice.crossing(time, wave["v(a)"], 0.5 * vddl, rising, after=start)
        followed = spice.crossing(time, wave["v(y)"], 0.5 * vdd, rising, after=moved or start)
        if moved is None or followed is None or followed >= stop:
            raise SpiceError(f"no {'rising' if rising else 'falling'} edge of A and Y in period {period}")
        found["rise" if rising else "fall"] = followed - moved
    return found


def slews(wave, vddl, period):
    """A's 20 to 80 % times in one period."""
    found = {}
    for start, rising in half_periods()[2 * period:2 * period + 2]:
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        early = spice.crossing(wave["time"], wave["v(a)"], first * vddl, rising, after=start)
        late = spice.crossing(wave["time"], wave["v(a)"], last * vddl, rising, after=early or start)
        if early is None or late is None:
            raise SpiceError(f"A has no whole {'rising' if rising else 'falling'} edge in period {period}")
        found["rise" if rising else "fall"] = late - early
    return found


def input_capacitance(wave, vddl, periods):
    """A's charge over its swing for each edge, less the DC current of the state before and after A crossed,
    taken over the measured periods: {"rise": F, "fall": F}."""
    charges = {"rise": [], "fall": []}
    starts = half_periods()
    half = 0.5 * period_s()
    for index in range(2 * periods[0], 2 * periods[-1] + 2):
        start, rising = starts[index]
        stop = start + half
        before = _tail_mean(wave, "i(vsense)", start - half, start)
        after = _tail_mean(wave, "i(vsense)", start, stop)
        crossed = spice.crossing(wave["time"], wave["v(a)"], 0.5 * vddl, rising, after=start)
        if crossed is None:
            raise SpiceError("A did not cross VDDL / 2 in a measured half period")
        total = spice.integral(wave["time"], wave["i(vsense)"], start, stop)
        charges["rise" if rising else "fall"].append(total - before * (crossed - start) - after * (stop - crossed))
    return {edge: abs(float(numpy.mean(values))) / vddl for edge, values in charges.items()}


def supply_energy(wave, sources, begin, end):
    """Energy that each source (name: volts) gives between begin and end (J)."""
    return {name: volts * -spice.integral(wave["time"], wave[f"i({name})"], begin, end)
            for name, volts in sources.items()}


def dynamic(setting, vddl, name="dynamic"):
    """Delay and total power at VDDL and 1 MHz over the last two periods, which must agree within SETTLED."""
    wave = run_wave(setting, name, dynamic_deck(setting, vddl), "wave.txt", DYNAMIC_PROBES)
    if not converts(wave, vddl, setting.vdd):
        return Dynamic(False)
    measured = (PERIODS - 2, PERIODS - 1)
    delays = [edge_delays(wave, vddl, setting.vdd, period) for period in measured]
    for edge in ("rise", "fall"):
        if abs(delays[1][edge] - delays[0][edge]) > SETTLED * delays[1][edge]:
            raise SpiceError(f"{edge} delay not settled: {delays[0][edge] * 1e9:.4g} ns, then "
                             f"{delays[1][edge] * 1e9:.4g} ns")

    # A's capacitance, then the driver into plain capacitors of it
    capacitance = input_capacitance(wave, vddl, measured)
    reference = run_wave(setting, f"{name}_reference", reference_deck(setting, vddl, capacitance),
                         "reference.txt", REFERENCE_PROBES)
    for start, rising in half_periods():
        edge = "rise" if rising else "fall"
        level = numpy.interp(start + 0.5 * period_s() - 1e-9, reference["time"], reference[f"v(a_{edge})"])
        if abs(level - (vddl if rising else 0.0)) > 0.01 * vddl:
            raise SpiceError(f"the reference driver's {edge} output ended a half period at {level:.4g} V")

    sources = {"vvdd": setting.vdd, "vvddl": vddl, "vdrive": vddl}
    energies = []
    for period in measured:
        begin = LEAD_S + period * period_s()
        energy = supply_energy(wave, sources, begin, begin + period_s())
        for start, rising in half_periods()[2 * period:2 * period + 2]:
            edge = "rise" if rising else "fall"
            energy[f"v{edge}"] = -supply_energy(reference, {f"v{edge}": vddl}, start, start + 0.5 * period_s())[
                f"v{edge}"]
        energies.append(energy)
    totals = [sum(energy.values()) for energy in energies]
    if abs(totals[1] - totals[0]) > SETTLED * abs(totals[1]):
        raise SpiceError(f"energy per period not settled: {totals[0] * 1e15:.4g} fJ, then {totals[1] * 1e15:.4g} fJ")
    by_source = {key: sum(energy[key] for energy in energies) / (len(energies) * period_s()) for key in energies[0]}
    return Dynamic(True, delays[1]["rise"], delays[1]["fall"], sum(by_source.values()), by_source, capacitance,
                   slews(wave, vddl, measured[1]))


# Static power

def static_deck(setting, vddl):
    lines = [*shifter_lines(setting, vddl, "vin in 0 0"),
             bench.instance(setting, "driver_reference", INVERTER,
                       {"A": "in", "Y": "a_reference", "VDD": "rail_reference", "VSS": "0"}),
             "creference a_reference 0 1f", f"vreference rail_reference 0 {vddl:.6g}",
             ".option klu reltol=1e-6 abstol=1e-15", *bench.CONTROL]
    probes = "v(a) v(y) i(vvdd) i(vvddl) i(vdrive) i(vreference)"
    for index, level in enumerate((0.0, vddl)):
        # the first sample of a transient is the operating point
        lines += [f"alter vin = {level:.6g}", "tran 1n 2n", f"wrdata static.{index}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc"]
    return bench.deck(setting, f"* {CELL} static at {setting.corner}, {setting.temp:g} C, VDDL {vddl:g} V", lines)


def static_power(setting, vddl, name="static"):
    """Mean over A high and A low of the power from VDD, VDDL and the driver less the driver into a capacitor;
    returns the mean and the power of each state (W), A high first."""
    waves = bench.run(setting, name, static_deck(setting, vddl), ["static.0.txt", "static.1.txt"])
    powers = []
    for wave, a_high in zip(waves, (True, False)):
        a, y = float(wave["v(a)"][0]), float(wave["v(y)"][0])
        high = 1.0 if a_high else 0.0
        if abs(a - high * vddl) > 0.1 * vddl or abs(y - high * setting.vdd) > 0.1 * setting.vdd:
            raise SpiceError(f"static state with A {'high' if a_high else 'low'}: A at {a:.3g} V, Y at {y:.3g} V")
        current = {key: -float(wave[f"i({key})"][0]) for key in ("vvdd", "vvddl", "vdrive", "vreference")}
        powers.append(setting.vdd * current["vvdd"] + vddl * (current["vvddl"] + current["vdrive"]
                                                               - current["vreference"]))
    return sum(powers) / len(powers), powers


# Output with VDDL missing

def missing_vddl_deck(setting):
    lines = ["vin in 0 0",
             bench.instance(setting, "driver", INVERTER, {"A": "in", "Y": "a", "VDD": "rail_drive", "VSS": "0"}),
             bench.instance(setting, "dut", CELL, {"A": "a", "Y": "y", "VDD": "vdd", "VDDL": "vddl", "VSS": "0"}),
             bench.instance(setting, "load", INVERTER, {"A": "y", "Y": "out", "VDD": "vdd", "VSS": "0"}),
             f"vvdd vdd 0 pwl(0 0 {RAMP_S:.6e} {{vdd}})", "vvddl vddl 0 0", "vdrive rail_drive 0 0", OPTIONS,
             *bench.CONTROL, f"tran 1n {RAMP_S + HOLD_S:.6e} 0 {MAX_STEP_S * 10:.4e}",
             "wrdata missing.txt v(vdd) v(y)", "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} with VDDL at 0 V at {setting.corner}, {setting.temp:g} C", lines)


def highest_fraction(wave, vdd, stop=RAMP_S + HOLD_S, read=READ_S):
    """Highest Y over VDD from stop - read to stop; VDD must have reached its final value by then."""
    time, supply, y = _samples(wave["time"], wave["v(vdd)"], wave["v(y)"])
    if time[-1] < stop * (1 - 1e-9):
        raise SpiceError(f"the run ends at {time[-1]:.4e} s, before {stop:.4e} s")
    inside = (time >= stop - read) & (time <= stop)
    if inside.sum() < 3:
        raise SpiceError(f"no samples in the last {read:.2e} s")
    if numpy.any(numpy.abs(supply[inside] - vdd) > 1e-3 * vdd):
        raise SpiceError(f"VDD is not at {vdd:g} V in the last {read:.2e} s")
    return float(numpy.max(y[inside])) / vdd


def output_without_vddl(setting, name="missing_vddl"):
    wave = run_wave(setting, name, missing_vddl_deck(setting), "missing.txt", ["v(vdd)", "v(y)"])
    return highest_fraction(wave, setting.vdd)


# Cross-check from the Liberty

def liberty_power(library_path, kit_library_path, slew_s, vdd, frequency_hz=FREQUENCY_HZ):
    """Total power that our Liberty predicts for the bench (W), term by term: internal energy of the rising and
    falling edge of Y from VDD and VDDL at A's own slew of each edge, the load inverter's C VDD^2, both times the
    frequency, and the mean leakage of the two states of A."""
    library = liberty.read(library_path)
    kit = liberty.read(kit_library_path)
    load_pf = float(liberty.plain(liberty.pin_group(kit, INVERTER, "A").get("capacitance")))
    terms = {}
    for edge, index in (("rise", 0), ("fall", 1)):
        energies = energyreport.energies(library, CELL, "Y", "A", slew_s[edge] * 1e9, load_pf)
        for supply in ("VDD", "VDDL"):
            if supply not in energies:
                raise SpiceError(f"{library_path}: no internal energy of {CELL} from {supply}")
            terms[f"{edge}_{supply}"] = energies[supply][index] * 1e-15 * frequency_hz
    terms["load"] = load_pf * 1e-12 * vdd ** 2 * frequency_hz

    states = {}
    for group in liberty.cell_group(library, CELL).get_groups("leakage_power"):
        when = liberty.plain(group.get("when"))
        value = group.get("value")
        if when is None or value is None:
            raise SpiceError(f"{library_path}: a leakage_power group of {CELL} lacks when or value")
        states[when] = states.get(when, 0.0) + float(value) * 1e-12
    if sorted(states) != ["!A", "A"]:
        raise SpiceError(f"{library_path}: leakage of {CELL} in states {sorted(states)}, not A and !A")
    terms["leakage"] = sum(states.values()) / len(states)
    return terms, load_pf


# The bench

def slower(delays):
    """The slower edge's delay."""
    if not delays:
        raise SpiceError("no edge delay")
    return max(delays.values())


def measure(setting):
    figures = {}
    figures["min_vddl_1mhz_v"], _ = minimum_vddl(setting)
    found = dynamic(setting, MEASURED_VDDL)
    if found.works:
        figures["delay_ns"] = slower({"rise": found.delay_rise_s, "fall": found.delay_fall_s}) * 1e9
        figures["total_power_nw"] = found.power_w * 1e9
    else:
        print(f"{NAME}: at {setting.corner}, {setting.temp:g} C the shifter does not work at VDDL "
              f"{MEASURED_VDDL:g} V and 1 MHz, so it has no delay_ns and no total_power_nw", file=sys.stderr)
    figures["static_power_nw"] = static_power(setting, MEASURED_VDDL)[0] * 1e9
    figures["out_without_vddl_frac"] = output_without_vddl(setting)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(NAME, CELLS, measure))
