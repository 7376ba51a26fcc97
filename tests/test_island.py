import itertools
import os
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from lumora import islands, kitdrc, library
from lumora.assembly import AssemblyError, Placement, boundary, load, place, reference
from lumora.gridpads import GridError, read_layout
from lumora.cells.header import TVDD_TRACK
from lumora.cells.shifter import VDDL_TRACK
from lumora.layers import layer
from lumora.kitdrc import DrcError, read_markers
from lumora.rules import rule
from lumora.template import HEIGHT, ISLAND_SIDE, METAL2_INSET, track

RUN_FOLDER = library.ROOT / "build" / "islandtest"
NM = 1000
HEADER = "LUHDR_X4"
FLOP = "LURDFF_X1"
ISLAND_CELLS = (HEADER, FLOP)
SHIFTER = "LUSHRCC_X1"
NEIGHBOURS = ("sg13g2_o21ai_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1")
ROW_BELOW = ("sg13g2_dlhq_1", "sg13g2_decap_8", "sg13g2_slgcp_1", "sg13g2_decap_4", "sg13g2_o21ai_1")
ROW_ABOVE = ("sg13g2_decap_4", "sg13g2_o21ai_1", "sg13g2_slgcp_1", "sg13g2_decap_8", "sg13g2_dlhq_1")
FILLERS = ("sg13g2_fill_2", "sg13g2_fill_1")

# Regions lie 40 um apart along x, well past NW.b1 and the 20 um latch-up reach.
SPACING = 40000


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def sources():
    folder = RUN_FOLDER / "cells"
    return [library.write_gds(HEADER, folder), library.write_gds(FLOP, folder), library.write_gds(SHIFTER, folder),
            kit_gds()]


@pytest.fixture(scope="module")
def widths(sources):
    return {name: boundary(cell)[2] for name, cell in load(sources).items()}


# Placing cells

@pytest.mark.parametrize("flip, mirror", [(False, False), (True, False), (False, True), (True, True)])
def test_placement_puts_the_boundary_corner_at_its_origin(sources, flip, mirror):
    name = "sg13g2_o21ai_1"
    placed = reference(load(sources)[name], Placement(name, 1.0, 2.0, flip=flip, mirror=mirror))

    def extent(name):
        number, datatype = layer(name)
        (x0, y0), (x1, y1) = gdstk.Polygon(
            [point for shape in placed.get_polygons(layer=number, datatype=datatype) for point in shape.points]
        ).bounding_box()
        return [round(value, 3) for value in (x0, y0, x1, y1)]

    x0, y0, x1, y1 = extent("prBoundary.boundary")
    assert (x0, y0, x1, y1) == (1.0, 2.0, 3.4, 5.78)
    well = extent("NWell.drawing")
    assert round(x0 - well[0], 3) == (0.29 if mirror else 0.24)
    assert round(well[2] - x1, 3) == (0.24 if mirror else 0.29)
    assert round(y0 - well[1] if flip else well[3] - y1, 3) == 0.39


def test_unknown_or_doubled_cells_raise(sources, tmp_path):
    with pytest.raises(AssemblyError):
        place(tmp_path / "unknown.gds", "top", [Placement("nokit_inv_1", 0, 0)], sources)
    with pytest.raises(AssemblyError):
        load([kit_gds(), kit_gds()])
    with pytest.raises(AssemblyError):
        load([tmp_path / "absent.gds"])


# Placing rows

def row(items, x, y, widths, flip=False):
    """Placements of (cell, mirror) items abutted from x to the right, and the x where the row ends."""
    placements = []
    for name, mirror in items:
        placements.append(Placement(name, x / NM, y / NM, flip=flip, mirror=mirror))
        x += widths[name]
    return placements, x


def filled(pattern, span, widths):
    """Kit cells from pattern in turn, closed with fillers, exactly span nm wide."""
    items, used = [], 0
    for name in itertools.cycle(pattern):
        if used + widths[name] > span:
            break
        items.append(name)
        used += widths[name]
    for filler in FILLERS:
        while used + widths[filler] <= span:
            items.append(filler)
            used += widths[filler]
    if used != span:
        raise ValueError(f"fillers can't close a row of {span} nm")
    return [(name, False) for name in items]


def metal2(x0, y0, x1, y1):
    number, datatype = layer("Metal2.drawing")
    return gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM), layer=number, datatype=datatype)


def island_row(x, widths):
    """Island cells between the kit neighbours, both ways round, with kit rows above and below."""
    middle = [(HEADER, False)]
    for name in NEIGHBOURS:
        for mirror in (False, True):
            middle += [(name, mirror), (FLOP, False), (name, mirror), (HEADER, False)]
    placements, end = row(middle, x, 0, widths)
    below, _ = row(filled(ROW_BELOW, end - x, widths), x, -HEIGHT, widths, flip=True)
    above, _ = row(filled(ROW_ABOVE, end - x, widths), x, HEIGHT, widths, flip=True)

    islands = [(round(p.x * NM) + ISLAND_SIDE, round(p.x * NM) + widths[HEADER] - ISLAND_SIDE)
               for p in placements if p.cell == HEADER]
    decaps = [(round(p.x * NM), round(p.x * NM) + widths[p.cell]) for p in below if "decap" in p.cell]
    if not any(low < high_island and high > low_island for low, high in decaps for low_island, high_island in islands):
        raise ValueError("no decap cell lies under an island")
    return placements + below + above


def tvdd_track(name):
    """x of a cell's TVDD Metal2 pin, in nm from its origin."""
    number, datatype = layer("Metal2.pin")
    pins = [polygon.bounding_box() for polygon in library.generate(name).polygons
            if (polygon.layer, polygon.datatype) == (number, datatype)]
    if len(pins) != 1:
        raise ValueError(f"{name} has {len(pins)} Metal2 pins, not one")
    (x0, _), (x1, _) = pins[0]
    return round((x0 + x1) / 2 * NM)


def facing_headers(x, strapped=True, upper=HEADER, lower=HEADER):
    """Two island cells across a shared VSS rail, TVDD pins joined over the rail when strapped."""
    placements = [Placement(upper, x / NM, 0), Placement(lower, x / NM, -HEIGHT / NM, flip=True)]
    pins = sorted((x + tvdd_track(upper), x + tvdd_track(lower)))
    half = round(rule("M2.a") * NM) // 2
    strap = metal2(pins[0] - half, -2 * METAL2_INSET, pins[1] + half, 2 * METAL2_INSET)
    return placements, [strap] if strapped else []


def stacked_supplies(x, lower=HEADER):
    """A shifter over a flipped island cell, VDDL and TVDD pins on one Metal2 track."""
    return [Placement(SHIFTER, x / NM, 0),
            Placement(lower, (x + track(VDDL_TRACK) - tvdd_track(lower)) / NM, -HEIGHT / NM, flip=True)]


@dataclass(frozen=True)
class Area:
    name: str
    x0: int
    x1: int

    def holds(self, left, right):
        return self.x0 <= round(left * NM) and round(right * NM) <= self.x1


def clean_layout(sources, widths):
    """Every arrangement that must pass the kit's DRC, with the area each one takes."""
    placements = island_row(0, widths)
    end = max(round(p.x * NM) + widths[p.cell] for p in placements)
    areas = [Area("island row", -SPACING // 2, end + SPACING // 2)]

    x = end + SPACING
    straps = []
    for name, upper, lower in (("strapped headers", HEADER, HEADER), ("strapped flops", FLOP, FLOP),
                               ("strapped header over flop", HEADER, FLOP)):
        pair, strap = facing_headers(x, upper=upper, lower=lower)
        placements += pair
        straps += strap
        span = max(widths[upper], widths[lower])
        areas.append(Area(name, x - SPACING // 2, x + span + SPACING // 2))
        x += span + SPACING

    for name, lower in (("stacked supplies", HEADER), ("stacked flop supplies", FLOP)):
        shift = x - min(0, track(VDDL_TRACK) - tvdd_track(lower))
        stacked = stacked_supplies(shift, lower)
        placements += stacked
        left = min(round(p.x * NM) for p in stacked)
        right = max(round(p.x * NM) + widths[p.cell] for p in stacked)
        areas.append(Area(name, left - SPACING // 2, right + SPACING // 2))
        x = right + SPACING

    path = place(RUN_FOLDER / "clean.gds", "islandtest_clean", placements, sources, shapes=straps)
    return path, areas


def failing_layout(sources, widths):
    """Two facing headers without the strap, and a kit cell pushed into a header."""
    placements, _ = facing_headers(0, strapped=False)
    areas = [Area("unstrapped headers", -SPACING // 2, widths[HEADER] + SPACING // 2)]

    x = widths[HEADER] + SPACING
    neighbour = "sg13g2_o21ai_1"
    placements += [Placement(HEADER, x / NM, 0), Placement(neighbour, (x - widths[neighbour] + TOO_CLOSE) / NM, 0)]
    areas.append(Area("too close", x - SPACING // 2, x + widths[HEADER] + SPACING // 2))

    path = place(RUN_FOLDER / "failing.gds", "islandtest_failing", placements, sources)
    return path, areas


# The neighbour overlaps the header by this much, so its well comes 20 nm closer
# to the island than abutment allows.
TOO_CLOSE = 20


# The kit's DRC

DRC_TIMEOUT = 300


def by_area(markers, areas):
    """{area name: [(rule, bounds)]}; a marker outside every area raises."""
    found = {area.name: [] for area in areas}
    for category, bounds in markers:
        holders = [area for area in areas if area.holds(bounds[0], bounds[2])]
        if len(holders) != 1:
            raise DrcError(f"a {category} marker at {bounds} lies in no single area")
        found[holders[0].name].append((category, bounds))
    return found


@pytest.fixture(scope="module")
def drc(sources, widths):
    """Both layouts and their DRC runs, side by side on two cores."""
    clean, clean_areas = clean_layout(sources, widths)
    failing, failing_areas = failing_layout(sources, widths)
    results = kitdrc.markers_side_by_side([(clean, "islandtest_clean"), (failing, "islandtest_failing")],
                                          DRC_TIMEOUT)
    return {"clean": (clean, by_area(results[0], clean_areas)),
            "failing": (failing, by_area(results[1], failing_areas))}


def listed(markers):
    return "; ".join(f"{category} at {bounds}" for category, bounds in markers)


# Island beside and below kit cells

def test_island_rows_pass_the_kit_drc(drc):
    _, areas = drc["clean"]
    assert not areas["island row"], listed(areas["island row"])


@pytest.mark.parametrize("area", ["strapped headers", "strapped flops", "strapped header over flop"])
def test_strapped_island_cells_pass_the_kit_drc(drc, area):
    _, areas = drc["clean"]
    assert not areas[area], listed(areas[area])


# Islands of two nets

def test_unstrapped_headers_are_flagged(drc):
    _, areas = drc["failing"]
    assert {category for category, _ in areas["unstrapped headers"]} == {"NW.b1"}, \
        listed(areas["unstrapped headers"])


# A well too close to the island

def test_kit_deck_on_a_well_too_close_to_the_island(drc):
    _, areas = drc["failing"]
    flagged = {category for category, _ in areas["too close"]}
    if "well_beside_island" in islands.KIT_DECK_MISSES:
        assert "NW.b1" not in flagged, "the kit's deck now catches this case: take it off KIT_DECK_MISSES"
    else:
        assert "NW.b1" in flagged, listed(areas["too close"])


def test_own_clearance_catches_a_well_too_close(drc):
    path, _ = drc["failing"]
    found = islands.clearances(path, "islandtest_failing", [HEADER])
    assert {name for name, _, _ in found} == {"NW.b1"}
    # sg13g2_o21ai_1's well ends 0.29 um past its side, so abutted it keeps 1.817 um
    # corner to corner and pushed in by 20 nm it comes to 1.797 um.
    assert min(distance for _, distance, _ in found) == pytest.approx(1.797, abs=1e-6)


def test_own_clearance_passes_the_abutted_rows(drc):
    path, _ = drc["clean"]
    assert islands.clearances(path, "islandtest_clean", ISLAND_CELLS) == []


def island_layout(path, others, other_well=((0, 0), (1, 1.2))):
    """An island cell at the origin and (cell, x, y) references beside it, as a layout."""
    library_ = gdstk.Library(unit=1e-6, precision=1e-9)
    number, datatype = layer("NWell.drawing")
    island = library_.new_cell("ISLAND")
    island.add(gdstk.rectangle((0, 0.39), (2, 1.59), layer=number, datatype=datatype))
    other = library_.new_cell("OTHER")
    other.add(gdstk.rectangle(*other_well, layer=number, datatype=datatype))
    top = library_.new_cell("TOP")
    top.add(gdstk.Reference(island, (0, 0)))
    for name, x, y in others:
        top.add(gdstk.Reference(island if name == "ISLAND" else other, (x, y)))
    library_.write_gds(path)
    return path


def well_pair(path, gap, other_is_island):
    """An island cell and another well gap nm to its right, as a two-cell layout."""
    return island_layout(path, [("ISLAND" if other_is_island else "OTHER", 2 + gap / NM, 0.5)])


@pytest.mark.parametrize("gap, other_is_island, expected", [
    (1800, False, set()), (1795, False, {"NW.b1"}), (0, False, {"NW.b1"}),
    (620, True, set()), (615, True, {"NW.b"}),
])
def test_clearance_limits(tmp_path, gap, other_is_island, expected):
    path = well_pair(tmp_path / "pair.gds", gap, other_is_island)
    assert {name for name, _, _ in islands.clearances(path, "TOP", ["ISLAND"])} == expected


@pytest.mark.parametrize("gap, expected", [(1795, set()), (1785, {"NW.b1"})])
def test_vdd_well_of_an_island_cell_is_not_an_island(tmp_path, gap, expected):
    """A kit well may abut an island cell's own VDD well, but not come near its island.

    The kit well on the right starts 0.16 um above the island, so a gap of 1.795 um
    is 1.802 um corner to corner and 1.785 um is 1.792 um.
    """
    library_ = gdstk.Library(unit=1e-6, precision=1e-9)
    number, datatype = layer("NWell.drawing")
    flop = library_.new_cell("FLOP")
    flop.add(gdstk.rectangle((0, 1.75), (4, 4.17), layer=number, datatype=datatype))
    flop.add(gdstk.rectangle((5.8, 0.39), (8, 1.59), layer=number, datatype=datatype))
    kit = library_.new_cell("KIT")
    kit.add(gdstk.rectangle((0, 1.75), (1, 4.17), layer=number, datatype=datatype))
    top = library_.new_cell("TOP")
    top.add(gdstk.Reference(flop, (0, 0)))
    top.add(gdstk.Reference(kit, (-1, 0)))
    top.add(gdstk.Reference(kit, (8 + gap / NM, 0)))
    path = tmp_path / "flop.gds"
    library_.write_gds(path)
    assert {name for name, _, _ in islands.clearances(path, "TOP", ["FLOP"])} == expected


def test_clearance_of_a_missing_or_garbled_layout_raises(tmp_path):
    with pytest.raises(islands.IslandError):
        islands.clearances(tmp_path / "none.gds", "TOP", ["ISLAND"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(islands.IslandError):
        islands.clearances(garbled, "TOP", ["ISLAND"])


def test_clearance_without_an_island_raises(tmp_path):
    path = well_pair(tmp_path / "pair.gds", 1800, False)
    with pytest.raises(islands.IslandError, match="no instance"):
        islands.clearances(path, "TOP", ["nokit_island"])
    with pytest.raises(islands.IslandError, match="no cell"):
        islands.clearances(path, "ELSEWHERE", ["ISLAND"])


# Markers by area

def test_marker_outside_every_area_raises():
    areas = [Area("left", 0, 10000), Area("right", 20000, 30000)]
    assert by_area([("NW.b1", (1.0, 0.0, 2.0, 1.0))], areas)["left"] == [("NW.b1", (1.0, 0.0, 2.0, 1.0))]
    with pytest.raises(DrcError):
        by_area([("NW.b1", (9.0, 0.0, 21.0, 1.0))], areas)
    with pytest.raises(DrcError):
        by_area([("NW.b1", (12.0, 0.0, 13.0, 1.0))], areas)


# Stacked supply pins

def supply_pins(path, names):
    """{supply: Region} of the merged Metal2 under each supply's labels, flattened from the one top cell."""
    layout, top = read_layout(path)
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("Metal2.drawing")))).merged()
    texts = kdb.Texts(top.begin_shapes_rec(layout.layer(*layer("Metal2.text"))))
    pins = {}
    for name in names:
        labels = texts.with_text(name, False)
        if labels.is_empty():
            raise GridError(f"{path} has no {name} label on Metal2")
        if not labels.not_interacting(metal).is_empty():
            raise GridError(f"{path} has a {name} label off Metal2")
        pins[name] = metal.interacting(labels)
    return pins, layout.dbu


def supply_clashes(path, first="VDDL", second="TVDD"):
    """Places where the Metal2 of two supplies touch or come closer than M2.b, as lines of text."""
    pins, dbu = supply_pins(path, (first, second))
    space = round(rule("M2.b") / dbu)
    problems = []

    shorted = pins[first] & pins[second]
    for polygon in shorted.each():
        problems.append(f"{first} and {second} short on one Metal2 shape at {polygon.bbox().to_dtype(dbu)}")

    apart = [pins[name].not_interacting(shorted) for name in (first, second)]
    for pair in apart[0].separation_check(apart[1], space).each():
        problems.append(f"{first} to {second} {pair.distance() * dbu:.3f} um at {pair.bbox().to_dtype(dbu)}, "
                        f"under M2.b {rule('M2.b')} um")
    return problems


def extend_pin(source, target, cell_name, text, y0, y1):
    """A copy of source in which the Metal2 pin labelled text in cell_name runs from y0 to y1 nm."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise GridError(f"{source} has no cell {cell_name}")
    labels = [shape.text for shape in cell.shapes(layout.layer(*layer("Metal2.text"))).each()
              if shape.is_text() and shape.text.string == text]
    if len(labels) != 1:
        raise GridError(f"{cell_name} has {len(labels)} {text} labels, not one")
    spot = labels[0].trans.disp

    for name in ("Metal2.drawing", "Metal2.pin"):
        shapes = cell.shapes(layout.layer(*layer(name)))
        hits = [shape for shape in shapes.each() if shape.is_box() and shape.box.contains(spot)]
        if len(hits) != 1:
            raise GridError(f"{cell_name} has {len(hits)} {name} boxes under {text}, not one")
        box = hits[0].box
        hits[0].box = kdb.Box(box.left, round(y0 / NM / layout.dbu), box.right, round(y1 / NM / layout.dbu))
    layout.write(str(target))
    return target


def test_stacked_pins_keep_the_metal2_space(drc):
    path, _ = drc["clean"]
    assert supply_clashes(path) == []


@pytest.mark.parametrize("area", ["stacked supplies", "stacked flop supplies"])
def test_stacked_supplies_pass_the_kit_drc(drc, area):
    _, areas = drc["clean"]
    assert not areas[area], listed(areas[area])


# The island cell's pin stops METAL2_INSET under the shared rail, so a VDDL pin drawn
# to the cell edges still keeps M2.b from it; the grid's via pads are what it meets.
SPACE = round(rule("M2.b") * NM)


@pytest.mark.parametrize("low, finding, count", [
    (0, "", 0),
    (SPACE - METAL2_INSET, "", 0),
    (SPACE - METAL2_INSET - 5, "under M2.b", 2),
    (-METAL2_INSET, "short", 2),
], ids=["to_the_cell_edges", "at_the_metal2_space", "one_grid_step_under", "onto_the_island_cell_pin"])
def test_extended_pin_is_reported(drc, tmp_path, low, finding, count):
    path, _ = drc["clean"]
    copy = extend_pin(path, tmp_path / "extended.gds", SHIFTER, "VDDL", low, HEIGHT - low)
    problems = supply_clashes(copy)
    assert len(problems) == count and all(finding in problem for problem in problems), problems


def pin_pair(path, gap):
    """VDDL and TVDD boxes on one track, gap nm apart."""
    top = gdstk.Cell("pins")
    top.add(metal2(0, 0, 200, 3570), metal2(0, 3570 + gap, 200, 7140 + gap))
    number, datatype = layer("Metal2.text")
    top.add(gdstk.Label("VDDL", (0.1, 1.0), layer=number, texttype=datatype),
            gdstk.Label("TVDD", (0.1, (5000 + gap) / NM), layer=number, texttype=datatype))
    gds = gdstk.Library(unit=1e-6, precision=1e-9)
    gds.add(top)
    gds.write_gds(str(path))
    return path


def test_pin_gap_at_the_metal2_space_passes(tmp_path):
    assert supply_clashes(pin_pair(tmp_path / "at.gds", round(rule("M2.b") * NM))) == []


def test_pin_gap_one_grid_step_under_fails(tmp_path):
    problems = supply_clashes(pin_pair(tmp_path / "under.gds", round(rule("M2.b") * NM) - 5))
    assert len(problems) == 1 and "0.205 um" in problems[0]


def test_missing_or_garbled_layout_raises(tmp_path):
    with pytest.raises(GridError):
        supply_clashes(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(GridError):
        supply_clashes(garbled)
    with pytest.raises(GridError):
        supply_clashes(pin_pair(tmp_path / "pins.gds", 210), second="VDD")


# Least distance from an island to a VDD well

def wells_around(path, left_gap, right_gap):
    """An island cell with a well left_gap nm to its left and another right_gap nm to its right."""
    return island_layout(path, [("OTHER", -1 - left_gap / NM, 0), ("OTHER", 2 + right_gap / NM, 0)],
                         other_well=((0, 0.39), (1, 1.59)))


@pytest.mark.parametrize("left, right", [(1900, 2200), (2200, 1900)])
def test_least_distance_takes_the_nearer_well_on_either_side(tmp_path, left, right):
    found = islands.least_distances(wells_around(tmp_path / "wells.gds", left, right), "TOP", ["ISLAND"])
    distance, box = found["ISLAND"]
    assert distance == pytest.approx(1.9, abs=1e-6)
    assert (box.left < 0) == (left < right)


def test_least_distance_of_a_touching_well_is_zero(tmp_path):
    found = islands.least_distances(wells_around(tmp_path / "wells.gds", 0, 2200), "TOP", ["ISLAND"])
    assert found["ISLAND"][0] == 0.0


def test_least_distance_without_a_well_in_reach_or_an_instance_raises(tmp_path):
    path = wells_around(tmp_path / "wells.gds", 1900, 2200)
    with pytest.raises(islands.IslandError, match="no well within"):
        islands.least_distances(path, "TOP", ["ISLAND"], reach=1.5)
    with pytest.raises(islands.IslandError, match="no instance of nokit_island"):
        islands.least_distances(path, "TOP", ["ISLAND", "nokit_island"])
    with pytest.raises(islands.IslandError):
        islands.least_distances(tmp_path / "none.gds", "TOP", ["ISLAND"])
