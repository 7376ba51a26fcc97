"""The clamp_iso bench: LUISOLO_X1 with ISO_N low, its output over every case of A and its supply current."""

import math
import sys
from collections import namedtuple

from lumora import bench, spice
from lumora.spice import SpiceError

NAME = "clamp_iso"
CELL = "LUISOLO_X1"
LOAD = "sg13g2_inv_1"
CELLS = [CELL, LOAD]

# A driven, as a share of VDD
DRIVEN = {"a_0": 0.0, "a_half": 0.5, "a_vdd": 1.0}

# A open: a 1 Tohm resistor to one rail, which gives ngspice a DC path, and a power-up ramp of both supplies.
# A couples up to about 0.8 V on the ramp and takes some 5 ms to reach the level where the resistor's current
# meets the gate leakage of the A devices, so the run lasts 20 ms.
OPEN = {"a_open_vss": "vss", "a_open_vdd": "vdd"}
OPEN_OHMS = 1e12
RAMP_S = 1e-6
STOP_S = 20e-3
MAX_STEP_S = 1e-6

# Share of VDD that the ramped supply must reach, and the most that A may still move over the second half of
# the run, before an open case is judged
SETTLED_SUPPLY = 0.999
SETTLED_INPUT = 0.01

CASES = (*DRIVEN, *OPEN)
CURRENT_CASE = "a_half"

Point = namedtuple("Point", "output level supply input")
Opened = namedtuple("Opened", "output level ramp_output")


def instances(setting):
    """The cell on its own VDD source and the load inverter on Y with its own."""
    cell = {"A": "a", "ISO_N": "iso_n", "Y": "y", "VDD": "vdd", "VSS": "0"}
    load = {"A": "y", "Y": "load_out", "VDD": "vdd_load", "VSS": "0"}
    return [bench.instance(setting, CELL.lower(), CELL, cell), bench.instance(setting, LOAD.lower(), LOAD, load)]


def driven_deck(setting, levels):
    """One operating point a level of A (V), ISO_N at 0 V."""
    lines = [*instances(setting),
             f"vdd vdd 0 {setting.vdd:.6g}",
             f"vdd_load vdd_load 0 {setting.vdd:.6g}",
             "viso_n iso_n 0 0",
             "va a 0 0",
             ".option klu reltol=1e-6 abstol=1e-15",
             *bench.CONTROL]
    outputs = []
    for index, volts in enumerate(levels):
        # the first sample of a transient is the operating point
        lines += [f"alter va = {volts:.6g}", "tran 1n 2n",
                  f"wrdata driven.{index}.txt v(y) v(a) i(vdd) i(va)", "destroy all"]
        outputs.append(f"driven.{index}.txt")
    lines += ["quit", ".endc"]
    return bench.deck(setting, f"* {CELL} clamped, A driven, at {setting.corner} {setting.temp:g} C", lines), outputs


def driven_values(waves):
    """Each operating point: Y and A (V), and the currents out of the cell's VDD source and out of A's (A)."""
    return [Point(float(wave["v(y)"][0]), float(wave["v(a)"][0]), -float(wave["i(vdd)"][0]),
                  -float(wave["i(va)"][0])) for wave in waves]


def driven(setting, levels, name="driven"):
    """The driven cases alone, at each level of A (V) with ISO_N low."""
    text, outputs = driven_deck(setting, levels)
    return driven_values(bench.run(setting, name, text, outputs))


def open_deck(setting, rail):
    """A on a 1 Tohm resistor to rail, ISO_N at 0 V, both supplies ramped up from 0 V."""
    ramp = f"pwl(0 0 {RAMP_S:.6e} {setting.vdd:.6g})"
    to = {"vss": "0", "vdd": "vdd"}[rail]
    lines = [*instances(setting),
             f"vdd vdd 0 {ramp}",
             f"vdd_load vdd_load 0 {ramp}",
             "viso_n iso_n 0 0",
             f"ropen a {to} {OPEN_OHMS:.6g}",
             ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
             *bench.CONTROL,
             f"tran {MAX_STEP_S / 10:.4e} {STOP_S:.6e} 0 {MAX_STEP_S:.4e}",
             "wrdata open.txt v(y) v(a) v(vdd)", "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} clamped, A open to {rail.upper()}, at {setting.corner} {setting.temp:g} C",
                      lines), ["open.txt"]


def open_output(wave, vdd):
    """Highest Y (V) once the supply has ramped up, A at the end of the run, which must be its DC level, and the
    highest Y during the ramp, which is not judged."""
    time = wave["time"]
    if time[-1] < STOP_S * (1 - 1e-9):
        raise SpiceError(f"the open case's run ends at {time[-1]:.4g} s, before {STOP_S:g} s")
    after = time >= RAMP_S
    if after.sum() < 2:
        raise SpiceError("the open case has no samples after the supply ramp")
    if wave["v(vdd)"][after].min() < SETTLED_SUPPLY * vdd:
        raise SpiceError(f"VDD stays below {SETTLED_SUPPLY:g} of {vdd:g} V after the ramp")
    late = wave["v(a)"][time >= STOP_S / 2]
    if len(late) < 2 or late.max() - late.min() > SETTLED_INPUT * vdd:
        raise SpiceError("A has not settled in the second half of the open case's run")
    return Opened(float(wave["v(y)"][after].max()), float(wave["v(a)"][-1]), float(wave["v(y)"][~after].max()))


def highest(fractions, cases=CASES):
    """The case of the highest output and its value; every case must have a finite value."""
    missing = [case for case in cases if case not in fractions]
    if missing:
        raise SpiceError(f"no output for {', '.join(missing)}")
    for case in cases:
        value = fractions[case]
        if value is None or not math.isfinite(value):
            raise SpiceError(f"case {case} has no finite output ({value})")
    worst = max(cases, key=lambda case: fractions[case])
    return worst, fractions[worst]


def measure(setting):
    levels = [share * setting.vdd for share in DRIVEN.values()]
    jobs = [("driven", *driven_deck(setting, levels))]
    jobs += [(case, *open_deck(setting, rail)) for case, rail in OPEN.items()]
    # signoff runs every corner and temperature at once, so the decks of one run go one after another
    waves = bench.run_all(setting, jobs, workers=1)

    fractions, currents, levels_of_a = {}, {}, {}
    for (case, share), point in zip(DRIVEN.items(), driven_values(waves[0])):
        if abs(point.level - share * setting.vdd) > 1e-3:
            raise SpiceError(f"case {case}: A sits at {point.level:.4g} V, not {share * setting.vdd:.4g} V")
        fractions[case] = point.output / setting.vdd
        currents[case] = point.supply
        levels_of_a[case] = point.level
    ramp_outputs = {}
    for case, (wave,) in zip(OPEN, waves[1:]):
        opened = open_output(wave, setting.vdd)
        fractions[case] = opened.output / setting.vdd
        levels_of_a[case] = opened.level
        ramp_outputs[case] = opened.ramp_output

    for case in CASES:
        print(f"{NAME}: {case}: Y {fractions[case]:.4g} of VDD, A {levels_of_a[case]:.4g} V", file=sys.stderr)
    for case, output in ramp_outputs.items():
        print(f"{NAME}: {case}: Y peaks at {output:.4g} V while VDD ramps (not judged)", file=sys.stderr)
    worst, fraction = highest(fractions)
    print(f"{NAME}: highest output in case {worst}", file=sys.stderr)
    return {"clamped_out_frac": fraction, "clamped_current_na": currents[CURRENT_CASE] * 1e9}


if __name__ == "__main__":
    sys.exit(bench.main(NAME, CELLS, measure))
