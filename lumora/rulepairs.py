"""Rule pairs: every rule of the table drawn at its value and one grid step under it, checked by the kit's DRC."""

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk

from lumora import kitdrc
from lumora.kitdrc import read_markers
from lumora.layers import layer
from lumora.rules import ALSO_FLAGGED, BY_NAME, GRID, MISSES, RULES

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "rulepairs"
TOP = "rulepairs"

# Slots are 10 um squares and build keeps every drawing 2 um inside its slot, so drawings are
# at least 4 um apart, more than twice the longest spacing the pairs touch (NW.b1, 1.8 um).
# Each drawing brings its own ties, so the 20 um latch-up reach never rests on a neighbour.
PITCH = 10.0
MARGIN = 2.0
ORIGIN = 4.0
PAIRS_PER_ROW = 6

RulePairError = kitdrc.DrcError


# Drawing

def nm(value):
    """A coordinate in um as whole nm, which must lie on the layout grid."""
    count = round(value * 1000)
    step = round(GRID * 1000)
    if count % step:
        raise RulePairError(f"coordinate {value} um is off the {GRID} um grid")
    return count


class Canvas:
    """Shapes of one slot, placed relative to the slot's origin."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.bounds = None

    def polygon(self, name, points):
        number, datatype = layer(name)
        placed = [(nm(self.x + px) / 1000, nm(self.y + py) / 1000) for px, py in points]
        self.cell.add(gdstk.Polygon(placed, layer=number, datatype=datatype))

        xs, ys = zip(*placed)
        if self.bounds:
            xs += (self.bounds[0], self.bounds[2])
            ys += (self.bounds[1], self.bounds[3])
        self.bounds = (min(xs), min(ys), max(xs), max(ys))

    def box(self, name, x0, y0, x1, y1):
        if nm(x1) <= nm(x0) or nm(y1) <= nm(y0):
            raise RulePairError(f"empty {name} box ({x0}, {y0}) to ({x1}, {y1})")
        self.polygon(name, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)])


ACTIV = "Activ.drawing"
POLY = "GatPoly.drawing"
NWELL = "NWell.drawing"
PSD = "pSD.drawing"
CONT = "Cont.drawing"
METAL1 = "Metal1.drawing"
VIA1 = "Via1.drawing"
METAL2 = "Metal2.drawing"

CONT_SIZE = 0.16
VIA_SIZE = 0.19
TAP = 0.44
PAD = 0.34


def contact(canvas, x, y):
    """Cont with its lower left corner at (x, y) under a square Metal1 pad."""
    canvas.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    margin = (PAD - CONT_SIZE) / 2
    canvas.box(METAL1, x - margin, y - margin, x + CONT_SIZE + margin, y + CONT_SIZE + margin)


def tap_activ(canvas, x, y):
    canvas.box(ACTIV, x, y, x + TAP, y + TAP)
    contact(canvas, x + (TAP - CONT_SIZE) / 2, y + (TAP - CONT_SIZE) / 2)


def ptap(canvas, x, y, left=0.10, right=0.10, bottom=0.10, top=0.10):
    """Substrate tie: P+Activ with its own Cont, pSD margins as given."""
    tap_activ(canvas, x, y)
    canvas.box(PSD, x - left, y - bottom, x + TAP + right, y + TAP + top)


def ntap(canvas, x, y):
    tap_activ(canvas, x, y)


def nwell_with_tap(canvas, x, y, size=1.24):
    canvas.box(NWELL, x, y, x + size, y + size)
    ntap(canvas, x + (size - TAP) / 2, y + (size - TAP) / 2)


def latchup_tie(canvas):
    """Substrate tie to the left of the drawing, for N+Activ in PWell (LU.b)."""
    ptap(canvas, -1.80, 0)


def mos(canvas, x, y, length=0.13, width=0.50, source=0.30, drain=0.30, bottom_cap=0.20, top_cap=0.20):
    """Activ with one GatPoly gate across it: N+ as drawn, P+ where pSD is added around it."""
    canvas.box(ACTIV, x, y, x + source + length + drain, y + width)
    canvas.box(POLY, x + source, y - bottom_cap, x + source + length, y + width + top_cap)


def area_shape(area, min_width):
    """Outline on the grid with exactly the given area, as a rectangle when one fits."""
    units = round(area / GRID**2)
    if abs(units * GRID**2 - area) > 1e-9:
        raise RulePairError(f"area {area} um2 is not a whole number of grid cells")
    least = math.ceil(round(min_width / GRID, 6))
    side = math.isqrt(units)

    for width in range(side, least - 1, -1):
        if units % width == 0 and units // width >= least:
            height = units // width
            return [(0, 0), (width * GRID, 0), (width * GRID, height * GRID), (0, height * GRID)]

    # No rectangle has this area, so one side is set back a grid step over part of its length.
    for width in range(side + 1, side + 50):
        for lower in range(least, units // width + 1):
            rest = units - width * lower
            if rest > 0 and rest % (width - 1) == 0:
                upper = rest // (width - 1)
                x1, x2 = width * GRID, (width - 1) * GRID
                y1, y2 = lower * GRID, (lower + upper) * GRID
                return [(0, 0), (x1, 0), (x1, y1), (x2, y1), (x2, y2), (0, y2)]
    raise RulePairError(f"no outline of area {area} um2 found")


# One drawing per rule; d is the dimension under test (um, or um2 for an area rule).

def draw_nw_a(canvas, d):
    canvas.box(NWELL, 0, 0, d, 2.0)


def draw_nw_b(canvas, d):
    nwell_with_tap(canvas, 0, 0)
    nwell_with_tap(canvas, 1.24 + d, 0)
    canvas.box(METAL1, 0.45, 0.45, 1.24 + d + 0.79, 0.79)


def draw_nw_b1(canvas, d):
    nwell_with_tap(canvas, 0, 0, size=1.04)
    nwell_with_tap(canvas, 1.04 + d, 0, size=1.04)


def draw_nw_c(canvas, d):
    canvas.box(NWELL, 0, 0, d + 1.76, 1.64)
    tap_activ(canvas, d, 0.60)
    canvas.box(PSD, d - 0.18, 0.42, d + TAP + 0.18, 0.60 + TAP + 0.18)
    ntap(canvas, d + 0.92, 0.60)


def draw_nw_d(canvas, d):
    nwell_with_tap(canvas, 0, 0)
    tap_activ(canvas, 1.24 + d, 0.40)
    ptap(canvas, 1.24 + d + TAP + 0.80, 0.40)


def draw_nw_e(canvas, d):
    canvas.box(NWELL, 0, 0, d + TAP + 0.40, 1.24)
    ntap(canvas, d, 0.40)


def draw_nw_f(canvas, d):
    nwell_with_tap(canvas, 0, 0)
    ptap(canvas, 1.24 + d, 0.40)


def draw_act_a(canvas, d):
    latchup_tie(canvas)
    canvas.box(ACTIV, 0, 0, d, 1.0)


def draw_act_b(canvas, d):
    latchup_tie(canvas)
    canvas.box(ACTIV, 0, 0, 0.44, 0.60)
    canvas.box(ACTIV, 0.44 + d, 0, 0.88 + d, 0.60)


def draw_act_c(canvas, d):
    latchup_tie(canvas)
    mos(canvas, 0, 0, source=d)


def draw_act_d(canvas, d):
    latchup_tie(canvas)
    canvas.polygon(ACTIV, area_shape(d, BY_NAME["Act.a"].value))


def draw_gat_a(canvas, d):
    canvas.box(POLY, 0, 0, d, 1.0)


def draw_gat_b(canvas, d):
    canvas.box(POLY, 0, 0, 0.16, 1.0)
    canvas.box(POLY, 0.16 + d, 0, 0.32 + d, 1.0)


def draw_gat_c(canvas, d):
    latchup_tie(canvas)
    mos(canvas, 0, 0, top_cap=d, bottom_cap=0.30)


def draw_gat_d(canvas, d):
    latchup_tie(canvas)
    canvas.box(ACTIV, 0, 0, 0.44, 0.60)
    canvas.box(POLY, 0.44 + d, -0.20, 0.60 + d, 0.80)


def draw_gat_e(canvas, d):
    canvas.polygon(POLY, area_shape(d, BY_NAME["Gat.a"].value))


def draw_psd_a(canvas, d):
    canvas.box(PSD, 0, 0, d, 1.0)


def draw_psd_b(canvas, d):
    canvas.box(PSD, 0, 0, 0.60, 0.60)
    canvas.box(PSD, 0.60 + d, 0, 1.20 + d, 0.60)


def draw_psd_c(canvas, d):
    canvas.box(NWELL, 0, 0, 2.20, 1.44)
    tap_activ(canvas, 0.50, 0.50)
    canvas.box(PSD, 0.50 - d, 0.25, 0.50 + TAP + 0.25, 0.50 + TAP + 0.25)
    ntap(canvas, 1.50, 0.50)


def draw_psd_c1(canvas, d):
    ptap(canvas, 0, 0, left=d)


def draw_psd_d(canvas, d):
    ptap(canvas, 0, 0)
    canvas.box(ACTIV, TAP + 0.10 + d, 0, TAP + 0.54 + d, 0.60)


def draw_psd_d1(canvas, d):
    canvas.box(NWELL, -0.50, -0.50, 0.69 + d + TAP + 0.40, TAP + 0.50)
    tap_activ(canvas, 0, 0)
    canvas.box(PSD, -0.18, -0.18, TAP + 0.25, TAP + 0.18)
    ntap(canvas, TAP + 0.25 + d, 0)


def draw_psd_k(canvas, d):
    canvas.polygon(PSD, area_shape(d, BY_NAME["pSD.a"].value))


def draw_psd_i(canvas, d):
    # PMOS in NWell with its tie
    canvas.box(NWELL, -0.50, -0.80, 2.10, 1.30)
    mos(canvas, 0, 0, top_cap=0.30, bottom_cap=0.30)
    canvas.box(PSD, -0.18, -d, 0.91, 0.85)
    ntap(canvas, 1.25, 0.03)


def draw_psd_j(canvas, d):
    mos(canvas, 0, 0, top_cap=0.20, bottom_cap=0.30)
    ptap(canvas, 0.145, 0.50 + d + 0.10)


def draw_cnt_a(canvas, d):
    canvas.box(ACTIV, 0, 0, TAP, TAP)
    canvas.box(PSD, -0.10, -0.10, TAP + 0.10, TAP + 0.10)
    canvas.box(CONT, 0.14, 0.14, 0.14 + d, 0.14 + d)
    canvas.box(METAL1, 0.05, 0.05, 0.39, 0.39)


def draw_cnt_b(canvas, d):
    length = 0.07 + CONT_SIZE + d + CONT_SIZE + 0.07
    canvas.box(ACTIV, 0, 0, length, TAP)
    canvas.box(PSD, -0.10, -0.10, length + 0.10, TAP + 0.10)
    canvas.box(CONT, 0.07, 0.14, 0.23, 0.30)
    canvas.box(CONT, 0.23 + d, 0.14, 0.39 + d, 0.30)
    canvas.box(METAL1, 0.02, 0.09, length - 0.02, 0.35)


def draw_cnt_c(canvas, d):
    canvas.box(ACTIV, 0, 0, TAP, TAP)
    canvas.box(PSD, -0.10, -0.10, TAP + 0.10, TAP + 0.10)
    contact(canvas, d, 0.14)


def draw_cnt_d(canvas, d):
    canvas.box(POLY, 0, 0, TAP, TAP)
    contact(canvas, d, 0.14)


def draw_cnt_e(canvas, d):
    latchup_tie(canvas)
    mos(canvas, 0, 0, length=0.30, top_cap=d + CONT_SIZE + 0.07)
    contact(canvas, 0.37, 0.50 + d)


def draw_cnt_f(canvas, d):
    latchup_tie(canvas)
    mos(canvas, 0, 0, width=TAP, source=0.23 + d, drain=0.40)
    contact(canvas, 0.07, 0.14)


def draw_cnt_g1(canvas, d):
    # Abutted NWell tie: the N+ end carries the Cont under test, d from the pSD edge.
    length = TAP + d + CONT_SIZE + 0.07
    canvas.box(NWELL, -0.50, -0.50, length + 0.40, TAP + 0.50)
    canvas.box(ACTIV, 0, 0, length, TAP)
    canvas.box(PSD, -0.18, -0.18, TAP, TAP + 0.18)
    canvas.box(CONT, 0.14, 0.14, 0.30, 0.30)
    canvas.box(CONT, TAP + d, 0.14, TAP + d + CONT_SIZE, 0.30)
    canvas.box(METAL1, 0.09, 0.09, length - 0.02, 0.35)


def draw_cnt_g2(canvas, d):
    # Abutted substrate tie: the P+ end carries the Cont under test, d inside the pSD edge.
    edge = 0.07 + CONT_SIZE + d
    length = edge + 0.14 + CONT_SIZE + 0.07
    canvas.box(ACTIV, 0, 0, length, TAP)
    canvas.box(PSD, -0.10, -0.10, edge, TAP + 0.10)
    canvas.box(CONT, 0.07, 0.14, 0.23, 0.30)
    canvas.box(CONT, edge + 0.14, 0.14, edge + 0.30, 0.30)
    canvas.box(METAL1, 0.02, 0.09, length - 0.02, 0.35)


def draw_m1_a(canvas, d):
    canvas.box(METAL1, 0, 0, d, 1.0)


def draw_m1_b(canvas, d):
    canvas.box(METAL1, 0, 0, 0.20, 1.0)
    canvas.box(METAL1, 0.20 + d, 0, 0.40 + d, 1.0)


def draw_m1_c1(canvas, d):
    canvas.box(ACTIV, 0, 0, TAP, TAP)
    canvas.box(PSD, -0.10, -0.10, TAP + 0.10, TAP + 0.10)
    canvas.box(CONT, 0.14, 0.14, 0.30, 0.30)
    canvas.box(METAL1, 0.14, 0.14 - d, 0.30, 0.90)


def draw_m1_d(canvas, d):
    canvas.polygon(METAL1, area_shape(d, BY_NAME["M1.a"].value))


def draw_m1_e(canvas, d):
    canvas.box(METAL1, 0, 0, 0.40, 2.0)
    canvas.box(METAL1, 0.40 + d, 0, 0.60 + d, 2.0)


def via1(canvas, x, y, size=VIA_SIZE):
    canvas.box(VIA1, x, y, x + size, y + size)


def draw_v1_a(canvas, d):
    via1(canvas, 0, 0, d)
    canvas.box(METAL1, -0.05, -0.10, 0.24, 0.29)
    canvas.box(METAL2, -0.05, -0.20, 0.24, 0.40)


def draw_v1_b(canvas, d):
    via1(canvas, 0, 0)
    via1(canvas, 0.19 + d, 0)
    canvas.box(METAL1, -0.05, -0.05, 0.43 + d, 0.24)
    canvas.box(METAL2, -0.05, -0.10, 0.43 + d, 0.29)


def draw_v1_c(canvas, d):
    via1(canvas, 0, 0)
    canvas.box(METAL1, -d, -0.05, 0.24, 0.34)
    canvas.box(METAL2, -0.05, -0.05, 0.24, 0.55)


def draw_v1_c1(canvas, d):
    via1(canvas, 0, 0)
    canvas.box(METAL1, -0.01, -d, 0.20, 0.79)
    canvas.box(METAL2, -0.05, -0.05, 0.24, 0.55)


def draw_m2_a(canvas, d):
    canvas.box(METAL2, 0, 0, d, 1.0)


def draw_m2_b(canvas, d):
    canvas.box(METAL2, 0, 0, 0.20, 1.0)
    canvas.box(METAL2, 0.20 + d, 0, 0.40 + d, 1.0)


def draw_m2_c(canvas, d):
    via1(canvas, 0, 0)
    canvas.box(METAL2, -d, -0.05, 0.24, 0.55)
    canvas.box(METAL1, -0.05, -0.05, 0.24, 0.34)


def draw_m2_c1(canvas, d):
    via1(canvas, 0, 0)
    canvas.box(METAL2, -0.005, -d, 0.195, 0.79)
    canvas.box(METAL1, -0.05, -0.05, 0.24, 0.34)


def draw_m2_d(canvas, d):
    canvas.polygon(METAL2, area_shape(d, BY_NAME["M2.a"].value))


def draw_m2_e(canvas, d):
    canvas.box(METAL2, 0, 0, 0.50, 2.0)
    canvas.box(METAL2, 0.50 + d, 0, 0.70 + d, 2.0)


DRAWINGS = {
    "NW.a": draw_nw_a, "NW.b": draw_nw_b, "NW.b1": draw_nw_b1, "NW.c": draw_nw_c,
    "NW.d": draw_nw_d, "NW.e": draw_nw_e, "NW.f": draw_nw_f,
    "Act.a": draw_act_a, "Act.b": draw_act_b, "Act.c": draw_act_c, "Act.d": draw_act_d,
    "Gat.a": draw_gat_a, "Gat.b": draw_gat_b, "Gat.c": draw_gat_c, "Gat.d": draw_gat_d,
    "Gat.e": draw_gat_e,
    "pSD.a": draw_psd_a, "pSD.b": draw_psd_b, "pSD.c": draw_psd_c, "pSD.c1": draw_psd_c1,
    "pSD.d": draw_psd_d, "pSD.d1": draw_psd_d1, "pSD.i": draw_psd_i, "pSD.j": draw_psd_j,
    "pSD.k": draw_psd_k,
    "Cnt.a": draw_cnt_a, "Cnt.b": draw_cnt_b, "Cnt.c": draw_cnt_c, "Cnt.d": draw_cnt_d,
    "Cnt.e": draw_cnt_e, "Cnt.f": draw_cnt_f, "Cnt.g1": draw_cnt_g1, "Cnt.g2": draw_cnt_g2,
    "M1.a": draw_m1_a, "M1.b": draw_m1_b, "M1.c1": draw_m1_c1, "M1.d": draw_m1_d,
    "M1.e": draw_m1_e,
    "V1.a": draw_v1_a, "V1.b": draw_v1_b, "V1.c": draw_v1_c, "V1.c1": draw_v1_c1,
    "M2.a": draw_m2_a, "M2.b": draw_m2_b, "M2.c": draw_m2_c, "M2.c1": draw_m2_c1,
    "M2.d": draw_m2_d, "M2.e": draw_m2_e,
}


# Layout of the pairs

@dataclass(frozen=True)
class Slot:
    rule: str
    case: str
    x0: float
    y0: float
    x1: float
    y1: float

    def holds(self, left, bottom, right, top):
        return self.x0 <= left and right <= self.x1 and self.y0 <= bottom and top <= self.y1


CASES = ("at", "under")


def under(rule):
    """One grid step under the value: 0.005 um, or one grid cell of area for an area rule."""
    if rule.kind == "area":
        return round(rule.value - GRID**2, 9)
    return round(rule.value - GRID, 6)


def dimension(rule, case):
    return rule.value if case == "at" else under(rule)


def plan(rules=RULES):
    slots = []
    for index, rule in enumerate(rules):
        row, column = divmod(index, PAIRS_PER_ROW)
        for offset, case in enumerate(CASES):
            x0 = (2 * column + offset) * PITCH
            y0 = -row * PITCH
            slots.append(Slot(rule.name, case, x0, y0, x0 + PITCH, y0 + PITCH))
    return slots


def build(path, rules=RULES):
    """Write the pairs GDS to path and return its slots."""
    missing = [rule.name for rule in rules if rule.name not in DRAWINGS]
    if missing:
        raise RulePairError(f"no pair drawing for {', '.join(missing)}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP)
    slots = plan(rules)
    by_name = {rule.name: rule for rule in rules}
    for slot in slots:
        rule = by_name[slot.rule]
        canvas = Canvas(cell, slot.x0 + ORIGIN, slot.y0 + ORIGIN)
        DRAWINGS[rule.name](canvas, dimension(rule, slot.case))
        inner = Slot(slot.rule, slot.case, slot.x0 + MARGIN, slot.y0 + MARGIN,
                     slot.x1 - MARGIN, slot.y1 - MARGIN)
        if canvas.bounds is None or not inner.holds(*canvas.bounds):
            raise RulePairError(f"the {slot.case} drawing of {slot.rule} does not keep {MARGIN} um inside its slot")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return slots


# The kit's DRC

def run(folder=RUN_FOLDER):
    """Run the kit's DRC once on folder/pairs.gds and return its report files."""
    folder = Path(folder).resolve()
    gds = folder / "pairs.gds"
    if not gds.is_file():
        raise RulePairError(f"no pairs layout at {gds}")
    return [kitdrc.run(gds, TOP, folder / "drc", folder / "drc.log")]


# Reading the reports

@dataclass(frozen=True)
class Outcome:
    rule: str
    at_rules: frozenset
    under_rules: frozenset

    @property
    def at_clean(self):
        return not self.at_rules

    @property
    def caught(self):
        return self.rule in self.under_rules

    @property
    def missed(self):
        return not self.under_rules


def expected_flags(rule, also_flagged=ALSO_FLAGGED):
    return frozenset({rule, *also_flagged.get(rule, {})})


def judge(report_files, slots):
    """{rule: Outcome} from the kit's reports, each marker counted in the slot that holds it."""
    if not report_files:
        raise RulePairError("no DRC report to judge")
    flagged = {(slot.rule, slot.case): set() for slot in slots}
    for path in report_files:
        for category, bounds in read_markers(path):
            holders = [slot for slot in slots if slot.holds(*bounds)]
            if len(holders) != 1:
                raise RulePairError(f"a {category} marker at {bounds} lies in no single slot")
            flagged[(holders[0].rule, holders[0].case)].add(category)

    rules = dict.fromkeys(slot.rule for slot in slots)
    return {
        rule: Outcome(rule, frozenset(flagged[(rule, "at")]), frozenset(flagged[(rule, "under")]))
        for rule in rules
    }


def failures(outcomes, misses=MISSES, also_flagged=ALSO_FLAGGED):
    """What is wrong with a set of outcomes, as lines of text; empty when the pairs pass."""
    problems = []
    for rule, outcome in outcomes.items():
        if not outcome.at_clean:
            problems.append(f"{rule}: the at-value case is flagged by {', '.join(sorted(outcome.at_rules))}")
        expected = expected_flags(rule, also_flagged)
        if outcome.missed:
            if rule not in misses:
                problems.append(f"{rule}: the under case is not caught and is not a listed miss")
        elif outcome.under_rules != expected:
            problems.append(f"{rule}: the under case is flagged by {', '.join(sorted(outcome.under_rules))}"
                            f" where exactly {', '.join(sorted(expected))} is expected")
        elif rule in misses:
            problems.append(f"{rule}: listed as a miss but the under case is caught")
    for rule in sorted(set(misses) - set(outcomes)):
        problems.append(f"{rule}: listed as a miss but has no pair")
    for rule in sorted(set(also_flagged) - set(outcomes)):
        problems.append(f"{rule}: listed as also flagged but has no pair")
    return problems


def table(outcomes, seconds=None):
    lines = [f"{'rule':8} {'value':>7} {'section':7}  {'at value clean':16} under caught"]
    for rule, outcome in outcomes.items():
        entry = BY_NAME[rule]
        clean = "yes" if outcome.at_clean else "no: " + ", ".join(sorted(outcome.at_rules))
        others = sorted(outcome.under_rules - {rule})
        if outcome.missed:
            caught = "no (listed miss)" if rule in MISSES else "no"
        elif not outcome.caught:
            caught = "no: " + ", ".join(others)
        elif others:
            listed = outcome.under_rules == expected_flags(rule)
            caught = f"yes, also {', '.join(others)}" + (" (listed)" if listed else "")
        else:
            caught = "yes"
        lines.append(f"{rule:8} {entry.value:>7g} {entry.section:7}  {clean:16} {caught}")
    if seconds is not None:
        lines.append(f"DRC wall time {seconds:.0f} s")
    return "\n".join(lines)


def main():
    folder = RUN_FOLDER
    try:
        slots = build(folder / "pairs.gds")
        start = time.monotonic()
        reports = run(folder)
        seconds = time.monotonic() - start
        outcomes = judge(reports, slots)
    except RulePairError as problem:
        text = f"The rule pairs could not be judged: {problem}"
        problems = [text]
    else:
        problems = failures(outcomes)
        text = table(outcomes, seconds)
        if problems:
            text += "\n\nFailures:\n" + "\n".join(problems)
        else:
            text += "\n\nEvery pair passes."

    print(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text + "\n")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
