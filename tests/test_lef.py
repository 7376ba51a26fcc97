import os
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from lumora.layers import layer
from lumora.lef import HEADER, LefError, Units, lef_text, main, parse_pins, write_lef

ROOT = Path(__file__).resolve().parents[1]
CELL = "lum_lef_demo"
PINS = {
    "A": ("INPUT", "SIGNAL"),
    "Y": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


# Test cell

def parts(width=1.44, height=3.78):
    """Shapes of a small row cell by group, so a case can drop or add one group."""
    return {
        "boundary": [("prBoundary.boundary", (0, 0, width, height))],
        "VSS": [
            ("Metal1.drawing", (0, -0.22, width, 0.22)),
            ("Metal1.pin", (0, -0.22, width, 0.22)),
            ("Metal1.drawing", (0.33, 0.22, 0.59, 1.21)),
            ("Metal1.text", ("VSS", width / 2, 0)),
        ],
        "VDD": [
            ("Metal1.drawing", (0, height - 0.22, width, height + 0.22)),
            ("Metal1.pin", (0, height - 0.22, width, height + 0.22)),
            ("Metal1.text", ("VDD", width / 2, height)),
        ],
        "A": [
            ("Metal1.drawing", (0.31, 1.52, 0.625, 1.85)),
            ("Metal1.pin", (0.31, 1.52, 0.625, 1.85)),
            ("Metal1.text", ("A", 0.48, 1.68)),
        ],
        "Y": [
            ("Metal2.drawing", (0.86, 0.6, 1.1, 3.0)),
            ("Metal2.pin", (0.86, 1.5, 1.1, 2.0)),
            ("Metal2.text", ("Y", 0.98, 1.75)),
        ],
        "wire": [("Metal1.drawing", (0.8, 0.6, 1.1, 1.2))],
        "wire2": [("Metal2.drawing", (0.2, 2.5, 0.6, 2.9))],
    }


def write_gds(path, groups, name=CELL, extra_tops=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for group in groups.values():
        for layer_name, shape in group:
            number, datatype = layer(layer_name)
            if layer_name.endswith(".text"):
                text, x, y = shape
                cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
            else:
                x1, y1, x2, y2 = shape
                cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))
    for top in extra_tops:
        library.new_cell(top)
    library.write_gds(str(path))
    return path


def demo_gds(tmp_path, **changes):
    groups = parts(**changes)
    return write_gds(tmp_path / f"{CELL}.gds", groups)


# LEF reading for the checks

def read_macro(text, name):
    """{(owner, layer): [rect]} and the set of pins with SHAPE ABUTMENT for one MACRO."""
    geometry, abutting = {}, set()
    inside, owner, current = False, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif not inside or not words:
            continue
        elif words == ["END", name]:
            break
        elif words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "SHAPE" and words[1] == "ABUTMENT":
            abutting.add(owner)
        elif words[0] == "LAYER" and words[-1] == ";" and len(words) == 3:
            current = words[1]
        elif words[0] == "RECT":
            rect = tuple(float(value) for value in words[1:5])
            geometry.setdefault((owner, current), []).append(rect)
        elif words[0] == "POLYGON":
            raise AssertionError(f"unexpected POLYGON in a Manhattan cell: {line}")
    return geometry, abutting


def region(rects):
    result = db.Region()
    for x1, y1, x2, y2 in rects:
        result.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return result.merged()


def same_area(rects, expected):
    return (region(rects) ^ region(expected)).is_empty()


# Abstract of the demo cell

def test_abstract_of_demo_cell(tmp_path):
    out = write_lef(demo_gds(tmp_path), CELL, PINS, tmp_path / "demo.lef")
    text = out.read_text()
    lines = text.splitlines()

    assert lines[0] == HEADER
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    for statement in ("CLASS CORE ;", "ORIGIN 0 0 ;", f"FOREIGN {CELL} 0 0 ;", "SIZE 1.44 BY 3.78 ;",
                      "SYMMETRY X Y ;", "SITE CoreSite ;"):
        assert f"  {statement}" in lines
    assert "END CoreSite" not in text
    assert text.endswith(f"\nEND {CELL}\n\nEND LIBRARY\n")

    geometry, abutting = read_macro(text, CELL)
    assert abutting == {"VDD", "VSS"}
    assert geometry[("A", "Metal1")] == [(0.31, 1.52, 0.625, 1.85)]
    assert geometry[("Y", "Metal2")] == [(0.86, 0.6, 1.1, 3.0)]
    assert same_area(geometry[("VDD", "Metal1")], [(0, 3.56, 1.44, 4.0)])
    assert same_area(geometry[("VSS", "Metal1")], [(0, -0.22, 1.44, 0.22), (0.33, 0.22, 0.59, 1.21)])
    assert geometry[("OBS", "Metal1")] == [(0.8, 0.6, 1.1, 1.2)]
    assert geometry[("OBS", "Metal2")] == [(0.2, 2.5, 0.6, 2.9)]
    assert set(geometry) == {("A", "Metal1"), ("Y", "Metal2"), ("VDD", "Metal1"), ("VSS", "Metal1"),
                             ("OBS", "Metal1"), ("OBS", "Metal2")}


def test_pins_follow_list_order(tmp_path):
    order = {name: PINS[name] for name in ("VSS", "Y", "VDD", "A")}
    text = lef_text(demo_gds(tmp_path), CELL, order)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == list(order)


def test_klayout_reads_the_abstract(tmp_path):
    out = write_lef(demo_gds(tmp_path), CELL, PINS, tmp_path / "demo.lef")
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell(CELL)
    assert cell is not None
    outline = layout.find_layer("OUTLINE")
    assert [str(shape.box) for shape in cell.shapes(outline).each()] == ["(0,0;1440,3780)"]
    names = set()
    for index in layout.layer_indexes():
        names |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    assert names == set(PINS)


@pytest.mark.parametrize("width", [0.48, 1.92, 4.8])
def test_widths_on_site_grid(tmp_path, width):
    text = lef_text(demo_gds(tmp_path, width=width), CELL, PINS)
    assert f"  SIZE {Units(0.001)(round(width * 1000))} BY 3.78 ;" in text.splitlines()


def test_number_format():
    units = Units(0.001)
    assert [units(value) for value in (0, 300, -220, 4000, 1445, 625, -5)] == ["0", "0.3", "-0.22", "4", "1.445", "0.625", "-0.005"]
    with pytest.raises(LefError, match="0.001 um grid"):
        Units(0.0005)(1)


# Merged ports

def test_port_covers_metal_beyond_pin_shape(tmp_path):
    groups = parts()
    groups["A"].append(("Metal1.drawing", (0.31, 1.85, 0.5, 2.6)))
    text = lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)
    geometry, _ = read_macro(text, CELL)
    assert same_area(geometry[("A", "Metal1")], [(0.31, 1.52, 0.625, 1.85), (0.31, 1.85, 0.5, 2.6)])
    assert geometry[("OBS", "Metal1")] == [(0.8, 0.6, 1.1, 1.2)]


def test_pin_on_two_metals(tmp_path):
    groups = parts()
    groups["A"] += [
        ("Metal2.drawing", (0.2, 1.0, 0.6, 1.3)),
        ("Metal2.pin", (0.2, 1.0, 0.6, 1.3)),
        ("Metal2.text", ("A", 0.4, 1.15)),
    ]
    text = lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)
    geometry, _ = read_macro(text, CELL)
    assert geometry[("A", "Metal1")] == [(0.31, 1.52, 0.625, 1.85)]
    assert geometry[("A", "Metal2")] == [(0.2, 1.0, 0.6, 1.3)]


def test_supply_off_the_rail_has_no_abutment(tmp_path):
    groups = parts()
    groups["VDDL"] = [
        ("Metal2.drawing", (0.2, 1.0, 0.6, 1.3)),
        ("Metal2.pin", (0.2, 1.0, 0.6, 1.3)),
        ("Metal2.text", ("VDDL", 0.4, 1.15)),
    ]
    pins = dict(PINS, VDDL=("INOUT", "POWER"))
    _, abutting = read_macro(lef_text(write_gds(tmp_path / "a.gds", groups), CELL, pins), CELL)
    assert abutting == {"VDD", "VSS"}


# Against the kit's own abstract

def kit_cell(tmp_path, name):
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    single = db.Layout()
    single.dbu = kit.dbu
    single.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path / f"{name}.gds"
    single.write(str(path))
    return path


@pytest.mark.parametrize("name, pins", [
    ("sg13g2_inv_1", PINS),
    ("sg13g2_a21o_1", {"A1": ("INPUT", "SIGNAL"), "A2": ("INPUT", "SIGNAL"), "B1": ("INPUT", "SIGNAL"),
                       "X": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}),
])
def test_kit_cell_matches_kit_lef(tmp_path, name, pins):
    kit_lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    expected, expected_abutting = read_macro(kit_lef.read_text(), name)
    text = lef_text(kit_cell(tmp_path, name), name, pins)
    ours, abutting = read_macro(text, name)
    assert set(ours) == set(expected)
    for key in expected:
        assert same_area(ours[key], expected[key]), key
    assert abutting == expected_abutting


# Boundary errors

def test_no_boundary(tmp_path):
    groups = parts()
    del groups["boundary"]
    with pytest.raises(LefError, match="exactly one prBoundary.boundary shape, it has 0"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_two_boundaries(tmp_path):
    groups = parts()
    groups["boundary"].append(("prBoundary.boundary", (0, 0, 0.96, 3.78)))
    with pytest.raises(LefError, match="it has 2"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


@pytest.mark.parametrize("width", [1.445, 1.435, 0.475])
def test_width_off_site_grid(tmp_path, width):
    groups = parts()
    groups["boundary"] = [("prBoundary.boundary", (0, 0, width, 3.78))]
    with pytest.raises(LefError, match="not a multiple of the CoreSite width"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


@pytest.mark.parametrize("height", [3.785, 3.775])
def test_height_off_site(tmp_path, height):
    groups = parts()
    groups["boundary"] = [("prBoundary.boundary", (0, 0, 1.44, height))]
    with pytest.raises(LefError, match="high"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_boundary_off_origin(tmp_path):
    groups = parts()
    groups["boundary"] = [("prBoundary.boundary", (0.005, 0, 1.445, 3.78))]
    with pytest.raises(LefError, match="not at"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_boundary_not_a_rectangle(tmp_path):
    groups = parts()
    path = tmp_path / "a.gds"
    write_gds(path, groups)
    library = gdstk.read_gds(str(path))
    number, datatype = layer("prBoundary.boundary")
    cell = library.top_level()[0]
    cell.filter([(number, datatype)], remove=True)
    cell.add(gdstk.Polygon([(0, 0), (1.44, 0), (1.44, 3.78), (0.48, 3.78), (0.48, 1), (0, 1)], layer=number, datatype=datatype))
    library.write_gds(str(path))
    with pytest.raises(LefError, match="not a rectangle"):
        lef_text(path, CELL, PINS)


# Pin and label errors

def test_pin_shape_without_label(tmp_path):
    groups = parts()
    groups["wire"].append(("Metal1.pin", (0.8, 0.6, 1.1, 1.2)))
    with pytest.raises(LefError, match="has no label"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_label_on_no_pin_shape(tmp_path):
    groups = parts()
    groups["wire"].append(("Metal1.text", ("A", 0.95, 0.9)))
    with pytest.raises(LefError, match="lies on no Metal1.pin shape"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_label_just_outside_pin_shape(tmp_path):
    groups = parts()
    groups["A"][2] = ("Metal1.text", ("A", 0.626, 1.68))
    with pytest.raises(LefError, match="lies on no Metal1.pin shape"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_label_on_other_metal_pin(tmp_path):
    groups = parts()
    groups["Y"][2] = ("Metal1.text", ("Y", 0.98, 1.75))
    with pytest.raises(LefError, match="lies on no Metal1.pin shape"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_listed_pin_missing(tmp_path):
    with pytest.raises(LefError, match="no pin shape for B"):
        lef_text(demo_gds(tmp_path), CELL, dict(PINS, B=("INPUT", "SIGNAL")))


def test_label_not_in_list(tmp_path):
    pins = {name: kind for name, kind in PINS.items() if name != "Y"}
    with pytest.raises(LefError, match="'Y' on Metal2.text is not in the pin list"):
        lef_text(demo_gds(tmp_path), CELL, pins)


def test_two_labels_on_one_pin_shape(tmp_path):
    groups = parts()
    groups["A"].append(("Metal1.text", ("Y", 0.5, 1.6)))
    with pytest.raises(LefError, match="two labels"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_pin_shape_not_drawn(tmp_path):
    groups = parts()
    groups["A"][0] = ("Metal1.drawing", (0.31, 1.52, 0.625, 1.8))
    with pytest.raises(LefError, match="not drawn on Metal1.drawing"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_metal_joining_two_pins(tmp_path):
    groups = parts()
    groups["A"].append(("Metal1.drawing", (0.4, 1.2, 0.5, 1.52)))
    with pytest.raises(LefError, match="joins pins A, VSS"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


def test_metal3_drawn(tmp_path):
    groups = parts()
    groups["wire3"] = [("Metal3.drawing", (0.2, 2.5, 0.6, 2.9))]
    with pytest.raises(LefError, match="Metal3.drawing"):
        lef_text(write_gds(tmp_path / "a.gds", groups), CELL, PINS)


@pytest.mark.parametrize("pins, message", [
    ({}, "empty"),
    (dict(PINS, A=("IN", "SIGNAL")), "direction IN"),
    (dict(PINS, A=("INPUT", "SUPPLY")), "use SUPPLY"),
    (dict(PINS, A=("INPUT",)), "needs"),
])
def test_bad_pin_list(tmp_path, pins, message):
    with pytest.raises(LefError, match=message):
        lef_text(demo_gds(tmp_path), CELL, pins)


# File errors

def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="there is no layout"):
        lef_text(tmp_path / "absent.gds", CELL, PINS)


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nnot a stream\n")
    with pytest.raises(LefError, match="can't read"):
        lef_text(path, CELL, PINS)


def test_wrong_top_cell(tmp_path):
    with pytest.raises(LefError, match="exactly one top cell named nocell"):
        lef_text(demo_gds(tmp_path), "nocell", PINS)


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "a.gds", parts(), extra_tops=("stray",))
    with pytest.raises(LefError, match="exactly one top cell"):
        lef_text(path, CELL, PINS)


def test_no_file_on_error(tmp_path):
    groups = parts()
    del groups["boundary"]
    out = tmp_path / "out.lef"
    with pytest.raises(LefError):
        write_lef(write_gds(tmp_path / "a.gds", groups), CELL, PINS, out)
    assert not out.exists()


# Command line

PIN_TEXT = "A:INPUT:SIGNAL,Y:OUTPUT:SIGNAL,VDD:INOUT:POWER,VSS:INOUT:GROUND"


def test_parse_pins():
    assert parse_pins(PIN_TEXT) == PINS
    assert parse_pins("Y:output tristate:signal") == {"Y": ("OUTPUT TRISTATE", "SIGNAL")}


@pytest.mark.parametrize("text", ["", "A:INPUT", "A:INPUT:SIGNAL:X", "A:INPUT:SIGNAL,A:INPUT:SIGNAL", "A::SIGNAL", "A:SIDEWAYS:SIGNAL"])
def test_parse_garbled_pins(text):
    with pytest.raises(LefError):
        parse_pins(text)


def test_command_line(tmp_path):
    gds = demo_gds(tmp_path)
    out = tmp_path / "views" / "demo.lef"
    result = subprocess.run([sys.executable, "-m", "lumora.lef", str(gds), CELL, str(out), "--pins", PIN_TEXT],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == lef_text(gds, CELL, PINS)


def test_command_line_errors(tmp_path, capsys):
    gds = demo_gds(tmp_path)
    assert main([str(gds), CELL, str(tmp_path / "a.lef"), "--pins", "A:INPUT"]) == 1
    assert main([str(gds), CELL, str(tmp_path / "b.lef"), "--pins", PIN_TEXT + ",B:INPUT:SIGNAL"]) == 1
    assert main([str(tmp_path / "absent.gds"), CELL, str(tmp_path / "c.lef"), "--pins", PIN_TEXT]) == 1
    assert "lumora.lef: error:" in capsys.readouterr().err
    assert not any(tmp_path.glob("*.lef"))
    with pytest.raises(SystemExit) as stop:
        main([str(gds), CELL, str(tmp_path / "d.lef")])
    assert stop.value.code != 0


def test_diagonal_metal_as_polygon(tmp_path):
    path = demo_gds(tmp_path)
    library = gdstk.read_gds(str(path))
    number, datatype = layer("Metal2.drawing")
    library.top_level()[0].add(gdstk.Polygon([(0.2, 0.6), (0.6, 0.6), (0.6, 0.8), (0.4, 1.0), (0.2, 1.0)],
                                             layer=number, datatype=datatype))
    library.write_gds(str(path))
    lines = lef_text(path, CELL, PINS).splitlines()
    obstruction = lines[lines.index("  OBS"):]
    assert "      POLYGON 0.2 0.6 0.2 1 0.4 1 0.6 0.8 0.6 0.6 ;" in obstruction
