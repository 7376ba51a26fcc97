"""Retention flop (LURDFF): the flop core on the VDD well, then the balloon block with its TVDD island."""

import math

from lumora.cells import balloon, flop
from lumora.primitives import nm
from lumora.rules import rule
from lumora.template import ISLAND_SIDE, SITE, RowCell

def draw(name, sizes, sites):
    cell = RowCell(name, sites, vdd_well=False)
    core = flop.core(cell, sizes)
    # The core's s2 wire climbs to its track just past the core, so the balloon
    # starts far enough out for Metal1 space to that column.
    start = core.end + 300
    block = balloon.block(cell, sizes, start, core.well_end, (core.s1_x, flop.S1_Y), (core.s2_x, flop.S2_Y))
    return cell, block


def build(name, sizes):
    # The width follows from what is drawn, so a first pass in a wide cell measures it.
    _, block = draw(name, sizes, 100)
    reach = max(block.right + nm(rule("Act.b")) // 2 + 15, block.island_x1 + ISLAND_SIDE)
    cell, _ = draw(name, sizes, math.ceil(reach / SITE))
    return cell
