"""Our cells stacked across shared VDD and VSS rails at every site offset, through the kit's DRC.

Every ordered pair of our cells with an island cell in it meets across a shared
VDD rail and across a shared VSS rail, each cell both ways round, at every site
offset at which they overlap and two sites beyond. lumora.stacking keeps an
arrangement and its reflections in x and in the rail once, since the kit's deck
judges them alike, and packs what is left into the rows of two stacks, each of
our cells with kit neighbours on both sides. The stacks are laid out here, TVDD
pins strapped along every shared VSS rail, and the kit's DRC runs on both at
once, one core each; no marker may come back (density is not run).
"""

import os
from pathlib import Path

import gdstk
import pytest

from lumora import islands, kitdrc, library, stacking
from lumora.assembly import Placement, boundary, load, place
from lumora.layers import layer
from lumora.rules import rule
from lumora.template import HEIGHT, ISLAND_Y, METAL2_INSET, SITE, VDD_BAND

RUN_FOLDER = library.ROOT / "build" / "stackedrows"
NM = 1000
CELLS = tuple(library.catalogue())
ISLAND_CELLS = ("LUHDR_X4", "LURDFF_X1")
DRC_TIMEOUT = 600

# The kit cells whose wells reach furthest past their sides, each both ways round.
# The two 2.4 um cells come nine times as often as the two 8.16 um cells, which
# keeps the stacks short.
O21AI, NOR2B, DLHQ, SLGCP = "sg13g2_o21ai_1", "sg13g2_nor2b_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"
NARROW = ((O21AI, False), (NOR2B, False), (O21AI, True), (NOR2B, True), (O21AI, False), (NOR2B, True),
          (O21AI, True), (NOR2B, False), (O21AI, False))
NEIGHBOURS = NARROW + ((DLHQ, False),) + NARROW[::-1] + ((SLGCP, True),) + \
    NARROW + ((DLHQ, True),) + NARROW[::-1] + ((SLGCP, False),)
FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2")
ROW_SITES = 600

# A TVDD strap runs along each shared VSS rail, M2.a wide, and meets every TVDD pin
# of the two rows; the pins stop METAL2_INSET short of the rail.
STRAP_HALF = round(rule("M2.a") * NM) // 2


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def sources():
    folder = RUN_FOLDER / "cells"
    return [library.write_gds(name, folder) for name in CELLS] + [kit_gds()]


@pytest.fixture(scope="module")
def sites(sources):
    widths = {name: boundary(cell)[2] for name, cell in load(sources).items()}
    return {name: width // SITE for name, width in widths.items() if width % SITE == 0}


@pytest.fixture(scope="module")
def parts(sites):
    return stacking.Parts(CELLS, ISLAND_CELLS, NEIGHBOURS, {name: sites[name] for name in FILLERS})


@pytest.fixture(scope="module")
def stacks(parts, sites):
    return stacking.pack(parts, sites, row_sites=ROW_SITES)


def tvdd_pin(name):
    """(x0, x1) in nm of a cell's TVDD pin, or None for a cell without one."""
    cell = library.generate(name)
    labels = [label for label in cell.labels if (label.layer, label.texttype) == layer("Metal2.text")
              and label.text == "TVDD"]
    if not labels:
        return None
    number, datatype = layer("Metal2.pin")
    hits = [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == (number, datatype) and polygon.contain(labels[0].origin)]
    if len(hits) != 1:
        raise ValueError(f"{name} has {len(hits)} Metal2 pins under its TVDD label")
    (x0, _), (x1, _) = hits[0]
    return round(x0 * NM), round(x1 * NM)


def metal2(x0, y0, x1, y1):
    number, datatype = layer("Metal2.drawing")
    return gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM), layer=number, datatype=datatype)


def straps(rows, sites, pins):
    """A Metal2 strap along every shared VSS rail, with a stub to each TVDD pin of the two rows."""
    shapes = []
    for index in range(1, len(rows) - 1, 2):
        rail = (index + 1) * HEIGHT
        stubs = []
        for row, below in ((rows[index], True), (rows[index + 1], False)):
            for item in row:
                pin = pins.get(item.cell)
                if pin is None:
                    continue
                width = sites[item.cell] * SITE
                x0, x1 = (width - pin[1], width - pin[0]) if item.mirror else pin
                left = item.x * SITE + x0
                right = item.x * SITE + x1
                low, high = (rail - METAL2_INSET, rail) if below else (rail, rail + METAL2_INSET)
                stubs.append(metal2(left, low, right, high))
                shapes.append(stubs[-1])
        if stubs:
            left = min(stub.bounding_box()[0][0] for stub in stubs)
            right = max(stub.bounding_box()[1][0] for stub in stubs)
            shapes.append(metal2(round(left * NM), rail - STRAP_HALF, round(right * NM), rail + STRAP_HALF))
    return shapes


def placements(rows):
    return [Placement(item.cell, item.x * SITE / NM, index * HEIGHT / NM, flip=index % 2 == 1, mirror=item.mirror)
            for index, row in enumerate(rows) for item in row]


@pytest.fixture(scope="module")
def drc(stacks, sites, sources):
    """Both stacks laid out, and the kit's DRC on them side by side."""
    pins = {name: tvdd_pin(name) for name in CELLS}
    pins = {name: pin for name, pin in pins.items() if pin is not None}
    layouts = []
    for number, rows in enumerate(stacks):
        top = f"stackedrows_{number}"
        path = place(RUN_FOLDER / f"{top}.gds", top, placements(rows), sources, shapes=straps(rows, sites, pins))
        layouts.append((path, top, rows))
    markers = kitdrc.markers_side_by_side([(path, top) for path, top, _ in layouts], DRC_TIMEOUT)
    return [(path, top, rows, found) for (path, top, rows), found in zip(layouts, markers)]


def under(bounds, rows, sites):
    """The cells of the rows that a marker touches, as text."""
    x = (bounds[0] + bounds[2]) / 2 * NM / SITE
    names = []
    for index in range(len(rows)):
        if (index + 1) * HEIGHT < bounds[1] * NM - 500 or index * HEIGHT > bounds[3] * NM + 500:
            continue
        for item in rows[index]:
            if item.x <= x <= item.x + sites[item.cell]:
                names.append(f"{item.cell}{' mirrored' if item.mirror else ''} in row {index}")
    return ", ".join(names) or "no cell"


def listed(top, rows, markers, sites):
    return "; ".join(f"{category} at {bounds} in {top}, over {under(bounds, rows, sites)}"
                     for category, bounds in markers[:20])


# The arrangement

def test_every_needed_meeting_is_in_the_stacks(stacks, sites):
    missing = stacking.needed(CELLS, ISLAND_CELLS, sites) - stacking.placed(stacks, sites, CELLS)
    assert not missing, stacking.missing(missing)


def test_every_cell_has_kit_neighbours_on_both_sides(stacks, sites):
    kit = {name for name, _ in NEIGHBOURS}
    for rows in stacks:
        for row in rows:
            for before, item, after in zip(row, row[1:], row[2:]):
                if item.cell in CELLS:
                    assert before.cell in kit and before.x + sites[before.cell] == item.x, item
                    assert after.cell in kit and item.x + sites[item.cell] == after.x, item


# The kit's DRC

def test_stacked_rows_pass_the_kit_drc(drc, sites):
    problems = [listed(top, rows, markers, sites) for _, top, rows, markers in drc if markers]
    assert not problems, "; ".join(problems)


def test_islands_keep_nw_b1_from_every_vdd_well(drc):
    """The least distance from an island to a VDD well, written to margins.txt.

    By hand: the VDD band starts at y 3.39 um and the island ends at y 1.59 um, so
    an island under its own band is 1.80 um from it, NW.b1 with no margin.
    """
    lines = ["# least distance from an island to a VDD well in the stacked rows, by lumora.islands"]
    least = {}
    for path, top, _, _ in drc:
        for name, (distance, box) in islands.least_distances(path, top, ISLAND_CELLS).items():
            lines.append(f"{top} {name} {distance:.3f} um at {box}")
            least[name] = min(least.get(name, distance), distance)
    (RUN_FOLDER / "margins.txt").write_text("\n".join(lines) + "\n")
    by_hand = (VDD_BAND[0] - ISLAND_Y[1]) / NM
    assert by_hand == pytest.approx(rule("NW.b1"))
    for name, distance in least.items():
        assert distance >= rule("NW.b1") - 1e-9, f"{name}: {distance:.3f} um"
        assert distance == pytest.approx(by_hand, abs=1e-6), f"{name}: {distance:.3f} um"
