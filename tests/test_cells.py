import re
import tomllib

import gdstk
import pytest

from lumora import library
from lumora.layers import layer
from lumora.template import HEIGHT, ISLAND_SIDE, METAL2_INSET, SITE, VDD_BAND, RowCell

UM = 1000


ISLAND_CELLS = ("LUHDR_X4", "LURDFF_X1")
FINGER_TABLES = ("LUHDR_X4",)


def devices(name):
    """{device: (model, width in nm, multiplier)} and the port list of a cell's CDL."""
    text = (library.CELLS / f"{name}.cdl").read_text()
    ports = re.search(rf"^\.SUBCKT {name} (.+)$", text, re.M).group(1).split()
    found = {}
    for line in text.splitlines():
        if line.startswith("M"):
            fields = line.split()
            width = re.search(r"\bw=([\d.]+)n\b", line).group(1)
            count = re.search(r"\bm=(\d+)\b", line).group(1)
            found[fields[0][1:]] = (fields[5], round(float(width)), int(count))
    return found, ports


def merged(cell, name, low=-1.0, high=5.0):
    """Bounding boxes in um of the merged shapes of one layer, clipped to y from low to high."""
    number, datatype = layer(name)
    drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    window = gdstk.rectangle((-10, low), (100, high))
    boxes = []
    for polygon in gdstk.boolean(gdstk.boolean(drawn, [], "or"), window, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    return sorted(boxes)


def shapes(cell, name):
    number, datatype = layer(name)
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def sized_schematics():
    with open(library.CELLS / "sizes.toml", "rb") as file:
        names = tomllib.load(file)
    return [name for name in names if name not in FINGER_TABLES and (library.CELLS / f"{name}.cdl").exists()]


@pytest.mark.parametrize("name", sized_schematics())
def test_schematic_follows_sizing_table(name):
    found, ports = devices(name)
    sizes = library.sizes(name)
    assert set(found) == set(sizes)
    for device, width in sizes.items():
        assert found[device][1] == round(width * UM), device


@pytest.mark.parametrize("name", list(library.catalogue()))
def test_schematic_ports_are_the_pins(name):
    assert set(devices(name)[1]) == set(library.pins(name))


def test_header_fingers_follow_sizing_table():
    found, _ = devices("LUHDR_X4")
    sizes = library.sizes("LUHDR_X4")
    assert found == {"MP": ("sg13_lv_pmos", round(sizes["finger"] * UM), sizes["fingers"])}


def test_header_finger_count_must_fit():
    from lumora.cells import header
    sizes = dict(library.sizes("LUHDR_X4"))
    sizes["fingers"] = 22
    with pytest.raises(ValueError, match="holds 20 fingers"):
        header.build("LUHDR_X4", sizes)
    sizes["fingers"], sizes["finger"] = 20, 0.585
    with pytest.raises(ValueError, match="does not fit"):
        header.build("LUHDR_X4", sizes)


def test_shifter_has_ten_devices_and_mn2_source_driven():
    found, _ = devices("LUSHRCC_X1")
    assert len(found) == 10
    line = next(line for line in (library.CELLS / "LUSHRCC_X1.cdl").read_text().splitlines()
                if line.startswith("MMn2 "))
    assert line.split()[1:4] == ["Q2", "VDDL", "A"]


@pytest.mark.parametrize("name", list(library.catalogue()))
def test_row_template(name):
    cell = library.generate(name)
    boundary = shapes(cell, "prBoundary.boundary")
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0]
    assert (x0, y0) == (0, 0) and y1 == pytest.approx(HEIGHT / UM)
    width = x1
    assert round(width * UM) % SITE == 0
    rails = sorted(box for box in shapes(cell, "Metal1.pin") if box[1][0] - box[0][0] == pytest.approx(width))
    assert [(round(b[0][1], 3), round(b[1][1], 3)) for b in rails] == [(-0.22, 0.22), (3.56, 4.0)]
    wells = merged(cell, "NWell.drawing")
    band = (-0.24, 3.39, round(width + 0.24, 3), 4.17)
    # every cell draws the VDD band and its well-tie strip from edge to edge
    assert merged(cell, "Activ.drawing", low=3.6) == [(0.0, 3.63, width, 3.93)]
    if name == "LUHDR_X4":
        assert sorted(wells) == [band, (2.1, 0.39, round(width - 2.1, 3), 1.59)]
    elif name in ISLAND_CELLS:
        # a VDD well down to y 1.75 from the left side, then the island NW.b1 beyond
        # it and 2.10 um inside the right side, under the band
        island = merged(cell, "NWell.drawing", high=1.7)
        assert len(island) == 1 and (island[0][1], island[0][3]) == (0.39, 1.59)
        vdd = merged(cell, "NWell.drawing", low=1.7, high=3.39)
        assert len(vdd) == 1 and vdd[0][:2] == (-0.24, 1.75)
        assert island[0][0] >= vdd[0][2] + 1.8 - 1e-9 and island[0][2] <= width - 2.1 + 1e-9
        assert [well for well in wells if well[3] == 4.17] == [(-0.24, 1.75, band[2], 4.17)]
    else:
        assert wells == [(-0.24, 1.75, round(width + 0.24, 3), 4.17)]


@pytest.mark.parametrize("name, supply", [("LUSHRCC_X1", "VDDL"), ("LUHDR_X4", "TVDD"), ("LURDFF_X1", "TVDD")])
def test_second_supply_pin_stops_inside_the_cell(name, supply):
    cell = library.generate(name)
    pins = shapes(cell, "Metal2.pin")
    assert len(pins) == 1
    (x0, y0), (x1, y1) = pins[0]
    assert round(y0 * UM) == METAL2_INSET and round(y1 * UM) == HEIGHT - METAL2_INSET
    assert round((x0 + x1) / 2 * UM) % SITE == 0
    labels = [label.text for label in cell.labels if (label.layer, label.texttype) == layer("Metal2.text")]
    assert labels == [supply]


@pytest.mark.parametrize("name, pins", [("LUSHRCC_X1", {"A", "Y"}), ("LUISOLO_X1", {"A", "ISO_N", "Y"}),
                                        ("LUHDR_X4", {"SLEEP"}),
                                        ("LURDFF_X1", {"D", "CLK", "RESET_B", "SAVE", "RESTORE", "Q", "Q_N"})])
def test_signal_pins_reach_a_metal2_track(name, pins):
    cell = library.generate(name)
    number, datatype = layer("Metal1.text")
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == (number, datatype) and label.text in pins:
            found[label.text] = label.origin
    assert set(found) == pins
    boxes = shapes(cell, "Metal1.pin")
    half, side, end = 0.095, 0.01, 0.05

    def lands(box, x, y, x_margin, y_margin):
        return (box[0][0] <= x - half - x_margin + 1e-9 and box[1][0] >= x + half + x_margin - 1e-9
                and box[0][1] <= y - half - y_margin + 1e-9 and box[1][1] >= y + half + y_margin - 1e-9)

    for pin, (x, y) in found.items():
        track = round(x * UM / SITE) * SITE / UM
        assert any(lands(box, track, y, side, end) or lands(box, track, y, end, side) for box in boxes), pin


def test_strip_widths_must_agree():
    sizes = dict(library.sizes("LUSHRCC_X1"))
    sizes["Mp5"] = 0.35
    from lumora.cells import shifter
    with pytest.raises(ValueError, match="one width"):
        shifter.build("LUSHRCC_X1", sizes)


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        library.sizes("nokit_inv_1")


@pytest.mark.parametrize("kind, low, high, fits", [
    ("nmos", 480, 1440, True), ("nmos", 475, 900, False), ("nmos", 900, 1445, False),
    ("pmos", 2060, 3300, True), ("pmos", 2055, 2500, False), ("pmos", 2500, 3305, False),
])
def test_band_limits(kind, low, high, fits):
    from lumora.primitives import Strip
    from lumora.template import RowCell
    cell = RowCell("band", 4)
    strips = {kind: (Strip(y0=low, y1=high),)}
    if fits:
        cell.check_bands(**strips)
    else:
        with pytest.raises(ValueError, match=f"{kind.upper()} band"):
            cell.check_bands(**strips)


def schematic_decks():
    return sorted((library.ROOT / "tests" / "cases").glob("*_schematic/*.spice"))


def deck_ports(text, name):
    """Port lists of every .subckt of name and the nodes of every instance of it in one deck."""
    definitions, instances = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            definitions.append([field for field in fields[2:] if "=" not in field])
        elif fields and fields[0][0] in "Xx" and name in fields:
            instances.append(fields[1:fields.index(name)])
    return definitions, instances


@pytest.mark.parametrize("deck", schematic_decks(), ids=lambda path: path.name)
def test_schematic_decks_follow_the_cdl_port_order(deck):
    text = deck.read_text()
    used = [name for name in library.catalogue() if name in text]
    assert used, f"{deck.name} names no library cell"
    for name in used:
        _, ports = devices(name)
        definitions, instances = deck_ports(text, name)
        assert all(definition == ports for definition in definitions), definitions
        assert all(nodes == ["0" if port == "VSS" else port.lower() for port in ports] for nodes in instances), instances


def test_deck_port_check_sees_swapped_supplies():
    text = ".subckt LUSHRCC_X1 A Y VDDL VDD VSS\n.ends\nXshift a y vddl vdd 0 LUSHRCC_X1 wn1=1\n"
    definitions, instances = deck_ports(text, "LUSHRCC_X1")
    assert definitions == [["A", "Y", "VDDL", "VDD", "VSS"]] and instances == [["a", "y", "vddl", "vdd", "0"]]
    assert definitions[0] != devices("LUSHRCC_X1")[1]


@pytest.mark.parametrize("low, high, refused", [
    (390, 1590, ""), (390, 1595, "NW.b1 of the VDD band"), (385, 1590, "NW.f of the substrate ties"),
])
def test_island_keeps_its_limits_to_the_band_and_the_ties(low, high, refused):
    """The island's legal zone is y 0.39 to 1.59 um: NW.f above the 0.15 um tie, NW.b1 under the band at 3.39 um."""
    cell = RowCell("ISLAND_TRY", 12, vdd_well=False)
    if refused:
        with pytest.raises(ValueError, match=refused):
            cell.island(ISLAND_SIDE, 12 * SITE - ISLAND_SIDE, y=(low, high))
    else:
        cell.island(ISLAND_SIDE, 12 * SITE - ISLAND_SIDE, y=(low, high))
        assert (VDD_BAND[0] - high) / UM == pytest.approx(1.80)
