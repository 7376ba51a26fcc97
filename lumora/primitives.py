"""Drawing primitives in integer nanometres: shapes, contacts, vias, MOS strips and pins."""

from dataclasses import dataclass, field

import gdstk

from lumora.layers import layer
from lumora.rules import rule

NM = 1000


def nm(value_um):
    """A rule value in um as whole nanometres."""
    return int(round(value_um * NM))


CONT = nm(rule("Cnt.a"))
CONT_SPACE = nm(rule("Cnt.b"))
CONT_IN_ACTIV = nm(rule("Cnt.c"))
CONT_IN_POLY = nm(rule("Cnt.d"))
POLY_CONT_TO_ACTIV = nm(rule("Cnt.e"))
CONT_TO_GATE = nm(rule("Cnt.f"))
M1_END = nm(rule("M1.c1"))
M1_WIDTH = nm(rule("M1.a"))
M1_SPACE = nm(rule("M1.b"))
VIA1 = nm(rule("V1.a"))
VIA1_IN_M1 = nm(rule("V1.c1"))
VIA1_IN_M2 = nm(rule("M2.c1"))
M2_WIDTH = nm(rule("M2.a"))
GATE_LENGTH = nm(rule("Gat.a"))
GATE_SPACE = nm(rule("Gat.b"))
ENDCAP = nm(rule("Gat.c"))
ACTIV_SPACE = nm(rule("Act.b"))

# A contacted source or drain between two gates, and the diffusion past an end contact
CONTACTED_GAP = 2 * CONT_TO_GATE + CONT
END_DIFFUSION = CONT_TO_GATE + CONT + CONT_IN_ACTIV
POLY_PAD = CONT + 2 * CONT_IN_POLY


class Drawing:
    """A gdstk cell drawn in nanometres, with layers by kit name."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell.name}: empty {name} box ({x0}, {y0}, {x1}, {y1})")
        number, datatype = layer(name)
        self.cell.add(gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM), layer=number, datatype=datatype))

    def polygon(self, name, points):
        number, datatype = layer(name)
        self.cell.add(gdstk.Polygon([(x / NM, y / NM) for x, y in points], layer=number, datatype=datatype))

    def label(self, name, text, x, y):
        number, datatype = layer(name)
        self.cell.add(gdstk.Label(text, (x / NM, y / NM), layer=number, texttype=datatype))

    def contact(self, x, y):
        """One Cont centred on (x, y)."""
        half = CONT // 2
        self.rect("Cont.drawing", x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        half = VIA1 // 2
        self.rect("Via1.drawing", x - half, y - half, x + half, y + half)

    def metal1(self, x0, y0, x1, y1):
        self.rect("Metal1.drawing", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.rect("GatPoly.drawing", x0, y0, x1, y1)

    def poly_contact(self, x, y, horizontal=True):
        """Poly pad with one Cont and Metal1 over it, centred on (x, y)."""
        half = POLY_PAD // 2
        self.poly(x - half, y - half, x + half, y + half)
        self.contact(x, y)
        self.metal1_over_contact(x, y, horizontal)

    def metal1_over_contact(self, x, y, horizontal=True):
        half = CONT // 2
        if horizontal:
            self.metal1(x - half - M1_END, y - half, x + half + M1_END, y + half)
        else:
            self.metal1(x - half, y - half - M1_END, x + half, y + half + M1_END)

    def via1_stack(self, x, y):
        """Via1 with Metal1 and Metal2 landing pads, endcaps along y."""
        half = VIA1 // 2
        self.via1(x, y)
        self.metal1(x - half - nm(rule("V1.c")), y - half - VIA1_IN_M1, x + half + nm(rule("V1.c")), y + half + VIA1_IN_M1)
        side = max(nm(rule("M2.c")), (M2_WIDTH - VIA1) // 2)
        self.rect("Metal2.drawing", x - half - side, y - half - VIA1_IN_M2, x + half + side, y + half + VIA1_IN_M2)

    def pin(self, metal, text, x0, y0, x1, y1, label_at=None):
        """A pin shape on METAL.pin over METAL.drawing, labelled on METAL.text."""
        self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        x, y = label_at or ((x0 + x1) // 2, (y0 + y1) // 2)
        self.label(f"{metal}.text", text, x, y)


@dataclass(eq=False)
class Strip:
    """Positions along one diffusion strip: gate centres and contact columns by name."""
    gates: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    x0: int = 0
    x1: int = 0
    y0: int = 0
    y1: int = 0


def contact_rows(y0, y1):
    """Centres of the Cont column that fits a diffusion from y0 to y1."""
    usable = y1 - y0 - 2 * CONT_IN_ACTIV
    if usable < CONT:
        raise ValueError(f"diffusion of {y1 - y0} nm is too narrow for a contact")
    count = 1 + (usable - CONT) // (CONT + CONT_SPACE)
    span = count * CONT + (count - 1) * CONT_SPACE
    first = y0 + (y1 - y0 - span) // 2 + CONT // 2
    return [first + index * (CONT + CONT_SPACE) for index in range(count)]


def mos_strip(drawing, x, y0, width, items, poly_down=None, poly_up=None, contact_span=None):
    """Draw a diffusion strip from x along +x.

    items is a sequence of ("c", name) for a contacted node, ("u", name) or
    ("u", name, gap) for an uncontacted one and ("g", name) for a gate. The strip starts and ends on a
    contacted node. poly_down and poly_up give, per gate name, the y to which its
    poly runs past the strip (default: the endcap). contact_span gives, per node,
    the (y0, y1) of its contacts' Metal1 when it must reach past the diffusion.
    """
    poly_down, poly_up, contact_span = poly_down or {}, poly_up or {}, contact_span or {}
    y1 = y0 + width
    strip = Strip(x0=x, y0=y0, y1=y1)
    last_contacted = False
    rows = contact_rows(y0, y1)
    edge = None
    gap = GATE_SPACE
    for kind, name, *length in items:
        if kind == "g":
            left = edge + CONT_TO_GATE if last_contacted else edge + gap
            strip.gates[name] = left + GATE_LENGTH // 2
            low = poly_down.get(name, y0 - ENDCAP)
            high = poly_up.get(name, y1 + ENDCAP)
            drawing.poly(left, min(low, y0 - ENDCAP), left + GATE_LENGTH, max(high, y1 + ENDCAP))
            edge, last_contacted = left + GATE_LENGTH, False
        elif kind == "c":
            centre = x if edge is None else edge + CONT_TO_GATE + CONT // 2
            strip.contacts[name] = centre
            for row in rows:
                drawing.contact(centre, row)
            low, high = contact_span.get(name, (rows[0] - CONT // 2 - M1_END, rows[-1] + CONT // 2 + M1_END))
            drawing.metal1(centre - CONT // 2, low, centre + CONT // 2, high)
            edge, last_contacted = centre + CONT // 2, True
        elif kind == "u":
            gap = max(GATE_SPACE, *length) if length else GATE_SPACE
            last_contacted = False
        else:
            raise ValueError(f"unknown strip item {kind}")
    first_kind, last_kind = items[0][0], items[-1][0]
    if first_kind != "c" or last_kind != "c":
        raise ValueError("a strip must start and end on a contacted node")
    start = x - CONT // 2 - CONT_IN_ACTIV
    end = edge + CONT_IN_ACTIV
    strip.x0, strip.x1 = start, end
    drawing.rect("Activ.drawing", start, y0, end, y1)
    return strip


def widths(sizes, *devices):
    """One width in nm for devices that share a diffusion strip."""
    found = {nm(sizes[device]) for device in devices}
    if len(found) != 1:
        raise ValueError(f"{', '.join(devices)} share a strip and must have one width, not {sorted(found)}")
    return found.pop()


def metal1_column(drawing, x, y0, y1, width=CONT):
    drawing.metal1(x - width // 2, y0, x + width // 2, y1)


def single_contact_span(low, width):
    """Metal1 over the one Cont of a diffusion from low to low + width."""
    middle = low + width // 2
    return middle - CONT // 2 - M1_END, middle + CONT // 2 + M1_END


ACTIV_PAST_GATE = nm(rule("Act.c"))


def stepped_strip(drawing, items, low=None, high=None, poly_down=None, poly_up=None, contact_span=None):
    """Draw a diffusion strip whose gates may differ in width, at given x positions.

    items is a sequence of ("c", name, x) for a contacted node and ("g", name, x, width)
    for a gate; two gates in a row share an uncontacted node, which must keep one width.
    Widths line up on low (an NMOS strip, bottom edge) or on high (a PMOS strip, top
    edge). A node's contacts fit its narrower side, and the diffusion steps at its centre.
    """
    if (low is None) == (high is None):
        raise ValueError("a stepped strip lines up on exactly one of low and high")
    poly_down, poly_up, contact_span = poly_down or {}, poly_up or {}, contact_span or {}
    if items[0][0] != "c" or items[-1][0] != "c":
        raise ValueError("a strip must start and end on a contacted node")

    def edges(width):
        return (low, low + width) if low is not None else (high - width, high)

    strip = Strip()
    gates = [index for index, item in enumerate(items) if item[0] == "g"]
    bottoms, tops = [], []
    for index in gates:
        _, name, x, width = items[index]
        before, after = items[index - 1], items[index + 1]
        left = before[2] if before[0] == "c" else (before[2] + x) // 2
        right = after[2] if after[0] == "c" else (after[2] + x) // 2
        if before[0] == "c" and x - before[2] < CONT // 2 + CONT_TO_GATE + GATE_LENGTH // 2:
            raise ValueError(f"gate {name} is too close to contact {before[1]}")
        if before[0] == "g":
            if x - before[2] < GATE_LENGTH + GATE_SPACE:
                raise ValueError(f"gates {before[1]} and {name} are too close")
            if before[3] != width:
                raise ValueError(f"gates {before[1]} and {name} share an uncontacted node and must have one width")
        if after[0] == "c" and after[2] - x < CONT // 2 + CONT_TO_GATE + GATE_LENGTH // 2:
            raise ValueError(f"gate {name} is too close to contact {after[1]}")
        if index == 1:
            left -= CONT // 2 + CONT_IN_ACTIV
        elif before[0] == "c" and width > items[index - 2][3]:
            left = min(left, x - GATE_LENGTH // 2 - ACTIV_PAST_GATE)
        if index == len(items) - 2:
            right += CONT // 2 + CONT_IN_ACTIV
        elif after[0] == "c" and width > items[index + 2][3]:
            right = max(right, x + GATE_LENGTH // 2 + ACTIV_PAST_GATE)
        y0, y1 = edges(width)
        drawing.rect("Activ.drawing", left, y0, right, y1)
        bottoms.append(y0)
        tops.append(y1)
        strip.gates[name] = x
        drawing.poly(x - GATE_LENGTH // 2, min(poly_down.get(name, y0 - ENDCAP), y0 - ENDCAP),
                     x + GATE_LENGTH // 2, max(poly_up.get(name, y1 + ENDCAP), y1 + ENDCAP))

    for index, item in enumerate(items):
        if item[0] != "c":
            continue
        _, name, x = item
        neighbours = [items[other][3] for other in (index - 1, index + 1) if 0 <= other < len(items)]
        rows = contact_rows(*edges(min(neighbours)))
        for row in rows:
            drawing.contact(x, row)
        strip.contacts[name] = x
        y0, y1 = contact_span.get(name, (rows[0] - CONT // 2 - M1_END, rows[-1] + CONT // 2 + M1_END))
        drawing.metal1(x - CONT // 2, y0, x + CONT // 2, y1)

    strip.x0 = items[0][2] - CONT // 2 - CONT_IN_ACTIV
    strip.x1 = items[-1][2] + CONT // 2 + CONT_IN_ACTIV
    strip.y0, strip.y1 = min(bottoms), max(tops)
    return strip


def poly_bar(drawing, x, levels):
    """A vertical poly jumper at x with a contacted pad at each level; pads one level apart merge."""
    half = POLY_PAD // 2
    levels = sorted(levels)
    drawing.poly(x - GATE_LENGTH // 2, levels[0], x + GATE_LENGTH // 2, levels[-1])
    for level in levels:
        drawing.poly_contact(x, level)
    for lower, upper in zip(levels, levels[1:]):
        if upper - lower - 2 * half < GATE_SPACE:
            drawing.poly(x - half, lower, x + half, upper)
