"""Row template on the kit's CoreSite: rails, ties, wells, implants and the second-supply pin."""

from lumora.primitives import CONT, M2_WIDTH, VIA1, Drawing, nm
from lumora.rules import rule

SITE = 480
HEIGHT = 3780
RAIL_HALF = 220
TIE_HALF = 150
TIE_PSD_HALF = 180
WELL_TIE = (3630, 3930)

# The VDD-edge well band: NW.e around the well-tie strip, which every cell draws from
# edge to edge as the kit cells do. Across a shared VDD rail the bands and strips of
# the two rows then overlap and merge at any site offset.
NWELL_OVERHANG = nm(rule("NW.e"))
VDD_BAND = (WELL_TIE[0] - NWELL_OVERHANG, WELL_TIE[1] + NWELL_OVERHANG)
NWELL_Y = (1750, VDD_BAND[1])
PSD_OVERHANG = 70
PMOS_PSD_Y = (1760, 3600)

# Where a power stripe crosses a rail, pdngen drops a via stack whose Metal2 pad is
# 0.29 um tall and centred on the rail. Every Metal2 shape of a cell keeps M2.b from
# that pad, or a supply pin merges with it wherever the placer puts the cell.
GRID_PAD_REACH = 145
METAL2_INSET = GRID_PAD_REACH + nm(rule("M2.b"))

# Bands in which the generators place devices: the NMOS band keeps pSD.j from the
# substrate tie implant and NW.d from the well, the PMOS band keeps NW.c and pSD.i.
NMOS_BAND = (480, 1440)
PMOS_BAND = (2060, 3300)

# Legal zone of a TVDD NWell island: NW.f to the substrate ties at the VSS edge,
# NW.b1 to the cell's own VDD band, which is also where the next row's well ends,
# and NW.b1 to a neighbour's well 0.30 um past its side.
ISLAND_Y = (TIE_HALF + nm(rule("NW.f")), VDD_BAND[0] - nm(rule("NW.b1")))
ISLAND_SIDE = 2100
ISLAND_TIE_IN = 240

# Metal1 supply bus under an island's devices: M1.e over the VSS rail, one Via1 landing tall
ISLAND_BUS = (RAIL_HALF + nm(rule("M1.e")), RAIL_HALF + nm(rule("M1.e")) + VIA1 + 2 * nm(rule("V1.c")))


def track(index):
    """x of a vertical Metal2 track inside the cell."""
    return index * SITE


class RowCell(Drawing):
    """A row cell of whole sites with the kit's rails, ties, well and implants."""

    def __init__(self, name, sites, vdd="VDD", vdd_well=True):
        super().__init__(name)
        self.sites = sites
        self.width = sites * SITE
        self.vdd = vdd
        self.rect("prBoundary.boundary", 0, 0, self.width, HEIGHT)
        self.rails()
        self.substrate_tie()
        self.vdd_band()
        if vdd_well:
            self.vdd_well(0, self.width)

    def keep_inset(self, name, low, high):
        if name.startswith("Metal2.") and (low < METAL2_INSET or high > HEIGHT - METAL2_INSET):
            raise ValueError(f"{self.cell.name}: a {name} shape from y {low} to {high} nm comes within "
                             f"{METAL2_INSET} nm of a cell edge, where the grid's via pads reach")

    def rect(self, name, x0, y0, x1, y1):
        self.keep_inset(name, y0, y1)
        super().rect(name, x0, y0, x1, y1)

    def polygon(self, name, points):
        self.keep_inset(name, min(y for _, y in points), max(y for _, y in points))
        super().polygon(name, points)

    def rails(self):
        self.pin("Metal1", "VSS", 0, -RAIL_HALF, self.width, RAIL_HALF, label_at=(self.width // 2, 0))
        self.pin("Metal1", self.vdd, 0, HEIGHT - RAIL_HALF, self.width, HEIGHT + RAIL_HALF,
                 label_at=(self.width // 2, HEIGHT))

    def tie_contacts(self, y):
        for index in range(self.sites):
            self.contact(index * SITE + SITE // 2, y)

    def substrate_tie(self):
        self.rect("Activ.drawing", 0, -TIE_HALF, self.width, TIE_HALF)
        self.rect("pSD.drawing", -PSD_OVERHANG, -TIE_PSD_HALF, self.width + PSD_OVERHANG, TIE_PSD_HALF)
        self.tie_contacts(0)

    def vdd_band(self):
        """The VDD-edge well band and its well-tie strip from edge to edge, the strip contacted to the rail."""
        self.rect("NWell.drawing", -NWELL_OVERHANG, VDD_BAND[0], self.width + NWELL_OVERHANG, VDD_BAND[1])
        self.rect("Activ.drawing", 0, WELL_TIE[0], self.width, WELL_TIE[1])
        self.tie_contacts((WELL_TIE[0] + WELL_TIE[1]) // 2)

    def vdd_well(self, x0, x1):
        """The row's VDD well down to the PMOS band, with the PMOS implant, from x0 to x1.

        A span that starts or ends at a cell side reaches past it as the kit cells'
        wells do; an inner end stops at x0 or x1. The well joins the VDD band, which
        holds the tie.
        """
        left = x0 - NWELL_OVERHANG if x0 == 0 else x0
        right = x1 + NWELL_OVERHANG if x1 == self.width else x1
        self.rect("NWell.drawing", left, NWELL_Y[0], right, NWELL_Y[1])
        self.rect("pSD.drawing", x0 - PSD_OVERHANG if x0 == 0 else x0, PMOS_PSD_Y[0],
                  x1 + PSD_OVERHANG if x1 == self.width else x1, PMOS_PSD_Y[1])

    def to_rail(self, x, y, rail):
        """Metal1 from a contact column at x (top or bottom end y) to a rail."""
        half = CONT // 2
        if rail == "VSS":
            self.metal1(x - half, 0, x + half, y)
        else:
            self.metal1(x - half, y, x + half, HEIGHT)

    def island(self, x0, x1, tie_width=300, tie_y=None, y=ISLAND_Y):
        """TVDD NWell island from x0 to x1 with its N+ tie at the left end.

        Returns the tie's contact (x, y). The cell must have no VDD well down to the
        PMOS band, because that well would sit closer to the island than NW.b1 allows;
        the VDD band above stays. y gives the island's y range, which must keep NW.f
        from the substrate ties and NW.b1 from the band. tie_y gives the tie
        diffusion's y range when it must not fill the island's height.
        """
        if x0 < ISLAND_SIDE or x1 > self.width - ISLAND_SIDE:
            raise ValueError(f"{self.cell.name}: an island must stay {ISLAND_SIDE} nm inside both cell sides")
        low, high = y
        if low < ISLAND_Y[0]:
            raise ValueError(f"{self.cell.name}: an island from y {low} nm comes within NW.f of the substrate ties")
        if high > VDD_BAND[0] - nm(rule("NW.b1")):
            raise ValueError(f"{self.cell.name}: an island up to y {high} nm comes within NW.b1 of the VDD band "
                             f"from y {VDD_BAND[0]} nm")
        self.rect("NWell.drawing", x0, low, x1, high)
        tie = tie_y or (low + ISLAND_TIE_IN + 70, high - ISLAND_TIE_IN - 70)
        if tie[0] < low + ISLAND_TIE_IN or tie[1] > high - ISLAND_TIE_IN:
            raise ValueError(f"{self.cell.name}: the island tie must stay NW.e inside the island")
        self.rect("Activ.drawing", x0 + ISLAND_TIE_IN, tie[0], x0 + ISLAND_TIE_IN + tie_width, tie[1])
        contact = (x0 + ISLAND_TIE_IN + tie_width // 2, (tie[0] + tie[1]) // 2)
        self.contact(*contact)
        return contact

    def check_bands(self, nmos=(), pmos=()):
        """Every strip must lie in its band, or the row's wells and implants no longer fit it."""
        for strips, band, kind in ((nmos, NMOS_BAND, "NMOS"), (pmos, PMOS_BAND, "PMOS")):
            for strip in strips:
                if strip.y0 < band[0] or strip.y1 > band[1]:
                    raise ValueError(f"{self.cell.name}: a {kind} strip from {strip.y0} to {strip.y1} nm "
                                     f"leaves the {kind} band {band[0]} to {band[1]} nm")

    def supply_pin(self, name, index):
        """Second supply on a vertical Metal2 track, as tall as the Metal2 inset allows."""
        x = track(index)
        if not 0 < x < self.width:
            raise ValueError(f"{self.cell.name}: Metal2 track {index} is not inside the cell")
        half = M2_WIDTH // 2
        self.pin("Metal2", name, x - half, METAL2_INSET, x + half, HEIGHT - METAL2_INSET)
        return x

