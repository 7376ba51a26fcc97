"""Isolation AND (LUISOLO): a NAND2 with ISO_N at the foot of the stack, then an inverter."""

from lumora.primitives import CONT, M1_END, metal1_column, mos_strip, single_contact_span, widths
from lumora.template import RowCell, track

SITES = 5

# Device rows, y in nm. The NMOS row is raised so that A's gate pad fits under it.
NMOS_LOW = 780
PMOS_LOW = 2060
ENDCAP_TO_ROW = 180
PAD = 300

# Gate pads: A under the NMOS row, ISO_N and the inverter input in the gap
A_PAD = (400, 700)
ISO_CONTACT = 1450
NET4_CONTACT = 1825

# Metal2 tracks of the signal pins
A_TRACK, ISO_TRACK, Y_TRACK = 1, 2, 4
Y_VIA = 1250


def build(name, sizes):
    cell = RowCell(name, SITES)
    n_width = widths(sizes, "MNA", "MNISO", "MNY")
    p_width = widths(sizes, "MPA", "MPISO", "MPY")
    if NMOS_LOW + n_width + 140 + CONT > ISO_CONTACT + CONT // 2 or PMOS_LOW - 140 < NET4_CONTACT + CONT // 2:
        raise ValueError(f"{name}: the gate pads between the rows don't fit NMOS of {n_width} nm")
    join = PMOS_LOW - ENDCAP_TO_ROW
    left = 390

    # NAND stack and inverter, one strip a row, gates straight through both rows
    nmos = mos_strip(cell, left, NMOS_LOW, n_width,
                     [("c", "NET4"), ("g", "A"), ("u", "MID", 380), ("g", "ISO_N"), ("c", "VSS"),
                      ("g", "INV"), ("c", "Y")],
                     poly_down={"A": A_PAD[0]}, poly_up={"A": join, "ISO_N": join, "INV": join})
    pmos = mos_strip(cell, left, PMOS_LOW, p_width,
                     [("c", "VDD"), ("g", "A"), ("c", "NET4"), ("g", "ISO_N"), ("c", "VDD_2"),
                      ("g", "INV"), ("c", "Y")])
    if nmos.gates != pmos.gates:
        raise ValueError(f"{name}: NMOS and PMOS gates are not in one column each")
    n_low, n_high = single_contact_span(NMOS_LOW, n_width)
    p_low, p_high = single_contact_span(PMOS_LOW, p_width)

    # supplies
    cell.to_rail(pmos.contacts["VDD"], p_high, "VDD")
    cell.to_rail(pmos.contacts["VDD_2"], p_high, "VDD")
    cell.to_rail(nmos.contacts["VSS"], n_high, "VSS")

    # A: pad under the NMOS row, pin on its track
    a_gate = nmos.gates["A"]
    a_contact = (A_PAD[0] + A_PAD[1]) // 2
    cell.poly(a_gate - PAD // 2, A_PAD[0], a_gate + PAD // 2, A_PAD[1])
    cell.contact(a_gate, a_contact)
    a_x = track(A_TRACK)
    cell.pin("Metal1", "A", a_x - 105, A_PAD[0], a_gate + CONT // 2 + M1_END, A_PAD[1] - 5,
             label_at=(a_x, a_contact))

    # ISO_N: pad in the gap, pin on its track
    # The pad sits left of the gate to keep poly space to the inverter's pad.
    iso_pad = nmos.gates["ISO_N"] - 45
    cell.poly(iso_pad - PAD // 2, ISO_CONTACT - PAD // 2, iso_pad + PAD // 2, ISO_CONTACT + PAD // 2)
    cell.contact(iso_pad, ISO_CONTACT)
    iso_x = track(ISO_TRACK)
    # The bar runs past the via on the left to meet the Metal1 area rule.
    cell.pin("Metal1", "ISO_N", iso_x - 180, ISO_CONTACT - 105, iso_pad + CONT // 2 + M1_END, ISO_CONTACT + 105,
             label_at=(iso_x, ISO_CONTACT))

    # NET4: NAND output over the ISO_N pad to the inverter's gate pad, which sits
    # left of the inverter gate to keep Metal1 space to the Y strap
    inverter = nmos.gates["INV"]
    pad_contact = inverter - 85
    cell.poly(pad_contact - PAD // 2, NET4_CONTACT - PAD // 2, inverter + 65, NET4_CONTACT + PAD // 2)
    cell.contact(pad_contact, NET4_CONTACT)
    cell.metal1(pad_contact - CONT // 2, NET4_CONTACT - CONT // 2 - M1_END, pad_contact + CONT // 2,
                NET4_CONTACT + CONT // 2 + M1_END)
    net4_low = nmos.contacts["NET4"]
    cell.metal1(net4_low - CONT // 2, NET4_CONTACT - CONT // 2, pad_contact, NET4_CONTACT + CONT // 2)
    metal1_column(cell, net4_low, n_low, NET4_CONTACT + CONT // 2)
    metal1_column(cell, pmos.contacts["NET4"], NET4_CONTACT - CONT // 2, p_high)

    # Y: strap from the NMOS to the PMOS drain, widened for a Via1 on its track
    y_x = track(Y_TRACK)
    if y_x != nmos.contacts["Y"]:
        raise ValueError(f"{name}: the Y strap is off Metal2 track {Y_TRACK}")
    metal1_column(cell, y_x, n_low, p_high)
    cell.pin("Metal1", "Y", y_x - 105, Y_VIA - 145, y_x + 105, Y_VIA + 145)
    cell.check_bands(nmos=(nmos,), pmos=(pmos,))
    return cell
