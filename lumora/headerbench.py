"""The header_x4 bench: LUHDR_X4's drop at its 150 uA rating, its off leakage from TVDD and its wake-up into 10 pF."""

import math
import sys
from pathlib import Path

import numpy

from lumora import bench, spice
from lumora.spice import SpiceError

NAME = "header_x4"
CELL = "LUHDR_X4"
PORTS = {"SLEEP": "sleep", "VDD": "vdd", "TVDD": "tvdd", "VSS": "vss"}

RATING_A = 150e-6
LOAD_F = 10e-12

# SLEEP falls linearly from TVDD to 0 V over EDGE_S, starting at EDGE_AT_S
EDGE_AT_S = 2e-9
EDGE_S = 1e-9
WINDOW_S = 500e-9
MAX_STEP_S = 50e-12
WAKE_LEVEL = 0.9

# VDD must start below this share of TVDD, or the held start did not hold
DISCHARGED = 0.05

OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17"

# The wake-up transient keeps ngspice's default abstol and chgtol. With the femtoamp ones it ran ten times as
# long at ss 125 C and moved the crossing by under a picosecond.
WAKE_OPTIONS = ".option klu method=gear reltol=1e-4"


# Decks

def instance(setting):
    """The cell's instance line, its nets named after its ports."""
    return bench.instance(setting, "dut", CELL, PORTS)


def supplies(setting, sleep):
    return [f"vtvdd tvdd 0 {setting.vdd:.6g}", "vvss vss 0 0", f"vsleep sleep 0 {sleep}"]


def drop_deck(setting):
    lines = [instance(setting), *supplies(setting, 0), f"iload vdd vss {RATING_A:.6g}", OPTIONS,
             *bench.CONTROL, "op", "wrdata drop.txt v(vdd) v(tvdd)", "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} drop at {RATING_A * 1e6:g} uA, {setting.corner} {setting.temp:g} C", lines)


def leak_deck(setting):
    lines = [instance(setting), *supplies(setting, f"{setting.vdd:.6g}"), "vvdd vdd 0 0", OPTIONS,
             *bench.CONTROL, "op", "wrdata leak.txt i(vtvdd) i(vvdd) i(vsleep)", "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} off leakage, {setting.corner} {setting.temp:g} C", lines)


def wake_deck(setting):
    # VDD starts discharged through .ic without uic: the operating point holds VDD at 0 V and the rc netlist's
    # VDD__* pieces settle through their resistors. With uic every piece that .ic does not name, TVDD's and
    # SLEEP's too, would start at 0 V.
    tvdd = f"{setting.vdd:.6g}"
    sleep = f"pwl(0 {tvdd} {EDGE_AT_S:.6g} {tvdd} {EDGE_AT_S + EDGE_S:.6g} 0)"
    lines = [instance(setting), *supplies(setting, sleep), f"cload vdd vss {LOAD_F:.6g}", ".ic v(vdd)=0",
             WAKE_OPTIONS, *bench.CONTROL, f"tran {MAX_STEP_S:.6g} {WINDOW_S:.6g} 0 {MAX_STEP_S:.6g}",
             "wrdata wake.txt v(sleep) v(vdd)", "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} wake-up into {LOAD_F * 1e12:g} pF, {setting.corner} {setting.temp:g} C",
                      lines)


# Readings

def read_point(path, names):
    """The vectors of an operating point that wrdata wrote: exactly one row under the names line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise SpiceError(f"{path}: {len(lines) - 1} rows, not one operating point")
    header, row = lines[0].split(), lines[1].split()
    if len(header) != len(row):
        raise SpiceError(f"{path}: {len(header)} names but {len(row)} values")
    values = {}
    for name, text in zip(header, row):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise SpiceError(f"{path}: {name} = {text!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise SpiceError(f"{path}: {name} is {values[name]}")
    return values


def drop_pct(point, tvdd):
    return (tvdd - point["v(vdd)"]) / tvdd * 100.0


def off_leak_na(point):
    # ngspice's source current flows into the positive node, so TVDD's supply current is its negative
    return -point["i(vtvdd)"] * 1e9


def wake_ns(wave, tvdd, window=WINDOW_S):
    """From SLEEP falling through TVDD/2 to VDD rising through 90 % of TVDD. A VDD that is still below that level
    at the window's end gives the time to the end, a lower bound, and says so on stderr."""
    time, sleep, vdd = wave["time"], wave["v(sleep)"], wave["v(vdd)"]
    if len(time) < 3 or time[-1] < 0.99 * window:
        raise SpiceError(f"the wake-up transient stops at {time[-1] * 1e9:.4g} ns, short of {window * 1e9:g} ns")
    if abs(vdd[0]) > DISCHARGED * tvdd:
        raise SpiceError(f"VDD starts at {vdd[0]:.4g} V, not discharged")
    if sleep[0] < 0.99 * tvdd:
        raise SpiceError(f"SLEEP starts at {sleep[0]:.4g} V, not at TVDD")
    falling = spice.crossing(time, sleep, tvdd / 2, rising=False)
    if falling is None:
        raise SpiceError("SLEEP never falls through TVDD/2")
    level = WAKE_LEVEL * tvdd
    if float(numpy.interp(falling, time, vdd)) >= level:
        raise SpiceError(f"VDD is above {WAKE_LEVEL:.0%} of TVDD before SLEEP falls: the switch does not hold off")
    rising = spice.crossing(time, vdd, level, rising=True, after=falling)
    if rising is None:
        print(f"{NAME}: VDD stays below {WAKE_LEVEL:.0%} of TVDD up to {time[-1] * 1e9:g} ns "
              f"({vdd[-1]:.4g} V); wake_ns is the time to the window's end, a lower bound", file=sys.stderr)
        return (time[-1] - falling) * 1e9
    return (rising - falling) * 1e9


# Bench

def measure(setting):
    jobs = [("drop", drop_deck(setting), []), ("leak", leak_deck(setting), []),
            ("wake", wake_deck(setting), ["wake.txt"])]
    # one ngspice at a time, because signoff runs the corners side by side
    results = bench.run_all(setting, jobs, workers=1)
    drop = read_point(setting.folder / "drop" / "drop.txt", ["v(vdd)"])
    leak = read_point(setting.folder / "leak" / "leak.txt", ["i(vtvdd)"])
    (wave,) = results[2]
    return {"drop_pct": drop_pct(drop, setting.vdd), "off_leak_na": off_leak_na(leak),
            "wake_ns": wake_ns(wave, setting.vdd)}


def on_resistance(setting, currents, name="sweep"):
    """Slope of TVDD - VDD over a DC sweep of the VDD load, SLEEP low (ohms), and the drops it fitted (V)."""
    currents = numpy.asarray(currents, dtype=float)
    if len(currents) < 3 or numpy.any(numpy.diff(currents) <= 0):
        raise SpiceError("the load sweep needs at least three rising currents")
    step = currents[1] - currents[0]
    if not numpy.allclose(numpy.diff(currents), step, rtol=1e-6, atol=0):
        raise SpiceError("the load sweep's currents must be evenly spaced")
    lines = [instance(setting), *supplies(setting, 0), f"iload vdd vss {currents[0]:.6g}", OPTIONS,
             *bench.CONTROL, f"dc iload {currents[0]:.6g} {currents[-1]:.6g} {step:.6g}",
             "wrdata sweep.txt v(vdd) v(tvdd)", "quit", ".endc"]
    text = bench.deck(setting, f"* {CELL} load sweep, {setting.corner} {setting.temp:g} C", lines)
    (wave,) = bench.run(setting, name, text, ["sweep.txt"])
    if len(wave["v(vdd)"]) != len(currents):
        raise SpiceError(f"the load sweep gave {len(wave['v(vdd)'])} points, not {len(currents)}")
    drops = wave["v(tvdd)"] - wave["v(vdd)"]
    slope, _ = numpy.polyfit(currents, drops, 1)
    return float(slope), drops


def main(arguments=None):
    return bench.main(NAME, [CELL], measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
