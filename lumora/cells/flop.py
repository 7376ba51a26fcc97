"""Flop core of LURDFF_X1: clock inverters, master and slave latches with their keepers, Q and Q_N drivers."""

from dataclasses import dataclass

from lumora.primitives import (ACTIV_SPACE, CONT, CONT_IN_ACTIV, CONTACTED_GAP, GATE_LENGTH, GATE_SPACE,
                               M1_END, M1_SPACE, POLY_PAD, VIA1, VIA1_IN_M1, nm, poly_bar, stepped_strip)
from lumora.rules import rule
from lumora.template import NMOS_BAND, PMOS_BAND, SITE

# Channel between the rows: five Metal1 levels (y in nm). Poly runs across them, so
# every net that crosses the channel does it in a gate column or a poly bar. The
# clock buses take levels 1 and 3, links to the rows' contacts take 0 and 4.
LEVELS = (1200, 1540, 1880, 2220, 2560)
LOW, CLKN, MIDDLE, CLKP, HIGH = LEVELS

# s1 and s2 leave on levels 1 and 2, which are free right of the slave keeper
S1_Y, S2_Y = CLKN, MIDDLE

HALF_GATE = GATE_LENGTH // 2
HALF_PAD = POLY_PAD // 2
HALF_WIRE = CONT // 2

# A PMOS gate on clkn over an NMOS gate on clkp can't reach its bus straight down,
# so it takes a poly jog under the PMOS row, sideways to a leg of its own.
JOG = (CLKP + HALF_PAD + GATE_SPACE, CLKP + HALF_PAD + GATE_SPACE + GATE_LENGTH)

# CLK pad on the first inverter's gate, below the channel's clkn link
CLK_PAD_Y = 1260
CLK_PIN_HALF = 220

PAD_METAL = CONT // 2 + M1_END
PITCH = GATE_LENGTH + CONTACTED_GAP
TO_CONTACT = PITCH // 2
BREAK = 2 * (CONT // 2 + CONT_IN_ACTIV) + ACTIV_SPACE
BESIDE = POLY_PAD + GATE_SPACE
LEG = HALF_PAD + GATE_SPACE + HALF_GATE

# Via1 landing of a pin: V1.c on two sides, V1.c1 on the others
LANDING_NARROW = VIA1 // 2 + nm(rule("V1.c"))
LANDING_LONG = VIA1 // 2 + VIA1_IN_M1

WELL_ENCLOSURE = nm(rule("NW.c"))
N_PLUS_TO_END = nm(rule("pSD.d"))


@dataclass
class Core:
    end: int
    well_end: int
    s1_x: int
    s2_x: int


def on_track(low, high):
    """The first Metal2 track x with low <= x <= high."""
    x = -(-low // SITE) * SITE
    if x > high:
        raise ValueError(f"no Metal2 track between {low} and {high} nm")
    return x


def wire(cell, level, x0, x1):
    cell.metal1(x0, level - HALF_WIRE, x1, level + HALF_WIRE)


def column(cell, x, y0, y1):
    cell.metal1(x - HALF_WIRE, min(y0, y1), x + HALF_WIRE, max(y0, y1))


def row_pin(cell, name, x, y, low, high):
    """Pin on a contact column at x: a bar at y out to a Metal2 track between low and high."""
    track = on_track(low + LANDING_LONG, high - LANDING_LONG)
    x0, x1 = min(x - HALF_WIRE, track - LANDING_LONG), max(x + HALF_WIRE, track + LANDING_LONG)
    cell.pin("Metal1", name, x0, y - LANDING_NARROW, x1, y + LANDING_NARROW, label_at=(track, y))
    return track


def core(cell, sizes):
    width = {device: nm(value) for device, value in sizes.items()}
    n_low, p_high = NMOS_BAND[0], PMOS_BAND[1]

    # column positions, left to right; CLK's pad sits on Metal2 track 2
    clk = 2 * SITE
    clkn = clk - (LANDING_NARROW + M1_SPACE + HALF_WIRE)
    inverter = clk + PITCH
    clkp = inverter + BESIDE
    d = clkp + BREAK
    master_gate = d + BESIDE
    m1 = master_gate + BESIDE
    master_keeper = m1 + BESIDE
    master_leg = master_keeper + LEG
    m2_keeper = master_leg + LEG
    reset_master = m2_keeper + PITCH
    nand = reset_master + PITCH
    m2 = nand + TO_CONTACT + BREAK
    slave_gate = m2 + BESIDE
    slave_leg = slave_gate + LEG
    s1 = slave_leg + BESIDE
    slave_keeper = s1 + BESIDE
    # RESET_B's pin is taller than the channel pitch, so the pads beside it keep a full
    # Metal1 space in x.
    reset_pin = on_track(slave_keeper + PAD_METAL + M1_SPACE + LANDING_NARROW,
                         slave_keeper + PAD_METAL + M1_SPACE + LANDING_NARROW + SITE)
    s2_keeper = max(slave_keeper + PITCH, reset_pin + LANDING_NARROW + M1_SPACE + PAD_METAL)
    reset_slave = s2_keeper + PITCH
    inverter_s1 = reset_slave + 2 * TO_CONTACT + BREAK
    s2 = inverter_s1 + BESIDE
    out_vss = s2 + BREAK
    q_first = out_vss + TO_CONTACT
    q = q_first + BESIDE
    q_second = q + BESIDE
    out_vss_2 = q_second + TO_CONTACT
    qn_first = q_second + PITCH
    qn = qn_first + BESIDE
    qn_second = qn + BESIDE
    out_vss_3 = qn_second + TO_CONTACT
    diffusion_end = out_vss_3 + CONT // 2 + CONT_IN_ACTIV
    well_end = diffusion_end + WELL_ENCLOSURE
    end = max(well_end, diffusion_end + N_PLUS_TO_END)

    # gate stubs: a split column's NMOS part runs up to its pad, its PMOS part down to its pad or jog
    n_up = {"MN3": CLKN + HALF_PAD, "MN7": CLKP + HALF_PAD, "MN8": CLKP + HALF_PAD, "MN10": CLKN + HALF_PAD}
    p_down = {"MP3": CLKP - HALF_PAD, "MP7": JOG[0], "MP8": JOG[0], "MP10": CLKP - HALF_PAD}
    through = ["MN1", "MN2", "MN6", "MN5", "MN4", "MN11", "MN12", "MN9", "MN13A", "MN13B", "MN14A", "MN14B"]
    n_up.update(dict.fromkeys(through, p_high))

    # NMOS row. The drivers are two fingers each, which leaves the channel its five levels.
    half_n13, half_n14 = width["MN13"] // 2, width["MN14"] // 2
    n_clock = stepped_strip(cell, [
        ("c", "clkn", clkn), ("g", "MN1", clk, width["MN1"]), ("c", "VSS", clk + TO_CONTACT),
        ("g", "MN2", inverter, width["MN2"]), ("c", "clkp", clkp)], low=n_low, poly_up=n_up)
    n_main = stepped_strip(cell, [
        ("c", "D", d), ("g", "MN3", master_gate, width["MN3"]), ("c", "m1", m1),
        ("g", "MN7", master_keeper, width["MN7"]), ("g", "MN6", m2_keeper, width["MN6"]),
        ("c", "VSS", m2_keeper + TO_CONTACT), ("g", "MN5", reset_master, width["MN5"]),
        ("g", "MN4", nand, width["MN4"]), ("c", "m2", m2), ("g", "MN8", slave_gate, width["MN8"]),
        ("c", "s1", s1), ("g", "MN10", slave_keeper, width["MN10"]), ("g", "MN11", s2_keeper, width["MN11"]),
        ("g", "MN12", reset_slave, width["MN12"]), ("c", "VSS_2", reset_slave + TO_CONTACT),
        ("g", "MN9", inverter_s1, width["MN9"]), ("c", "s2", s2)], low=n_low, poly_up=n_up)
    n_out = stepped_strip(cell, [
        ("c", "VSS", out_vss), ("g", "MN13A", q_first, half_n13), ("c", "Q", q),
        ("g", "MN13B", q_second, half_n13), ("c", "VSS_2", out_vss_2), ("g", "MN14A", qn_first, half_n14),
        ("c", "Q_N", qn), ("g", "MN14B", qn_second, half_n14), ("c", "VSS_3", out_vss_3)], low=n_low, poly_up=n_up)

    # PMOS row
    half_p13, half_p14 = width["MP13"] // 2, width["MP14"] // 2
    p_clock = stepped_strip(cell, [
        ("c", "clkn", clkn), ("g", "MP1", clk, width["MP1"]), ("c", "VDD", clk + TO_CONTACT),
        ("g", "MP2", inverter, width["MP2"]), ("c", "clkp", clkp)], high=p_high)
    p_master = stepped_strip(cell, [
        ("c", "D", d), ("g", "MP3", master_gate, width["MP3"]), ("c", "m1", m1),
        ("g", "MP7", master_keeper, width["MP7"]), ("g", "MP6", m2_keeper, width["MP6"]),
        ("c", "VDD", m2_keeper + TO_CONTACT), ("g", "MP5", reset_master, width["MP5"]),
        ("c", "m2", reset_master + TO_CONTACT), ("g", "MP4", nand, width["MP4"]),
        ("c", "VDD_2", nand + TO_CONTACT)], high=p_high, poly_down=p_down)
    p_slave = stepped_strip(cell, [
        ("c", "m2", m2), ("g", "MP8", slave_gate, width["MP8"]), ("c", "s1", s1),
        ("g", "MP10", slave_keeper, width["MP10"]), ("c", "skeepp", slave_keeper + TO_CONTACT),
        ("g", "MP11", s2_keeper, width["MP11"]), ("c", "VDD", s2_keeper + TO_CONTACT),
        ("g", "MP12", reset_slave, width["MP12"]), ("c", "skeepp_2", reset_slave + TO_CONTACT)],
        high=p_high, poly_down=p_down)
    p_inverter = stepped_strip(cell, [
        ("c", "VDD", inverter_s1 - TO_CONTACT), ("g", "MP9", inverter_s1, width["MP9"]), ("c", "s2", s2)],
        high=p_high)
    p_out = stepped_strip(cell, [
        ("c", "VDD", out_vss), ("g", "MP13A", q_first, half_p13), ("c", "Q", q),
        ("g", "MP13B", q_second, half_p13), ("c", "VDD_2", out_vss_2), ("g", "MP14A", qn_first, half_p14),
        ("c", "Q_N", qn), ("g", "MP14B", qn_second, half_p14), ("c", "VDD_3", out_vss_3)], high=p_high)
    cell.check_bands(nmos=(n_clock, n_main, n_out), pmos=(p_clock, p_master, p_slave, p_inverter, p_out))

    # supplies; n_mid and p_mid lie inside every contact's Metal1 of their rows
    n_mid, p_mid = n_low + 100, p_high - 200
    for strip in (n_clock, n_main, n_out):
        for node, x in strip.contacts.items():
            if node.startswith("VSS"):
                cell.to_rail(x, n_mid, "VSS")
    for strip in (p_clock, p_master, p_slave, p_inverter, p_out):
        for node, x in strip.contacts.items():
            if node.startswith("VDD"):
                cell.to_rail(x, p_mid, "VDD")

    # contact columns into the channel
    for x in (clkp, d, m1, m2, s1, s2, q, qn):
        column(cell, x, n_mid, LOW)
    for x in (d, m1, reset_master + TO_CONTACT, m2, s1, slave_keeper + TO_CONTACT, reset_slave + TO_CONTACT):
        column(cell, x, p_mid, HIGH)
    for x in (clkp, s2, q, qn):
        column(cell, x, p_mid, CLKP)
    column(cell, clkn, n_mid, p_mid)

    # poly bars across the channel
    poly_bar(cell, clkp, (LOW, CLKP))
    for x in (d, m1, m2, s1):
        poly_bar(cell, x, (LOW, HIGH))
    poly_bar(cell, s2, (LOW, MIDDLE, CLKP))
    column(cell, s2, MIDDLE, CLKP)
    for x in (q, qn):
        poly_bar(cell, x, (LOW, CLKP))

    # jogs and legs of the PMOS gates on clkn over NMOS gates on clkp
    for gate, leg in ((master_keeper, master_leg), (slave_gate, slave_leg)):
        cell.poly(gate - HALF_GATE, JOG[0], leg + HALF_GATE, JOG[1])
        cell.poly(leg - HALF_GATE, CLKN, leg + HALF_GATE, JOG[1])
        cell.poly_contact(leg, CLKN)

    # gate pads
    cell.poly(inverter - HALF_PAD, CLKN - HALF_PAD, inverter + HALF_PAD, MIDDLE + HALF_PAD)
    for x, level in ((inverter, CLKN), (inverter, MIDDLE), (master_gate, CLKN), (master_gate, CLKP),
                     (master_keeper, CLKP), (m2_keeper, HIGH), (reset_master, MIDDLE), (nand, LOW),
                     (slave_gate, CLKP), (slave_keeper, CLKN), (slave_keeper, CLKP), (s2_keeper, CLKP),
                     (reset_slave, MIDDLE), (inverter_s1, CLKN), (q_first, CLKN), (q_second, CLKN),
                     (qn_first, MIDDLE), (qn_second, MIDDLE)):
        cell.poly_contact(x, level)

    # CLK: pad on the first inverter's gate, on its own track
    # The pin is taller than a Via1 needs, to meet the Metal1 area rule.
    cell.poly_contact(clk, CLK_PAD_Y, horizontal=False)
    cell.pin("Metal1", "CLK", clk - LANDING_NARROW, CLK_PAD_Y - CLK_PIN_HALF, clk + LANDING_NARROW,
             CLK_PAD_Y + CLK_PIN_HALF)

    # clock nets
    wire(cell, MIDDLE, clkn - HALF_WIRE, inverter + PAD_METAL)
    wire(cell, CLKN, inverter - PAD_METAL, slave_keeper + PAD_METAL)
    wire(cell, CLKP, clkp - PAD_METAL, slave_keeper + PAD_METAL)

    # m1 to the NAND, m2 to the keeper, the NAND's drain and the slave gate
    wire(cell, LOW, m1 - PAD_METAL, nand + PAD_METAL)
    wire(cell, HIGH, m2_keeper - PAD_METAL, m2 + PAD_METAL)

    # RESET_B along the middle, pin between the slave clock gate and the s2 keeper gate
    wire(cell, MIDDLE, reset_master - PAD_METAL, reset_slave + PAD_METAL)
    cell.pin("Metal1", "RESET_B", reset_pin - LANDING_NARROW, MIDDLE - LANDING_LONG, reset_pin + LANDING_NARROW,
             MIDDLE + LANDING_LONG)

    # skeepp across the slave keeper
    wire(cell, HIGH, slave_keeper + TO_CONTACT - HALF_WIRE, reset_slave + TO_CONTACT + HALF_WIRE)

    # s1: low link to past the s2 keeper, then level 1 to the end
    step = (s2_keeper + reset_slave) // 2
    wire(cell, LOW, s1 - PAD_METAL, step + HALF_WIRE)
    column(cell, step, LOW - HALF_WIRE, CLKN + HALF_WIRE)
    wire(cell, CLKN, step - HALF_WIRE, end)

    # s2: level 3 back to the keeper, level 2 to the drivers and the end
    wire(cell, CLKP, s2_keeper - PAD_METAL, s2 + PAD_METAL)
    wire(cell, MIDDLE, s2 - PAD_METAL, end)

    # D, Q and Q_N pins on their NMOS contacts
    row_pin(cell, "D", d, n_low + width["MN3"] // 2, clkp + HALF_WIRE + M1_SPACE, m1 - HALF_WIRE - M1_SPACE)
    row_pin(cell, "Q", q, n_low + half_n13 // 2, out_vss + HALF_WIRE + M1_SPACE, out_vss_2 - HALF_WIRE - M1_SPACE)
    row_pin(cell, "Q_N", qn, n_low + half_n14 // 2, out_vss_2 + HALF_WIRE + M1_SPACE,
            out_vss_3 - HALF_WIRE - M1_SPACE)

    cell.vdd_well(0, well_end)
    return Core(end=end, well_end=well_end, s1_x=end, s2_x=end)
