"""Header switch (LUHDR): PMOS fingers in a TVDD island pass TVDD to the VDD rail while SLEEP is low."""

from lumora.primitives import CONT, END_DIFFUSION, M1_END, metal1_column, mos_strip, nm, single_contact_span
from lumora.template import ISLAND_BUS, ISLAND_SIDE, ISLAND_Y, SITE, RowCell

# Fingers fill the island. The finger is NW.c inside the island at both edges.
FINGER_LOW = ISLAND_Y[0] + 310
PITCH = 510
ENCLOSURE = 310

# SLEEP bar over the fingers
GATE_BAR = (1460, 1590)
PAD = (1390, 1690)
SLEEP_VIA = 2100
TVDD_TRACK = 13


def build(name, sizes):
    sites = int(sizes["sites"])
    finger = nm(sizes["finger"])
    if finger > 580 or FINGER_LOW + finger > ISLAND_Y[1] - 310:
        raise ValueError(f"{name}: a finger of {finger} nm does not fit the island")
    cell = RowCell(name, sites, vdd_well=False)
    island = (ISLAND_SIDE, cell.width - ISLAND_SIDE)
    tie = cell.island(*island)

    # fingers from the tie to the island's right end, sources on TVDD at both ends
    end = END_DIFFUSION - 110 - CONT // 2
    left = tie[0] + 150 + 210 + end
    gates = 2 * ((island[1] - ENCLOSURE - end - left) // (2 * PITCH))
    if gates != int(sizes["fingers"]):
        raise ValueError(f"{name}: the island holds {gates} fingers, the sizing table asks for {sizes['fingers']}")
    items = [("c", "S0")]
    for index in range(gates):
        items += [("g", f"G{index}"), ("c", f"{'D' if index % 2 == 0 else 'S'}{index + 1}")]
    strip = mos_strip(cell, left, FINGER_LOW, finger, items, poly_up={f"G{index}": GATE_BAR[1] for index in range(gates)})
    sources = [x for node, x in strip.contacts.items() if node.startswith("S")]
    drains = [x for node, x in strip.contacts.items() if node.startswith("D")]
    low, high = single_contact_span(FINGER_LOW, finger)

    # pSD over the fingers, joined to the substrate tie's implant so no pSD.b gap opens
    cell.rect("pSD.drawing", strip.x0 - 180, -180, strip.x1 + 180, FINGER_LOW + finger + 300)

    # TVDD: sources and the island tie down to the bus, bus up to the Metal2 pin
    cell.metal1(tie[0] - CONT // 2 - M1_END, ISLAND_BUS[0], sources[-1] + CONT // 2 + M1_END, ISLAND_BUS[1])
    metal1_column(cell, tie[0], ISLAND_BUS[0], tie[1] + CONT // 2 + M1_END)
    for x in sources:
        metal1_column(cell, x, ISLAND_BUS[0], high)
    tvdd_x = cell.supply_pin("TVDD", TVDD_TRACK)
    cell.via1(tvdd_x, (ISLAND_BUS[0] + ISLAND_BUS[1]) // 2)

    # VDD: every drain up to the rail
    for x in drains:
        cell.to_rail(x, low, "VDD")

    # SLEEP: one bar over all gates, pad and pin over a source column on a Metal2 track
    first, last = strip.gates["G0"], strip.gates[f"G{gates - 1}"]
    cell.poly(first - 65, GATE_BAR[0], last + 65, GATE_BAR[1])
    sleep_x = next((x for x in sources if x % SITE == 0), None)
    if sleep_x is None:
        raise ValueError(f"{name}: no source column lies on a Metal2 track for the SLEEP pin")
    cell.poly(sleep_x - PITCH // 2 - 65, PAD[0], sleep_x + PITCH // 2 + 65, PAD[1])
    pad_contact = (PAD[0] + PAD[1]) // 2
    cell.contact(sleep_x, pad_contact)
    metal1_column(cell, sleep_x, pad_contact - CONT // 2 - M1_END, SLEEP_VIA + 145)
    cell.pin("Metal1", "SLEEP", sleep_x - 105, SLEEP_VIA - 145, sleep_x + 105, SLEEP_VIA + 145)
    if tvdd_x == sleep_x:
        raise ValueError(f"{name}: TVDD and SLEEP share a Metal2 track")
    return cell
