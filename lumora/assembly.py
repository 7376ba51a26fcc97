"""Cells from several GDS files placed side by side in one top cell, for abutment checks."""

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from lumora.layers import layer

NM = 1000


class AssemblyError(Exception):
    pass


@dataclass(frozen=True)
class Placement:
    """One cell whose prBoundary gets its lower left corner at (x, y) in um.

    flip mirrors the cell about the x axis, as in a row that shares the rail of
    the row below it; mirror swaps its left and right sides.
    """

    cell: str
    x: float
    y: float
    flip: bool = False
    mirror: bool = False


def load(sources):
    """{name: gdstk cell} of every cell in the GDS files, each name from one file only."""
    cells, origin = {}, {}
    for source in sources:
        source = Path(source)
        if not source.is_file():
            raise AssemblyError(f"no layout {source}")
        try:
            library = gdstk.read_gds(str(source))
        except Exception as problem:
            raise AssemblyError(f"can't read the layout {source}: {problem}") from problem
        for cell in library.cells:
            if cell.name in cells:
                raise AssemblyError(f"cell {cell.name} is in both {origin[cell.name]} and {source}")
            cells[cell.name] = cell
            origin[cell.name] = source
    return cells


def boundary(cell):
    """(x0, y0, x1, y1) of a cell's prBoundary in nm."""
    number, datatype = layer("prBoundary.boundary")
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]
    if len(boxes) != 1:
        raise AssemblyError(f"cell {cell.name} has {len(boxes)} prBoundary shapes, not one")
    (x0, y0), (x1, y1) = boxes[0]
    return tuple(round(value * NM) for value in (x0, y0, x1, y1))


def reference(cell, placement):
    """The gdstk reference that puts cell where placement asks."""
    x0, y0, x1, y1 = boundary(cell)

    # gdstk reflects about the x axis first, then rotates, so a mirror is a reflection turned by half a turn.
    reflect = placement.flip != placement.mirror
    rotation = math.pi if placement.mirror else 0.0
    sign_x = -1 if placement.mirror else 1
    sign_y = -1 if placement.flip else 1
    left = min(sign_x * x0, sign_x * x1)
    bottom = min(sign_y * y0, sign_y * y1)

    origin = (round(placement.x * NM) - left, round(placement.y * NM) - bottom)
    return gdstk.Reference(cell, (origin[0] / NM, origin[1] / NM), rotation=rotation, x_reflection=reflect)


def place(path, top, placements, sources, shapes=()):
    """Write a GDS at path whose top cell holds the placements and the extra shapes."""
    cells = load(sources)
    if top in cells:
        raise AssemblyError(f"the top cell name {top} is taken by a placed cell")
    library = gdstk.Library(top, unit=1e-6, precision=1e-9)
    assembly = library.new_cell(top)

    used = {}
    for placement in placements:
        if placement.cell not in cells:
            raise AssemblyError(f"no source layout holds cell {placement.cell}")
        cell = cells[placement.cell]
        assembly.add(reference(cell, placement))
        used[cell.name] = cell
        for child in cell.dependencies(True):
            used[child.name] = child
    library.add(*used.values())
    for shape in shapes:
        assembly.add(shape)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
