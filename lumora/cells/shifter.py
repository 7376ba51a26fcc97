"""Regulated cross-coupled level shifter (LUSHRCC), A on VDDL to Y on VDD."""

from lumora.primitives import CONT, M1_END, metal1_column, mos_strip, nm, single_contact_span, widths
from lumora.template import RowCell, track

SITES = 10

# Device rows, y in nm. The NMOS row is raised so that the A and VDDL gate pads
# fit under it, and the PMOS row is raised so that Mn1's endcap clears the Q1 bar.
NMOS_LOW = 700
PMOS_LOW = 2150
NMOS_MAX, PMOS_MAX, MP7_MAX = 600, 300, 500

# Poly bars and pads. The Q1 bar runs under the PMOS row and the Q2 bar over it,
# so the cross-coupled gates meet without crossing.
Q1_BAR = (1660, 1790)
Q2_BAR = (2810, 2940)
LOW_BAR = (430, 560)
LOW_PAD = (330, 630)
TOP_PAD = (2720, 3020)
PAD = 300

# Metal2 tracks: Y and A pins, VDDL supply
Y_TRACK, A_TRACK, VDDL_TRACK = 2, 6, 9
Y_VIA = 1150

# Half width of Metal1 that takes a Via1 with its endcap (V1.a, V1.c1)
VIA_LANDING = 145


def build(name, sizes):
    cell = RowCell(name, SITES)
    half_gate = 65
    wide = {device: nm(sizes[device]) for device in sizes}
    if max(wide["Mn1"], wide["Mn2"], wide["Mn3"]) > NMOS_MAX or wide["Mp7"] > MP7_MAX:
        raise ValueError(f"{name}: the bars of this floorplan hold NMOS up to {NMOS_MAX} nm and Mp7 up to {MP7_MAX} nm")
    pull_up_width = widths(sizes, "Mp1", "Mp5", "Mp3", "Mp4", "Mp6", "Mp2")
    if pull_up_width > PMOS_MAX:
        raise ValueError(f"{name}: the Q2 bar holds pull-up devices up to {PMOS_MAX} nm")

    # output inverter with split gates, Mp7 over Mn3
    left = 450
    mp7 = mos_strip(cell, left, PMOS_LOW, wide["Mp7"], [("c", "VDD"), ("g", "Mp7"), ("c", "Y")],
                    poly_up={"Mp7": TOP_PAD[1]})
    mn3 = mos_strip(cell, left, NMOS_LOW, wide["Mn3"], [("c", "VSS"), ("g", "Mn3"), ("c", "Y")],
                    poly_up={"Mn3": Q1_BAR[1]})

    # pull-up network: both regulated stacks share the VDD contact
    pull_up = mos_strip(
        cell, left + 1020, PMOS_LOW, pull_up_width,
        [("c", "Q1"), ("g", "Mp1"), ("c", "Q3"), ("g", "Mp5"), ("u", "X1"), ("g", "Mp3"), ("c", "VDD"),
         ("g", "Mp4"), ("u", "X2"), ("g", "Mp6"), ("u", "Q4"), ("g", "Mp2"), ("c", "Q2")],
        poly_down={"Mp1": Q1_BAR[0], "Mp5": Q1_BAR[0], "Mp4": Q1_BAR[0]},
        poly_up={"Mp3": Q2_BAR[1], "Mp6": Q2_BAR[1], "Mp2": Q2_BAR[1]})

    # pull-downs: Mn1 under Mp1, Mn2 under Mp2, gates taken down to pads under the row
    mn1 = mos_strip(cell, left + 1020, NMOS_LOW, wide["Mn1"], [("c", "Q1"), ("g", "Mn1"), ("c", "VSS")],
                    poly_down={"Mn1": LOW_BAR[0]})
    mn2 = mos_strip(cell, pull_up.contacts["Q2"] - 510, NMOS_LOW, wide["Mn2"],
                    [("c", "A"), ("g", "Mn2"), ("c", "Q2")], poly_down={"Mn2": LOW_BAR[0]})
    if NMOS_LOW + max(wide["Mn1"], wide["Mn3"]) + 180 + 180 > Q1_BAR[0]:
        raise ValueError(f"{name}: the NMOS endcaps reach the Q1 bar")

    # supplies
    p_top = {strip: single_contact_span(strip.y0, strip.y1 - strip.y0)[1] for strip in (mp7, pull_up)}
    n_bottom = {strip: single_contact_span(strip.y0, strip.y1 - strip.y0)[0] for strip in (mn3, mn1, mn2)}
    n_top = {strip: single_contact_span(strip.y0, strip.y1 - strip.y0)[1] for strip in (mn3, mn1, mn2)}
    cell.to_rail(mp7.contacts["VDD"], p_top[mp7], "VDD")
    cell.to_rail(pull_up.contacts["VDD"], p_top[pull_up], "VDD")
    cell.to_rail(mn3.contacts["VSS"], n_top[mn3], "VSS")
    cell.to_rail(mn1.contacts["VSS"], n_top[mn1], "VSS")

    # Q1: bar under the pull-up, pad beside the strap from Mn1's drain to Mp1's drain
    q1 = pull_up.contacts["Q1"]
    q1_pad = (q1 - 170, (Q1_BAR[0] + Q1_BAR[1]) // 2)
    cell.poly(mn3.gates["Mn3"] - half_gate, Q1_BAR[0], pull_up.gates["Mp4"] + half_gate, Q1_BAR[1])
    cell.poly(q1_pad[0] - PAD // 2, q1_pad[1] - PAD // 2, q1_pad[0] + PAD // 2, q1_pad[1] + PAD // 2)
    cell.contact(*q1_pad)
    cell.metal1(q1_pad[0] - CONT // 2, q1_pad[1] - CONT // 2 - M1_END, q1 + CONT // 2, q1_pad[1] + CONT // 2 + M1_END)
    metal1_column(cell, q1, n_bottom[mn1], p_top[pull_up])

    # Q2: bar over the pull-up, strap from Mn2's drain to Mp2's drain and the pad
    q2 = pull_up.contacts["Q2"]
    cell.poly(pull_up.gates["Mp3"] - half_gate, Q2_BAR[0], q2, Q2_BAR[1])
    cell.poly(q2 - PAD // 2, Q2_BAR[0], q2 + PAD // 2, Q2_BAR[0] + PAD)
    cell.contact(q2, Q2_BAR[0] + PAD // 2)
    metal1_column(cell, q2, n_bottom[mn2], Q2_BAR[0] + PAD // 2 + CONT // 2 + M1_END)

    # Q3 to Mp7's gate, over the PMOS row
    q3 = pull_up.contacts["Q3"]
    pad_x = mp7.gates["Mp7"] - half_gate
    pad_contact = (pad_x + 220, (TOP_PAD[0] + TOP_PAD[1]) // 2)
    cell.poly(pad_x, TOP_PAD[0], pad_x + 370, TOP_PAD[1])
    cell.contact(*pad_contact)
    wire = (pad_contact[1] - CONT // 2, pad_contact[1] + CONT // 2)
    cell.metal1(pad_contact[0] - CONT // 2 - M1_END, wire[0], q3 + CONT // 2, wire[1])
    metal1_column(cell, q3, p_top[pull_up] - 2 * M1_END - CONT, wire[1])

    # Y: strap from Mn3's drain to Mp7's drain, widened for a Via1 on its track
    y_x = track(Y_TRACK)
    if y_x != mp7.contacts["Y"]:
        raise ValueError(f"{name}: the Y strap is off Metal2 track {Y_TRACK}")
    metal1_column(cell, y_x, n_bottom[mn3], p_top[mp7])
    cell.pin("Metal1", "Y", y_x - 105, Y_VIA - 145, y_x + 105, Y_VIA + 145)

    # A: Mn1's gate under the row to a pad on its track, then up to Mn2's source
    a_x = track(A_TRACK)
    cell.poly(mn1.gates["Mn1"] - half_gate, LOW_BAR[0], a_x, LOW_BAR[1])
    cell.poly(a_x - PAD // 2, LOW_PAD[0], a_x + PAD // 2, LOW_PAD[1])
    a_contact = LOW_PAD[0] + 70 + CONT // 2
    cell.contact(a_x, a_contact)
    source = mn2.contacts["A"]
    low_metal = (a_contact - CONT // 2, a_contact - CONT // 2 + 210)
    cell.pin("Metal1", "A", a_x - VIA_LANDING, low_metal[0], source + CONT // 2, low_metal[1], label_at=(a_x, sum(low_metal) // 2))
    metal1_column(cell, source, low_metal[0], n_top[mn2])

    # VDDL: Mn2's gate under the row and under the Q2 strap to a pad on the supply track
    v_x = track(VDDL_TRACK)
    cell.poly(mn2.gates["Mn2"] - half_gate, LOW_BAR[0], v_x, LOW_BAR[1])
    cell.poly(v_x - PAD // 2, LOW_PAD[0], v_x + PAD // 2, LOW_PAD[1])
    cell.contact(v_x, a_contact)
    cell.metal1(v_x - CONT // 2 - M1_END, low_metal[0], v_x + CONT // 2 + M1_END, low_metal[0] + 430)
    cell.via1(v_x, low_metal[0] + 215)
    cell.supply_pin("VDDL", VDDL_TRACK)
    cell.check_bands(nmos=(mn1, mn2, mn3), pmos=(mp7, pull_up))
    return cell
