"""Well clearance around TVDD islands, measured without nets.

The kit's DRC deck joins a header's island to its VDD rail through the PMOS
channels, so it applies only NW.b between the island and the wells of the
neighbours on that rail. This check takes every island of the named cells and
measures the other wells against it: NW.b1 to any well that is not an island,
NW.b to another island, whose TVDD the block's straps join.
"""

import klayout.db as db

from lumora.layers import layer
from lumora.rules import rule
from lumora.template import ISLAND_Y

NM = 1000

# Cases the kit's DRC deck does not catch, each with the reason; tests/test_island.py
# holds the case and fails if the list stops being true.
KIT_DECK_MISSES = {
    "well_beside_island": "a kit cell's well 0.02 um closer to a LUHDR_X4 island than abutment allows raises no"
                          " NW.b1, because the deck nets the island to the VDD rail through the PMOS channels",
}


class IslandError(Exception):
    pass


def read(path, top):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise IslandError(f"can't read the layout {path}: {problem}") from problem
    cell = layout.cell(top)
    if cell is None:
        raise IslandError(f"{path} has no cell {top}")
    return layout, cell


def wells_by_cell(layout, top, island_cells):
    """({island cell: its islands}, other wells) as merged regions of the top cell."""
    index = layout.find_layer(*layer("NWell.drawing"))
    if index is None:
        raise IslandError("the layout has no NWell")
    islands, others = {name: db.Region() for name in island_cells}, db.Region(top.shapes(index))
    zone = db.Box(-10 ** 9, round(ISLAND_Y[0] / NM / layout.dbu), 10 ** 9, round(ISLAND_Y[1] / NM / layout.dbu))
    for instance in top.each_inst():
        child = instance.cell
        drawn = db.Region(child.begin_shapes_rec(index)).merged()
        if child.name in island_cells:
            # an island cell's wells in the island zone are islands, any other is its VDD well
            islands[child.name].insert(drawn.inside(db.Region(zone)).transformed(instance.cplx_trans))
            others.insert(drawn.not_inside(db.Region(zone)).transformed(instance.cplx_trans))
        else:
            others.insert(drawn.transformed(instance.cplx_trans))
    if all(region.is_empty() for region in islands.values()):
        raise IslandError(f"no instance of {', '.join(island_cells)} with a well in {top.name}")
    return {name: region.merged() for name, region in islands.items()}, others.merged()


def wells(layout, top, island_cells):
    """(islands, other wells) as merged regions of the top cell."""
    by_cell, others = wells_by_cell(layout, top, island_cells)
    islands = db.Region()
    for region in by_cell.values():
        islands += region
    return islands.merged(), others


def clearances(path, top, island_cells):
    """[(rule, distance in um, box)] of every well closer to an island than its rule allows."""
    layout, cell = read(path, top)
    islands, others = wells(layout, cell, island_cells)
    found = []
    limits = (("NW.b1", others, rule("NW.b1")), ("NW.b", None, rule("NW.b")))
    for name, region, limit in limits:
        distance = round(limit * NM) / layout.dbu / NM
        if region is None:
            pairs = islands.space_check(distance, False, db.Metrics.Euclidian)
        else:
            pairs = islands.separation_check(region, distance, False, db.Metrics.Euclidian)
            for touching in islands.interacting(region).each():
                found.append((name, 0.0, touching.bbox().to_dtype(layout.dbu)))
        for pair in pairs.each():
            found.append((name, pair.distance() * layout.dbu, pair.bbox().to_dtype(layout.dbu)))
    return found


def least_distances(path, top, island_cells, reach=5.0):
    """{island cell: (distance in um, box)} from its islands to the nearest well that is not an island.

    A well that touches an island is 0 um away. A cell with no instance, or with no
    other well within reach um of its islands, raises.
    """
    layout, cell = read(path, top)
    by_cell, others = wells_by_cell(layout, cell, island_cells)
    found = {}
    for name, islands in by_cell.items():
        if islands.is_empty():
            raise IslandError(f"no instance of {name} with a well in {top}")
        touching = islands.interacting(others)
        if not touching.is_empty():
            found[name] = (0.0, touching.bbox().to_dtype(layout.dbu))
            continue
        pairs = islands.separation_check(others, round(reach / layout.dbu), False, db.Metrics.Euclidian)
        if pairs.is_empty():
            raise IslandError(f"no well within {reach} um of a {name} island in {top}")
        nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
        found[name] = (nearest.distance() * layout.dbu, nearest.bbox().to_dtype(layout.dbu))
    return found
