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


def wells(layout, top, island_cells):
    """(islands, other wells) as merged regions of the top cell."""
    index = layout.find_layer(*layer("NWell.drawing"))
    if index is None:
        raise IslandError("the layout has no NWell")
    islands, others = db.Region(), db.Region(top.shapes(index))
    zone = db.Box(-10 ** 9, round(ISLAND_Y[0] / NM / layout.dbu), 10 ** 9, round(ISLAND_Y[1] / NM / layout.dbu))
    for instance in top.each_inst():
        child = instance.cell
        drawn = db.Region(child.begin_shapes_rec(index)).merged()
        if child.name in island_cells:
            # an island cell's wells in the island zone are islands, any other is its VDD well
            islands.insert(drawn.inside(db.Region(zone)).transformed(instance.cplx_trans))
            others.insert(drawn.not_inside(db.Region(zone)).transformed(instance.cplx_trans))
        else:
            others.insert(drawn.transformed(instance.cplx_trans))
    if islands.is_empty():
        raise IslandError(f"no instance of {', '.join(island_cells)} with a well in {top.name}")
    return islands.merged(), others.merged()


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
