"""The retention_x1 bench: LURDFF_X1 through save, power-down, power-up and restore, and its balloon in sleep."""

import math
import sys
from dataclasses import dataclass

import numpy

from lumora import bench, spice
from lumora.spice import SpiceError

NAME = "retention_x1"
CELL = "LURDFF_X1"
INPUTS = ("D", "CLK", "RESET_B", "SAVE", "RESTORE")
TVDD_INPUTS = ("SAVE", "RESTORE")

ORDERS = ("VDD", "TVDD")
VALUES = (0, 1)

# Q and Q_N count as right within this share of the swing from their rails
RAIL = 0.1

# Timing (s). The flop's clock-to-Q is a few hundred ps and its restore under 2 ns, so every logic step is
# 10 ns and every pulse 20 ns.
EDGE_S = 100e-12
STEP_S = 10e-9
PULSE_S = 20e-9
SUPPLY_RAMP_S = 100e-9
FIRST_SUPPLY_S = 100e-9
SECOND_SUPPLY_S = 1.1e-6
START_S = 1.5e-6

# The middle node of a save stack keeps the charge of the last SAVE pulse and loses it by leakage alone, so the
# sleep current is the mean of the last 1 ms of a 10 ms hold. A 10 us hold read 12 % low at ss 125 C.
SLEEP_HOLD_S = 10e-3
LEAK_WINDOW_S = 1e-3

# The step may grow to 10 us in the hold. A supply ramp is drawn with a PWL corner every 2 ns, because ngspice
# cuts its step at every corner and a coarse step through a ramp can carry the balloon over to its other state.
MAX_STEP_S = 10e-6
SUPPLY_CORNER_S = 2e-9
OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17"

LOAD_F = 5e-15

# reset_to_restore_ns: bisection of RESTORE's rise against RESET_B's, to 20 ps in at most 12 steps
SEARCH_RESOLUTION_S = 20e-12
SEARCH_STEPS = 12


@dataclass(frozen=True)
class Case:
    value: int
    order: str

    @property
    def name(self):
        return f"v{self.value}_{self.order.lower()}_first"


CASES = tuple(Case(value, order) for order in ORDERS for value in VALUES)


@dataclass
class Schedule:
    """Levels of every source as (time, share of its supply) corners, and the moments the bench reads."""
    levels: dict
    stop: float
    read: float
    before_restore: float = None
    sleep: tuple = None


def _ramp(points, at, level, ramp=EDGE_S):
    """Move a PWL, given as its corners, to level with a ramp that starts at `at`."""
    points += [(at, points[-1][1]), (at + ramp, level)]


def _supply_ramp(points, at, level):
    start = points[-1][1]
    count = round(SUPPLY_RAMP_S / SUPPLY_CORNER_S)
    points.append((at, start))
    points += [(at + SUPPLY_RAMP_S * k / count, start + (level - start) * k / count) for k in range(1, count + 1)]


def _pulse(points, at, width=PULSE_S):
    _ramp(points, at, 1)
    _ramp(points, at + width, 0)


def save_values(levels, t, values):
    """Each value clocked into the flop and then saved into the balloon, from time t; the time after the last."""
    for value in values:
        if levels["D"][-1][1] != value:
            _ramp(levels["D"], t, value)
        _ramp(levels["CLK"], t + STEP_S, 1)
        _ramp(levels["CLK"], t + 2 * STEP_S, 0)
        _pulse(levels["SAVE"], t + 3 * STEP_S)
        t += 3 * STEP_S + PULSE_S + STEP_S
    return t


def power_up(order):
    """VDD and TVDD up one after the other, both at full swing by START_S."""
    if order not in ORDERS:
        raise SpiceError(f"no supply order {order!r}; expected one of {ORDERS}")
    first = [(0.0, 0)]
    second = [(0.0, 0)]
    _supply_ramp(first, FIRST_SUPPLY_S, 1)
    _supply_ramp(second, SECOND_SUPPLY_S, 1)
    return {"VDD": first, "TVDD": second} if order == "VDD" else {"VDD": second, "TVDD": first}


def schedule(case):
    """The retention sequence of one case. D, CLK and RESET_B are shares of VDD and follow it down in sleep."""
    levels = power_up(case.order)
    levels.update({"D": [(0.0, 1 - case.value)], "CLK": [(0.0, 0)], "RESET_B": [(0.0, 1)],
                   "SAVE": [(0.0, 0)], "RESTORE": [(0.0, 0)]})
    t = START_S

    # save the complement, then the value
    t = save_values(levels, t, (1 - case.value, case.value))

    # sleep
    _supply_ramp(levels["VDD"], t, 0)
    asleep = t + SUPPLY_RAMP_S
    t = asleep + SLEEP_HOLD_S
    sleep = (t - LEAK_WINDOW_S, t)
    _supply_ramp(levels["VDD"], t, 1)
    t += SUPPLY_RAMP_S + 10 * STEP_S

    # reset, the complement clocked in, then restore
    _ramp(levels["RESET_B"], t, 0)
    _ramp(levels["RESET_B"], t + PULSE_S, 1)
    t += PULSE_S + STEP_S
    _ramp(levels["D"], t, 1 - case.value)
    _ramp(levels["CLK"], t + STEP_S, 1)
    _ramp(levels["CLK"], t + 2 * STEP_S, 0)
    t += 8 * STEP_S
    _pulse(levels["RESTORE"], t)
    read = t + PULSE_S + 3 * STEP_S
    return Schedule(levels, read + STEP_S, read, t - STEP_S, sleep)


def pwl(points, swing):
    return "pwl(" + " ".join(f"{time:.12e} {level * swing:.6g}" for time, level in points) + ")"


def deck(setting, timing, ports, title):
    """One transient: the cell fed from PWL supplies, each input a share of its own supply."""
    nodes = {port: port.lower() for port in ports}
    nodes["VSS"] = "0"
    missing = [pin for pin in (*INPUTS, "Q", "Q_N", "VDD", "TVDD", "VSS") if pin not in ports]
    if missing:
        raise SpiceError(f"{CELL} has no port {', '.join(missing)}")
    lines = ["x1 " + " ".join(nodes[port] for port in ports) + f" {CELL}",
             f"vvdd vdd 0 {pwl(timing.levels['VDD'], setting.vdd)}",
             f"vtvdd tvdd 0 {pwl(timing.levels['TVDD'], setting.vdd)}"]
    for pin in INPUTS:
        supply = "tvdd" if pin in TVDD_INPUTS else "vdd"
        name = pin.lower()
        lines += [f"vshare_{name} share_{name} 0 {pwl(timing.levels[pin], 1)}",
                  f"b{name} {name} 0 v = v(share_{name}) * v({supply})"]
    lines += [f"cq q 0 {LOAD_F:g}", f"cq_n q_n 0 {LOAD_F:g}", OPTIONS, *bench.CONTROL, "option numdgt=12",
              f"tran {EDGE_S / 10:.4e} {timing.stop:.9e} 0 {MAX_STEP_S:.4e}",
              "wrdata retention.txt v(vdd) v(tvdd) v(d) v(clk) v(reset_b) v(save) v(restore) v(q) v(q_n) i(vtvdd)",
              "quit", ".endc"]
    return bench.deck(setting, f"* {CELL} {title} at {setting.corner} {setting.temp:g} C", lines)


# Judging the waveforms

def _vector(wave, name):
    if name not in wave:
        raise SpiceError(f"the waveform has no {name}")
    values = wave[name]
    if not numpy.all(numpy.isfinite(values)):
        raise SpiceError(f"{name} is not finite everywhere")
    return values


def _time(wave, begin, end):
    time = _vector(wave, "time")
    if len(time) < 2:
        raise SpiceError("the waveform has fewer than two samples")
    if numpy.any(numpy.diff(time) < 0):
        raise SpiceError("the waveform's time runs backwards")
    if begin < time[0] or end > time[-1]:
        raise SpiceError(f"the waveform spans {time[0]:.4g} to {time[-1]:.4g} s, not {begin:.4g} to {end:.4g} s")
    return time


def level(wave, name, at):
    time = _time(wave, at, at)
    return float(numpy.interp(at, time, _vector(wave, name)))


def wrong_outputs(wave, value, read, swing):
    """Q and Q_N that are not within RAIL of their rails at `read`: 0, 1 or 2."""
    if value not in VALUES:
        raise SpiceError(f"no retained value {value!r}")
    if not swing > 0:
        raise SpiceError(f"no output swing ({swing})")
    wrong = 0
    for name, expected in (("v(q)", value), ("v(q_n)", 1 - value)):
        share = level(wave, name, read) / swing
        wrong += abs(share - expected) > RAIL
    return wrong


def sleep_current_na(wave, begin, end, swing):
    """Mean current out of TVDD over [begin, end] in nA, with VDD down and TVDD up throughout."""
    time = _time(wave, begin, end)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise SpiceError(f"fewer than two samples between {begin:.4g} and {end:.4g} s")
    vdd = _vector(wave, "v(vdd)")[inside]
    tvdd = _vector(wave, "v(tvdd)")[inside]
    if vdd.max() > 0.01 * swing or tvdd.min() < 0.99 * swing:
        raise SpiceError("VDD is not down or TVDD not up through the sleep window")
    current = -_vector(wave, "i(vtvdd)")
    return spice.integral(time, current, begin, end) / (end - begin) * 1e9


def lost_values(counts):
    """Sum of the wrong outputs of every case, which must be each value in each supply order."""
    if set(counts) != set(CASES):
        raise SpiceError(f"lost values need every case, got {sorted(case.name for case in counts)}")
    return sum(counts.values())


def balloon_leak_na(currents):
    """The larger sleep current of the two retained values, over both supply orders."""
    if {case.value for case in currents} != set(VALUES):
        raise SpiceError("balloon leakage needs both retained values")
    for case, current in currents.items():
        if not math.isfinite(current):
            raise SpiceError(f"sleep current of {case.name} is {current}")
    return max(currents.values())


# Least time from RESET_B rising to RESTORE rising

def race_schedule(value, delay):
    """Both values saved with the supplies up from the start, the complement clocked in, RESET_B pulsed low, and
    RESTORE rising `delay` after RESET_B rises."""
    levels = {"VDD": [(0.0, 1)], "TVDD": [(0.0, 1)], "D": [(0.0, 1 - value)], "CLK": [(0.0, 0)],
              "RESET_B": [(0.0, 1)], "SAVE": [(0.0, 0)], "RESTORE": [(0.0, 0)]}
    t = 2 * STEP_S
    t = save_values(levels, t, (1 - value, value))
    _ramp(levels["D"], t, 1 - value)
    _ramp(levels["CLK"], t + STEP_S, 1)
    _ramp(levels["CLK"], t + 2 * STEP_S, 0)
    t += 3 * STEP_S
    _ramp(levels["RESET_B"], t, 0)
    release = t + 3 * PULSE_S
    _ramp(levels["RESET_B"], release, 1)
    _pulse(levels["RESTORE"], release + delay)
    read = max(release, release + delay + PULSE_S) + 3 * STEP_S
    return Schedule(levels, read + STEP_S, read)


def bisect(passes, low, high, resolution=SEARCH_RESOLUTION_S, steps=SEARCH_STEPS):
    """Least value in [low, high] that passes, when high passes and low fails."""
    if low >= high:
        raise SpiceError(f"empty bracket [{low}, {high}]")
    if passes(low):
        raise SpiceError(f"the bracket's low end {low:.4g} already passes")
    if not passes(high):
        raise SpiceError(f"the bracket's high end {high:.4g} does not pass")
    for _ in range(steps):
        if high - low <= resolution:
            return high
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low > resolution:
        raise SpiceError(f"bisection still {high - low:.3g} s wide after {steps} steps")
    return high


def race_restores(setting, ports, value, delay, name):
    """Whether Q and Q_N hold the saved value after the race at this delay, from one ngspice run."""
    timing = race_schedule(value, delay)
    text = deck(setting, timing, ports, f"reset race of {value} at {delay * 1e9:.4f} ns")
    (wave,) = bench.run(setting, name, text, ["retention.txt"])
    return wrong_outputs(wave, value, timing.read, setting.vdd) == 0


def reset_to_restore(setting, ports):
    """Least RESET_B-rise to RESTORE-rise time (s) at which a saved 0 and a saved 1 are both restored."""
    runs = []

    def restores(value, delay):
        runs.append((value, delay))
        return race_restores(setting, ports, value, delay, f"race.{len(runs)}.v{value}")

    # The 1 is run first and the 0 only where the 1 came back. A delay that loses the 1 then costs one run, and
    # the low end still fails on a value that the reset cannot give.
    def passes(delay):
        return restores(1, delay) and restores(0, delay)

    found = bisect(passes, -PULSE_S - STEP_S, STEP_S)
    print(f"{NAME}: reset_to_restore search took {len(runs)} ngspice runs", file=sys.stderr)
    return found


def complement_before_restore(wave, value, at, swing):
    """The complement must stand on Q and Q_N just before RESTORE, or the restore is not tested."""
    if wrong_outputs(wave, 1 - value, at, swing):
        raise SpiceError(f"Q and Q_N do not hold the complement of {value} before RESTORE, so the bench proves "
                         "nothing about the restore")


def retention_runs(setting, ports):
    """Wrong outputs and sleep current (nA) of every case."""
    timings = {case: schedule(case) for case in CASES}
    jobs = [(case.name, deck(setting, timings[case], ports, f"retention of {case.value}, {case.order} first"),
             ["retention.txt"]) for case in CASES]
    waves = bench.run_all(setting, jobs, workers=1)
    counts, currents = {}, {}
    for case, (wave,) in zip(CASES, waves):
        timing = timings[case]
        complement_before_restore(wave, case.value, timing.before_restore, setting.vdd)
        counts[case] = wrong_outputs(wave, case.value, timing.read, setting.vdd)
        currents[case] = sleep_current_na(wave, *timing.sleep, setting.vdd)
        print(f"{NAME}: {case.name} wrong outputs {counts[case]}, sleep current {currents[case]:.4g} nA",
              file=sys.stderr)
    return counts, currents


def measure(setting):
    ports = spice.subcircuit_ports(setting.netlist, CELL)
    counts, currents = retention_runs(setting, ports)
    figures = {"lost_values": lost_values(counts), "balloon_leak_na": balloon_leak_na(currents)}

    # A flop that loses values has no reset-to-restore time, and its search would fail before lost_values is
    # printed, so the search runs only on a flop that keeps both.
    if figures["lost_values"] == 0:
        figures["reset_to_restore_ns"] = reset_to_restore(setting, ports) * 1e9
    else:
        print(f"{NAME}: values lost, so no reset_to_restore_ns", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(NAME, [CELL], measure))
