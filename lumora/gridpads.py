"""Metal2 pads of the power grid's via stacks on the rails, and their clearance to a cell's Metal2."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from lumora.layers import layer
from lumora.rules import rule

NM = 1000


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    dbu_per_um: int
    core: tuple
    rows: tuple
    vias: dict


@dataclass(frozen=True)
class Pad:
    """Metal2 box and Via1 cuts of one via stack on a rail, in nm."""
    net: str
    box: tuple
    cuts: tuple

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def middle(self):
        return (self.box[1] + self.box[3]) / 2


def numbers(fields, count, line):
    if len(fields) != count:
        raise GridError(f"grid line '{line}' needs {count} numbers")
    try:
        return tuple(int(field) for field in fields)
    except ValueError as problem:
        raise GridError(f"grid line '{line}' has a field that is no whole number") from problem


def read_grid(path):
    """The rows and via boxes that the grid script wrote; any other line, or no END, raises."""
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no grid listing {path}")
    dbu, core, rows, vias, ended = None, None, [], {}, False
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if ended:
            raise GridError(f"{path}: '{line}' follows END")
        if not fields:
            continue
        kind = fields[0]
        if kind == "DBU":
            dbu = numbers(fields[1:], 1, line)[0]
        elif kind == "CORE":
            core = numbers(fields[1:], 4, line)
        elif kind == "ROW":
            rows.append(numbers(fields[1:], 4, line))
        elif kind == "VIA" and len(fields) == 8:
            index, net, name = fields[1:4]
            vias.setdefault(index, []).append((net, name, numbers(fields[4:], 4, line)))
        elif kind == "END" and len(fields) == 1:
            ended = True
        else:
            raise GridError(f"{path}: unreadable line '{line}'")
    if not ended:
        raise GridError(f"{path} ends before END, so the grid script stopped early")
    if dbu is None or core is None or not rows or not vias:
        raise GridError(f"{path} lacks its DBU, CORE, ROW or VIA lines")
    return Grid(dbu, core, tuple(rows), vias)


def rail_pads(grid):
    """Every Metal1-to-Metal2 via of the grid as a Pad, its Metal2 the union over the whole stack."""
    scale = NM / grid.dbu_per_um
    metal2 = db.Region()
    for boxes in grid.vias.values():
        for _, name, box in boxes:
            if name == "Metal2":
                metal2.insert(db.Box(*box))
    metal2.merge()

    pads = []
    for index, boxes in grid.vias.items():
        cuts = [box for _, name, box in boxes if name == "Via1"]
        if not cuts:
            continue
        nets = {net for net, _, _ in boxes}
        own = [box for _, name, box in boxes if name == "Metal2"]
        if len(nets) != 1 or len(own) != 1:
            raise GridError(f"via {index} of the grid has nets {sorted(nets)} and {len(own)} Metal2 boxes")
        stack = list(metal2.interacting(db.Region(db.Box(*own[0]))).each())
        if len(stack) != 1 or not stack[0].is_box():
            raise GridError(f"the Metal2 of via {index} is not one rectangle")
        outline = stack[0].bbox()
        box = tuple(round(value * scale) for value in (outline.left, outline.bottom, outline.right, outline.top))
        pads.append(Pad(nets.pop(), box, tuple(tuple(round(value * scale) for value in cut) for cut in cuts)))
    if not pads:
        raise GridError("the grid has no via from Metal1 to Metal2")
    return pads


def pad_reach(grid):
    """How far a rail pad reaches past the row edge it sits on, in nm; pads of two heights raise."""
    scale = NM / grid.dbu_per_um
    edges = {round(row[1] * scale) for row in grid.rows} | {round(row[3] * scale) for row in grid.rows}
    pads = rail_pads(grid)
    heights = {pad.height for pad in pads}
    if len(heights) != 1:
        raise GridError(f"the rail pads have several heights, {sorted(heights)} nm")
    off = [pad for pad in pads if pad.middle not in edges]
    if off:
        raise GridError(f"{len(off)} rail pads are not centred on a row edge, the first at {off[0].box}")
    return heights.pop() // 2


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GridError(f"can't read the layout {path}: {problem}") from problem
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GridError(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu * NM - 1) > 1e-9:
        raise GridError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, tops[0]


def nets_of(layout, top, metal):
    """[(merged polygon, set of label names)] of one metal, flattened."""
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer(f"{metal}.drawing")))).merged()
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*layer(f"{metal}.text"))))
    named = []
    for polygon in shapes.each():
        inside = texts.interacting(db.Region(polygon))
        named.append((polygon, {text.string for text in inside.each()}))
    return named


def pad_clashes(path, pads):
    """Places where a pad touches Metal2 of another net or comes closer than M2.b, as lines of text.

    A pad takes the net of the labelled Metal1 rail under its middle. A Metal2 shape
    takes the nets of the labels on it, and an unlabelled one counts as another net.
    """
    layout, top = read_layout(path)
    rails = nets_of(layout, top, "Metal1")
    metal2 = nets_of(layout, top, "Metal2")
    space = round(rule("M2.b") * NM)
    problems = []
    for pad in pads:
        middle = db.Point((pad.box[0] + pad.box[2]) // 2, round(pad.middle))
        under = [names for polygon, names in rails if polygon.inside(middle)]
        if len(under) != 1 or len(under[0]) != 1:
            raise GridError(f"the pad at {pad.box} lies on no single labelled Metal1 rail")
        net = next(iter(under[0]))
        if net != pad.net:
            raise GridError(f"the {pad.net} pad at {pad.box} lies on the {net} rail")
        region = db.Region(db.Box(*pad.box))
        for polygon, names in metal2:
            if names == {net}:
                continue
            other = db.Region(polygon)
            label = "/".join(sorted(names)) or "unlabelled"
            if not region.interacting(other).is_empty():
                problems.append(f"{net} pad at {pad.box} shorts to {label} Metal2 at {polygon.bbox()}")
                continue
            for pair in region.separation_check(other, space).each():
                problems.append(f"{net} pad at {pad.box} is {pair.distance() / NM:.3f} um from {label} Metal2 "
                                f"at {polygon.bbox()}, under M2.b {rule('M2.b')} um")
    return problems
