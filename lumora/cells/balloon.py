"""Balloon block of LURDFF_X1: the TVDD latch in its island, and its SAVE and RESTORE paths."""

from dataclasses import dataclass

from lumora.primitives import CONT, M1_END, M1_SPACE, POLY_PAD, contact_rows, mos_strip, nm
from lumora.rules import rule
from lumora.template import ISLAND_BUS, ISLAND_Y, SITE

# Every balloon NMOS sits in one row under the routing, centred here, so that
# strips of different widths share their VSS contacts.
ROW_MIDDLE = 780
STACK_GAP = 270

# Metal1 tracks over the devices, one net a track where spans overlap. Gates
# reach their track in poly; diffusion reaches it through a Metal1 jog at
# JOG_Y, a Via1 and a short vertical Metal2 on a 480 nm track, so no Metal2
# ever runs across the cell and the TVDD pin keeps its whole track.
TRACKS = {"s1": 1705, "baln": 1705, "bal": 2090, "SAVE": 2475, "RESTORE": 2860, "s2": 3245}
JOG_Y = 1285
TIE_Y = (630, 1040)

# Half extents of Metal1 around a Via1 with its endcap (V1.a, V1.c, V1.c1)
VIA_LONG = 145
VIA_SHORT = 105


@dataclass
class Block:
    end: int
    right: int
    island_x1: int
    tvdd_x: int
    pins: dict


def landing(cell, x, y):
    """Via1 with Metal1 and Metal2 around it, the Metal1 endcap along x."""
    cell.via1(x, y)
    cell.metal1(x - VIA_LONG, y - VIA_SHORT, x + VIA_LONG, y + VIA_SHORT)


def gate_pad(cell, x, y):
    half = POLY_PAD // 2
    cell.poly(x - half, y - half, x + half, y + half)
    cell.contact(x, y)


def riser(cell, x, track_y):
    """Metal2 from the jog up to a track, with a Via1 at each end."""
    landing(cell, x, JOG_Y)
    landing(cell, x, track_y)
    cell.rect("Metal2.drawing", x - VIA_SHORT, JOG_Y - 210, x + VIA_SHORT, track_y + VIA_LONG)


def free_track(near, taken, low, high):
    """The 480 nm track nearest to near within [low, high] that no other riser or pin uses."""
    candidates = [x for x in range((low // SITE) * SITE, high + SITE, SITE) if low <= x <= high and x not in taken]
    if not candidates:
        raise ValueError(f"no free Metal2 track between {low} and {high} nm")
    return min(candidates, key=lambda x: abs(x - near))


def block(cell, sizes, start, well_end, s1, s2):
    """Draw the balloon block from x = start; s1 and s2 are the (x, y) ends of the core's wires."""
    width = {device: nm(sizes[device]) for device in sizes}
    low = {device: ROW_MIDDLE - width[device] // 2 for device in width}
    gap = ("u", "", STACK_GAP)
    gates, contacts, strips = {}, {}, []

    def strip(x, name, items, device):
        up = {gate: TRACKS[net] + POLY_PAD // 2 for kind, gate, *_ in items if kind == "g" for net in [NETS[gate]]}
        made = mos_strip(cell, x, low[device], width[device], items, poly_up=up)
        gates.update(made.gates)
        contacts.update({f"{name}.{node}": x for node, x in made.contacts.items()})
        strips.append(made)
        return made

    # restore and save stacks on the s1 side, sharing their VSS contact
    if len({width[device] for device in ("MN17", "MN18", "MN21", "MN22")}) != 1 or \
            len({width[device] for device in ("MN19", "MN20", "MN23", "MN24")}) != 1:
        raise ValueError("the save and restore devices of one side share a strip and must have one width")
    save_s1 = strip(start + 150, "A", [("c", "s1"), ("g", "MN21"), gap, ("g", "MN22"), ("c", "VSS"),
                                       ("g", "MN18"), gap, ("g", "MN17"), ("c", "bal")], "MN17")
    contacts["B.bal"] = contacts.pop("A.bal")

    # island with the balloon PMOS, then the balloon NMOS, mirrored so that baln meets baln
    island_x0 = max(save_s1.x1 + nm(rule("NW.d")), well_end + nm(rule("NW.b1")))
    island_x1 = island_x0 + 2380
    tie = cell.island(island_x0, island_x1, tie_y=TIE_Y)

    # The PMOS strip is raised until its bal contact's Metal1 keeps M1.b over the TVDD bus,
    # because the bus passes under that contact on its way from the tie to the sources.
    enclosure = nm(rule("NW.c"))
    contact_bottom = contact_rows(0, width["MP15"])[0] - CONT // 2 - M1_END
    finger_low = max(ISLAND_Y[0] + enclosure, ISLAND_BUS[1] + M1_SPACE - contact_bottom)
    if finger_low + width["MP15"] > ISLAND_Y[1] - enclosure:
        raise ValueError(f"balloon PMOS of {width['MP15']} nm over the TVDD bus leave the island's NW.c margin")
    pmos = mos_strip(cell, tie[0] + 510, finger_low, width["MP15"],
                     [("c", "bal"), ("g", "MP15"), ("c", "TVDD"), ("g", "MP16"), ("c", "baln")],
                     poly_up={"MP15": TRACKS["baln"] + POLY_PAD // 2, "MP16": TRACKS["bal"] + POLY_PAD // 2})
    if pmos.x1 + enclosure != island_x1:
        raise ValueError("the balloon PMOS do not fill the island to its NW.c margin")
    gates.update(pmos.gates)
    contacts.update({f"P.{node}": x for node, x in pmos.contacts.items()})
    cell.rect("pSD.drawing", pmos.x0 - 180, -180, pmos.x1 + 180, finger_low + width["MP15"] + 300)
    latch = strip(island_x1 + nm(rule("NW.d")) + 150, "N",
                  [("c", "baln"), ("g", "MN16"), ("c", "VSS"), ("g", "MN15"), ("c", "bal")], "MN15")

    # save and restore stacks on the s2 side
    restore_s2 = strip(latch.x1 + 210 + 150, "C", [("c", "baln"), ("g", "MN19"), gap, ("g", "MN20"), ("c", "VSS"),
                                                   ("g", "MN24"), gap, ("g", "MN23"), ("c", "s2")], "MN19")
    contacts["D.s2"] = contacts.pop("C.s2")
    end = restore_s2.x1

    # VSS down to the rail
    for name, x in contacts.items():
        if name.endswith(".VSS"):
            cell.to_rail(x, ROW_MIDDLE + CONT // 2 + M1_END, "VSS")
    # TVDD: the tie and the PMOS sources down to the bus, the pin's Via1 on it
    half = CONT // 2
    p_contact = finger_low + width["MP15"] // 2
    bus = (tie[0] - half, contacts["P.TVDD"] + half)
    cell.metal1(bus[0], ISLAND_BUS[0], bus[1], ISLAND_BUS[1])
    for x, top in ((tie[0], tie[1] + half + M1_END), (contacts["P.TVDD"], p_contact + half + M1_END)):
        cell.metal1(x - half, ISLAND_BUS[0], x + half, top)
    tvdd_x = free_track((bus[0] + bus[1]) // 2, set(), bus[0] + VIA_LONG, bus[1] - VIA_LONG)
    cell.supply_pin("TVDD", tvdd_x // SITE)
    cell.via1(tvdd_x, (ISLAND_BUS[0] + ISLAND_BUS[1]) // 2)

    # diffusion up to the jog level, joined where one net meets itself
    # s1 is the leftmost contact, so it climbs to its track in Metal1 alone
    s1_column = contacts["A.s1"]
    cell.metal1(s1_column - half, ROW_MIDDLE - half - M1_END, s1_column + half, TRACKS["s1"] + half)
    groups = {
        "bal_left": ["B.bal", "P.bal"], "baln_mid": ["P.baln", "N.baln"],
        "bal_right": ["N.bal"], "baln_right": ["C.baln"], "s2": ["D.s2"],
    }
    net_of = {"bal_left": "bal", "baln_mid": "baln", "bal_right": "bal", "baln_right": "baln", "s2": "s2"}
    taken, jogs, risers = {tvdd_x}, [], {"s1": [s1_column]}
    for group, members in groups.items():
        xs = [contacts[member] for member in members]
        for member, x in zip(members, xs):
            bottom = (p_contact if member.startswith("P.") else ROW_MIDDLE) - half - M1_END
            cell.metal1(x - half, bottom, x + half, JOG_Y)
        # neighbouring contacts of two nets take their risers on their outer sides
        room = {"bal_right": (min(xs) - SITE, max(xs)), "baln_right": (min(xs), max(xs) + SITE)}.get(
            group, (min(xs) - 240, max(xs) + 240))
        # risers keep off every track over the TVDD bus, so the pin's neighbours stay open to the router
        blocked = taken | {x for x in range(0, room[1] + SITE, SITE) if bus[0] - 320 < x < bus[1] + 320}
        x = free_track((min(xs) + max(xs)) // 2, blocked, *room)
        taken.add(x)
        left, right = min(min(xs) - half, x - VIA_LONG), max(max(xs) + half, x + VIA_LONG)
        for other in jogs:
            if left < other[1] + nm(rule("M1.b")) and other[0] < right + nm(rule("M1.b")):
                raise ValueError(f"the {group} jog meets another at y {JOG_Y}")
        jogs.append((left, right))
        cell.metal1(left, JOG_Y - VIA_SHORT, right, JOG_Y + VIA_SHORT)
        riser(cell, x, TRACKS[net_of[group]])
        risers.setdefault(net_of[group], []).append(x)

    # gate pads on their tracks
    pads = {}
    for gate, x in gates.items():
        net = NETS[gate]
        gate_pad(cell, x, TRACKS[net])
        pads.setdefault(net, []).append(x)

    # the core's s1 wire runs on to the s1 column, and its s2 wire climbs to the s2 track
    cell.metal1(s1[0] - half, s1[1] - half, s1_column + half, s1[1] + half)
    column = s2[0] + 100
    cell.metal1(s2[0] - half, s2[1] - half, column + half, s2[1] + half)
    cell.metal1(column - half, min(s2[1], TRACKS["s2"]) - half, column + half, max(s2[1], TRACKS["s2"]) + half)
    joins = {"s2": column}

    # tracks: one wire a net over its pads, risers and joins
    pins, spans = {}, {}
    for net in ("s1", "baln", "bal", "SAVE", "RESTORE", "s2"):
        points = pads.get(net, []) + risers.get(net, []) + ([joins[net]] if net in joins else [])
        y = TRACKS[net]
        left, right = min(points) - VIA_LONG, max(points) + VIA_LONG
        if net == "s1":
            left = s1_column - half
        for other, (other_left, other_right, other_y) in spans.items():
            if other_y == y and left < other_right + nm(rule("M1.b")) and other_left < right + nm(rule("M1.b")):
                raise ValueError(f"{net} and {other} overlap on their shared track")
        spans[net] = (left, right, y)
        if net in ("SAVE", "RESTORE"):
            x = free_track((left + right) // 2, taken, left + VIA_LONG, right - VIA_LONG)
            taken.add(x)
            cell.pin("Metal1", net, left, y - CONT // 2, right, y + CONT // 2, label_at=(x, y))
            cell.metal1(x - VIA_LONG, y - VIA_SHORT, x + VIA_LONG, y + VIA_SHORT)
            cell.rect("Metal1.pin", x - VIA_LONG, y - VIA_SHORT, x + VIA_LONG, y + VIA_SHORT)
            pins[net] = x
        else:
            cell.metal1(left, y - CONT // 2, right, y + CONT // 2)

    cell.check_bands(nmos=strips)
    right = max([end] + [span[1] for span in spans.values()] + [jog[1] for jog in jogs])
    return Block(end, right, island_x1, tvdd_x, pins)


# the net on each gate
NETS = {
    "MN21": "RESTORE", "MN22": "bal", "MN18": "s1", "MN17": "SAVE",
    "MP15": "baln", "MP16": "bal", "MN16": "bal", "MN15": "baln",
    "MN19": "SAVE", "MN20": "s2", "MN24": "baln", "MN23": "RESTORE",
}
