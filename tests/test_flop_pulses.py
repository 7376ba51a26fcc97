"""LURDFF_X1's least pulse widths and energies in the committed Liberty against decks of our own."""

from pathlib import Path

import numpy
import pytest

from lumora import energyreport, flopchar, liberty, spice

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "extracted" / "LURDFF_X1.spice"
LIBERTY = {"tt": ROOT / "views" / "lib" / "lumora_tt_1p20V_25C.lib",
           "ss": ROOT / "views" / "lib" / "lumora_ss_1p08V_125C.lib"}

# Edges at the pulse entry's slew, Q and Q_N on the first load
RAMP_S = flopchar.ramp_ns(flopchar.SLEWS_NS[flopchar.PULSE_ENTRY]) * 1e-9
LOAD_F = flopchar.LOADS_PF[0] * 1e-12
ORIGIN_S = 12e-9
REFERENCE_S = 4e-9

# pin, level, the Liberty attribute, and Q after the pulse
PULSES = {"clock_high": ("CLK", "high", 1), "clock_low": ("CLK", "low", 1), "reset_low": ("RESET_B", "low", 0)}


def pwl(start, halves, volts, ramp=RAMP_S):
    """A waveform from `start` (0 or 1) that turns over at each half-swing time."""
    points, level = [(0.0, start)], start
    for at in halves:
        points += [(at - 0.5 * ramp, level), (at + 0.5 * ramp, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{time:.12e} {share * volts:.6g}" for time, share in points) + ")"


def deck(corner, kind, width):
    """One flop with SAVE high, as the Liberty's widths are taken; the timed edge of each kind is at ORIGIN_S.
    clock_high: D high long before, CLK high from ORIGIN_S for width. clock_low: D rises with CLK high, CLK low
    for width up to ORIGIN_S. reset_low: Q high, RESET_B low from ORIGIN_S for width."""
    vdd = corner.vdd
    if kind == "clock_high":
        drives = {"D": pwl(1, [], vdd), "CLK": pwl(0, [ORIGIN_S, ORIGIN_S + width], vdd),
                  "RESET_B": pwl(0, [2e-9], vdd)}
    elif kind == "clock_low":
        drives = {"D": pwl(0, [6e-9], vdd), "CLK": pwl(0, [4e-9, ORIGIN_S - width, ORIGIN_S], vdd),
                  "RESET_B": pwl(0, [2e-9], vdd)}
    else:
        drives = {"D": pwl(1, [], vdd), "CLK": pwl(0, [4e-9, 6e-9], vdd),
                  "RESET_B": pwl(0, [2e-9, ORIGIN_S, ORIGIN_S + width], vdd)}
    ports = spice.subcircuit_ports(NETLIST, flopchar.CELL)
    nodes = {port: port.lower() for port in ports}
    nodes["VSS"] = "0"
    lines = [f"* LURDFF_X1 {kind} of {width * 1e9:.4f} ns at {corner.name}", *spice.model_lines(corner),
             f".include {NETLIST}", "x1 " + " ".join(nodes[port] for port in ports) + f" {flopchar.CELL}",
             f"vvdd vdd 0 {vdd:g}", f"vtvdd tvdd 0 {vdd:g}", f"vsave save 0 {vdd:g}", "vrestore restore 0 0",
             f"cq q 0 {LOAD_F:g}", f"cq_n q_n 0 {LOAD_F:g}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {text}" for pin, text in drives.items()]
    lines += [".option klu method=gear reltol=1e-4 abstol=1e-13", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", f"tran 1p {ORIGIN_S + width + 5e-9:.6e} 0 10p",
              "wrdata out.txt v(q) v(q_n)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(wave, after, volts):
    """Q and Q_N at their new levels at the end, and the time from ORIGIN_S to each one's last half-swing
    crossing; None where an output ends wrong."""
    found = {}
    for name, level in (("v(q)", after), ("v(q_n)", 1 - after)):
        shares = wave[name] / volts
        if abs(shares[-1] - level) > 0.1:
            return None
        crossings = [index for index in range(1, len(shares))
                     if (shares[index] >= 0.5) != (shares[index - 1] >= 0.5)]
        index = crossings[-1]
        time = wave["time"]
        share = (0.5 - shares[index - 1]) / (shares[index] - shares[index - 1])
        found[name] = time[index - 1] + share * (time[index] - time[index - 1]) - ORIGIN_S
    return found


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("kind", list(PULSES))
def test_pulse_width_works_and_is_disturbed_short_of_it(tmp_path, corner_name, kind):
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}: run make first")
    corner = spice.corners()[corner_name]
    pin, level, after = PULSES[kind]
    library = liberty.read(LIBERTY[corner_name])
    width = float(liberty.pin_group(library, flopchar.CELL, pin).get(f"min_pulse_width_{level}")) * 1e-9

    # two resolutions above the table's value, as signoff takes constraints, and 30 % short of it
    widths = {"reference": REFERENCE_S, "at": width + 2 * flopchar.RESOLUTION_S, "short": 0.7 * width}
    jobs = [spice.Run(tmp_path / name, deck(corner, kind, value), ["out.txt"]) for name, value in widths.items()]
    found = {name: delays(wave, after, corner.vdd)
             for name, (wave,) in zip(widths, spice.run_all(jobs, workers=2))}
    reference = found["reference"]
    assert reference is not None, "the flop does not work with a wide pulse"

    def pushed_out(measured):
        return measured is None or any(measured[name] - delay >= flopchar.PUSH_OUT * delay
                                       for name, delay in reference.items())

    assert not pushed_out(found["at"]), f"{found['at']} against {reference}"
    assert pushed_out(found["short"]), f"{found['short']} against {reference}"


# Energy of a toggling flop against the Liberty's energies

PERIOD_S = 20e-9
SLEW_INDEX = 1
ENERGY_LOAD_F = 5e-15
CLOCK_S = [10e-9 + index * 0.5 * PERIOD_S for index in range(12)]

# Measured half periods, each from just before its clock edge, and what the Liberty says they hold: Q rises, the
# clock falls and D falls, Q falls, the clock falls and D rises
WINDOWS = [(4, "Q rise"), (5, "D fall"), (6, "Q fall"), (7, "D rise")]

# The quiet windows also carry about 0.5 fJ of the slow settling after D's edge
TOLERANCE = 0.05
SLACK_J = 0.6e-15


def ramp_s():
    return flopchar.ramp_ns(flopchar.SLEWS_NS[SLEW_INDEX]) * 1e-9


def toggling_deck(corner):
    """SAVE high, as the Liberty's energies are taken. CLK runs from 10 ns with a 20 ns period; D turns over 5 ns
    after each falling clock edge, so Q rises and falls on alternate rising edges."""
    vdd, ramp = corner.vdd, ramp_s()
    data = [CLOCK_S[1] + 5e-9 + index * PERIOD_S for index in range(5)]

    ports = spice.subcircuit_ports(NETLIST, flopchar.CELL)
    nodes = {port: port.lower() for port in ports}
    nodes["VSS"] = "0"
    lines = [f"* LURDFF_X1 toggling at {corner.name}", *spice.model_lines(corner), f".include {NETLIST}",
             "x1 " + " ".join(nodes[port] for port in ports) + f" {flopchar.CELL}",
             f"vvdd vdd 0 {vdd:g}", f"vtvdd tvdd 0 {vdd:g}", f"vsave save 0 {vdd:g}", "vrestore restore 0 0",
             f"vreset_b reset_b 0 {pwl(0, [2e-9], vdd, ramp)}", f"vclk clk 0 {pwl(0, CLOCK_S, vdd, ramp)}",
             f"vd d 0 {pwl(1, data, vdd, ramp)}",
             f"cq q 0 {ENERGY_LOAD_F:g}", f"cq_n q_n 0 {ENERGY_LOAD_F:g}",
             ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", f"tran 1p {CLOCK_S[-1] + 0.5 * PERIOD_S:.6e} 0 20p",
             "wrdata out.txt v(q) i(vvdd) i(vtvdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def liberty_windows(library, supply):
    """Energy of each measured half period from the Liberty's tables (J): a clock-to-Q event with the C V^2 of
    the output that rises, or a quiet falling clock edge with an edge of D."""
    slew, load = flopchar.SLEWS_NS[SLEW_INDEX], ENERGY_LOAD_F * 1e12
    rise, fall = energyreport.energies(library, flopchar.CELL, "Q", "CLK", slew, load)[supply]
    pins = {}
    for pin in ("CLK", "D"):
        groups = [group for group in liberty.pin_group(library, flopchar.CELL, pin).get_groups("internal_power")
                  if liberty.plain(group.get("related_pg_pin")) == supply]
        assert len(groups) == 1, f"{pin}: {len(groups)} internal_power groups on {supply}"
        # pin tables hold pJ, the energy report's reader gives fJ
        pins[pin] = {edge: 1e3 * liberty.array(liberty.only(groups[0].get_groups(f"{edge}_power"), edge),
                                               "values", pin)[0][SLEW_INDEX] for edge in ("rise", "fall")}
    volts = float(dict((str(name), value) for name, value in library.get_attributes("voltage_map"))[supply])
    output = ENERGY_LOAD_F * volts ** 2 * 1e15 if supply == "VDD" else 0.0
    found = {"Q rise": rise + output, "Q fall": fall + output,
             "D fall": pins["CLK"]["fall"] + pins["D"]["fall"], "D rise": pins["CLK"]["fall"] + pins["D"]["rise"]}
    return {name: value * 1e-15 for name, value in found.items()}


@pytest.mark.parametrize("supply", ["VDD", "TVDD"])
def test_toggling_energy_against_the_liberty(tmp_path, supply):
    if not NETLIST.is_file():
        pytest.fail(f"missing {NETLIST}: run make first")
    corner = spice.corners()["tt"]
    wave, = spice.run(spice.Run(tmp_path / "toggling", toggling_deck(corner), ["out.txt"]))
    expected = liberty_windows(liberty.read(LIBERTY["tt"]), supply)
    for index, name in WINDOWS:
        begin, end = CLOCK_S[index] - 2 * ramp_s(), CLOCK_S[index + 1] - 2 * ramp_s()
        risen = numpy.interp(CLOCK_S[index] + 5e-9, wave["time"], wave["v(q)"]) > 0.5 * corner.vdd
        if name.startswith("Q"):
            assert risen == (name == "Q rise"), f"Q does not {name[2:]} at clock edge {index}"
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        simulated = corner.vdd * -numpy.trapezoid(wave[f"i(v{supply.lower()})"][inside], wave["time"][inside])
        assert abs(simulated - expected[name]) <= TOLERANCE * abs(expected[name]) + SLACK_J, \
            f"{name} on {supply}: {simulated:.4g} J simulated, {expected[name]:.4g} J from the Liberty"
