import math
import os
import subprocess
from pathlib import Path

import gdstk
import pytest

from lumora import gridpads, kitdrc, library
from lumora.assembly import Placement, boundary, load, place
from lumora.cells.shifter import VDDL_TRACK
from lumora.gridpads import GridError, Pad
from lumora.kitdrc import read_markers
from lumora.layers import layer
from lumora.rules import rule
from lumora.template import GRID_PAD_REACH, HEIGHT, METAL2_INSET, SITE, RowCell, track

RUN_FOLDER = library.ROOT / "build" / "gridpads"
CASE = Path(__file__).parent / "cases" / "grid_pads"
NM = 1000
SPACE = round(rule("M2.b") * NM)
CELLS = tuple(library.catalogue())
SHIFTER = "LUSHRCC_X1"
ORIENTATIONS = ((False, False), (True, False), (False, True), (True, True))
OPENROAD_TIMEOUT = 300
DRC_TIMEOUT = 600

# Copies stand this far apart, with their rails carried on past their sides.
GAP = 2000


# The grid that pdngen builds

@pytest.fixture(scope="module")
def grid():
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    listing = RUN_FOLDER / "grid.txt"
    listing.unlink(missing_ok=True)
    environment = dict(os.environ, GRID_PADS_OUT=str(listing))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CASE / "grid_pads.tcl")],
                            cwd=RUN_FOLDER, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=OPENROAD_TIMEOUT)
    (RUN_FOLDER / "openroad.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"openroad exited with {result.returncode}, see {RUN_FOLDER / 'openroad.log'}"
    return gridpads.read_grid(listing)


@pytest.fixture(scope="module")
def pad(grid):
    """A rail pad inside the core, its x from the site grid's origin and its y from the rail."""
    core_left, _, core_right, _ = (round(value * NM / grid.dbu_per_um) for value in grid.core)
    inside = [pad for pad in gridpads.rail_pads(grid) if core_left <= pad.box[0] and pad.box[2] <= core_right]
    assert inside, "no rail pad lies inside the core"
    first = inside[0]
    shift_x = first.box[0] - (first.box[0] - core_left) % SITE
    shift_y = round(first.middle)

    def moved(box):
        return (box[0] - shift_x, box[1] - shift_y, box[2] - shift_x, box[3] - shift_y)

    shape = Pad("", moved(first.box), tuple(moved(cut) for cut in first.cuts))
    widths = {pad.box[2] - pad.box[0] for pad in inside}
    assert widths == {shape.box[2] - shape.box[0]}, f"the core's rail pads have several widths, {sorted(widths)} nm"
    return shape


def test_grid_pad_sets_the_metal2_inset(grid):
    reach = gridpads.pad_reach(grid)
    assert reach == GRID_PAD_REACH
    assert METAL2_INSET == reach + SPACE


def test_core_pad_is_1_84_by_0_29_um(pad):
    assert pad.box[2] - pad.box[0] == 1840 and pad.box[3] - pad.box[1] == 290


# Pads over every cell

def pad_positions(width, shape):
    """Pad offsets from a cell's origin, a site apart, wherever a pad comes within M2.b of the cell."""
    size = shape.box[2] - shape.box[0]
    first = math.floor((-size - SPACE - shape.box[0]) / SITE)
    last = math.ceil((width + SPACE - shape.box[0]) / SITE)
    return [index * SITE for index in range(first, last + 1)
            if shape.box[0] + index * SITE < width + SPACE and shape.box[2] + index * SITE > -SPACE]


def moved_pad(shape, net, dx, dy):
    def move(box):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
    return Pad(net, move(shape.box), tuple(move(cut) for cut in shape.cuts))


def rectangle(name, box):
    number, datatype = layer(name)
    return gdstk.rectangle((box[0] / NM, box[1] / NM), (box[2] / NM, box[3] / NM), layer=number, datatype=datatype)


def pad_shapes(pads):
    return [rectangle("Metal2.drawing", pad.box) for pad in pads] + \
        [rectangle("Via1.drawing", cut) for pad in pads for cut in pad.cuts]


def rail_extensions(x, width, reach):
    return [rectangle("Metal1.drawing", (left, edge - 220, right, edge + 220))
            for left, right in ((x - reach, x), (x + width, x + width + reach)) for edge in (0, HEIGHT)]


def arrangement(names, widths, shape, offsets=None, orientations=ORIENTATIONS):
    """Copies of each cell in every orientation, with pads on both rails at their offsets.

    Offsets one group apart share a copy; the group is wide enough that two pads on one
    rail keep M2.b. Returns the placements, the rail extensions and the pads.
    """
    size = shape.box[2] - shape.box[0]
    group = math.ceil((size + SPACE) / SITE)
    reach = size + SPACE + SITE
    placements, extensions, pads = [], [], []
    x = 0
    for name in names:
        width = widths[name]
        positions = offsets[name] if offsets else pad_positions(width, shape)
        for flip, mirror in orientations:
            for start in range(group):
                chosen = [offset for offset in positions if (offset // SITE) % group == start]
                if not chosen:
                    continue
                placements.append(Placement(name, x / NM, 0, flip=flip, mirror=mirror))
                extensions += rail_extensions(x, width, reach)
                nets = ("VDD", "VSS") if flip else ("VSS", "VDD")
                for offset in chosen:
                    pads += [moved_pad(shape, nets[0], x + offset, 0), moved_pad(shape, nets[1], x + offset, HEIGHT)]
                x += width + 2 * reach + GAP
    return placements, extensions, pads


def moved_pin(name, new_name, text, inset, folder):
    """A copy of a cell whose Metal2 pin labelled text stops inset nm from both edges."""
    cell = library.generate(name).copy(new_name)
    labels = [label for label in cell.labels if (label.layer, label.texttype) == layer("Metal2.text")
              and label.text == text]
    if len(labels) != 1:
        raise ValueError(f"{name} has {len(labels)} {text} labels on Metal2")
    spot = labels[0].origin
    for kind in ("Metal2.drawing", "Metal2.pin"):
        number, datatype = layer(kind)
        hits = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)
                and polygon.contain(spot)]
        if len(hits) != 1:
            raise ValueError(f"{name} has {len(hits)} {kind} shapes under {text}")
        (x0, _), (x1, _) = hits[0].bounding_box()
        cell.remove(hits[0])
        cell.add(gdstk.rectangle((x0, inset / NM), (x1, (HEIGHT - inset) / NM), layer=number, datatype=datatype))
    path = Path(folder) / f"{new_name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    gds = gdstk.Library(new_name, unit=1e-6, precision=1e-9)
    gds.add(cell)
    gds.write_gds(str(path))
    return path


def pin_offsets(shape, x, width):
    """The first offset at which a pad covers a Metal2 track at x."""
    size = shape.box[2] - shape.box[0]
    return [offset for offset in pad_positions(width, shape)
            if shape.box[0] + offset <= x - 100 and x + 100 <= shape.box[0] + offset + size][:1]


@pytest.fixture(scope="module")
def layouts(pad):
    """Pads over every cell, and over a shifter whose VDDL pin is 5 nm closer to the edges than the inset."""
    folder = RUN_FOLDER / "cells"
    sources = [library.write_gds(name, folder) for name in CELLS]
    sources.append(moved_pin(SHIFTER, "LUSHRCC_X1_NEAR", "VDDL", METAL2_INSET - 5, folder))
    sources.append(moved_pin(SHIFTER, "LUSHRCC_X1_SHORT", "VDDL", 105, folder))
    widths = {name: boundary(cell)[2] for name, cell in load(sources).items()}

    # The moved pins are tried unmirrored only, where the pad's offset puts it over them.
    built = {}
    offsets = pin_offsets(pad, track(VDDL_TRACK), widths[SHIFTER])
    unmirrored = ((False, False), (True, False))
    cases = {
        "clean": (CELLS, None, ORIENTATIONS),
        "near": (("LUSHRCC_X1_NEAR",), {"LUSHRCC_X1_NEAR": offsets}, unmirrored),
        "short": (("LUSHRCC_X1_SHORT",), {"LUSHRCC_X1_SHORT": offsets}, unmirrored),
    }
    for case, (names, chosen, orientations) in cases.items():
        placements, extensions, pads = arrangement(names, widths, pad, chosen, orientations)
        cells_only = place(RUN_FOLDER / f"{case}_cells.gds", f"gridpads_{case}_cells", placements, sources,
                           shapes=extensions)
        with_pads = place(RUN_FOLDER / f"{case}.gds", f"gridpads_{case}", placements, sources,
                          shapes=extensions + pad_shapes(pads))
        built[case] = (cells_only, with_pads, pads)
    return built


@pytest.fixture(scope="module")
def drc(layouts):
    """The kit's DRC on the clean and the near layouts, side by side on two cores."""
    runs = {case: kitdrc.start(layouts[case][1], f"gridpads_{case}", RUN_FOLDER / f"{case}_drc",
                               RUN_FOLDER / f"{case}_drc.log") for case in ("clean", "near")}
    try:
        return {case: read_markers(kitdrc.finish(run, DRC_TIMEOUT)) for case, run in runs.items()}
    finally:
        for run in runs.values():
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()


def test_every_cell_orientation_and_site_gets_pads(layouts, pad):
    _, _, pads = layouts["clean"]
    assert len(pads) == 2 * len(ORIENTATIONS) * sum(
        len(pad_positions(boundary(library.generate(name))[2], pad)) for name in CELLS)


def test_pads_over_every_cell_pass_the_kit_drc(drc):
    assert drc["clean"] == []


def test_pads_over_every_cell_touch_no_other_net(layouts):
    cells_only, _, pads = layouts["clean"]
    assert gridpads.pad_clashes(cells_only, pads) == []


def test_pin_5nm_inside_the_inset_fails_the_kit_drc(drc):
    assert drc["near"], "the kit's DRC found nothing"
    assert {category for category, _ in drc["near"]} == {"M2.b"}


def test_pin_5nm_inside_the_inset_fails_the_own_check(layouts):
    cells_only, _, pads = layouts["near"]
    problems = gridpads.pad_clashes(cells_only, pads)
    assert len(problems) == 4, problems
    assert all("VDDL Metal2" in problem and "0.205 um" in problem for problem in problems), problems


def test_pin_at_the_old_inset_shorts_to_the_pads(layouts):
    cells_only, _, pads = layouts["short"]
    problems = gridpads.pad_clashes(cells_only, pads)
    assert len(problems) == 4, problems
    assert all("shorts to VDDL" in problem for problem in problems), problems


@pytest.mark.parametrize("name", CELLS)
def test_built_metal2_keeps_the_inset(name):
    cell = library.generate(name)
    for kind in ("Metal2.drawing", "Metal2.pin"):
        number, datatype = layer(kind)
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (_, y0), (_, y1) = polygon.bounding_box()
                assert round(y0 * NM) >= METAL2_INSET and round(y1 * NM) <= HEIGHT - METAL2_INSET, (kind, y0, y1)


# The row template's guard

@pytest.mark.parametrize("y0, y1, refused", [
    (METAL2_INSET, HEIGHT - METAL2_INSET, False),
    (METAL2_INSET - 5, 2000, True),
    (2000, HEIGHT - METAL2_INSET + 5, True),
])
def test_template_refuses_metal2_inside_the_inset(y0, y1, refused):
    cell = RowCell("inset", 4)
    if refused:
        with pytest.raises(ValueError, match="of a cell edge"):
            cell.rect("Metal2.drawing", 400, y0, 600, y1)
        with pytest.raises(ValueError, match="of a cell edge"):
            cell.polygon("Metal2.pin", [(400, y0), (600, y0), (600, y1), (400, y1)])
    else:
        cell.rect("Metal2.drawing", 400, y0, 600, y1)
        cell.polygon("Metal2.pin", [(400, y0), (600, y0), (600, y1), (400, y1)])


def test_template_lets_metal1_reach_the_edge():
    RowCell("edge", 4).rect("Metal1.drawing", 400, 0, 600, HEIGHT)


# The own check on small cases

def little_layout(path, metal2_low, label="TVDD", rail="VSS"):
    """A labelled Metal1 rail at y 0 and a Metal2 line from metal2_low up."""
    top = gdstk.Cell("little")
    top.add(rectangle("Metal1.drawing", (0, -220, 6000, 220)),
            rectangle("Metal2.drawing", (2000, metal2_low, 2200, 2000)))
    if rail:
        top.add(gdstk.Label(rail, (3.0, 0.0), layer=layer("Metal1.text")[0], texttype=layer("Metal1.text")[1]))
    if label:
        top.add(gdstk.Label(label, (2.1, 1.5), layer=layer("Metal2.text")[0], texttype=layer("Metal2.text")[1]))
    gds = gdstk.Library(unit=1e-6, precision=1e-9)
    gds.add(top)
    gds.write_gds(str(path))
    return path


LITTLE_PAD = Pad("VSS", (1000, -145, 2840, 145), ((1100, -95, 1290, 95),))


def test_pad_at_the_metal2_space_passes(tmp_path):
    assert gridpads.pad_clashes(little_layout(tmp_path / "at.gds", 145 + SPACE), [LITTLE_PAD]) == []


def test_pad_one_grid_step_under_the_space_fails(tmp_path):
    problems = gridpads.pad_clashes(little_layout(tmp_path / "under.gds", 145 + SPACE - 5), [LITTLE_PAD])
    assert len(problems) == 1 and "0.205 um" in problems[0] and "TVDD" in problems[0]


@pytest.mark.parametrize("label, clashes", [("VSS", 0), ("TVDD", 1), ("", 1)])
def test_a_pad_may_touch_only_its_own_net(tmp_path, label, clashes):
    problems = gridpads.pad_clashes(little_layout(tmp_path / "touch.gds", 100, label=label), [LITTLE_PAD])
    assert len(problems) == clashes and all("shorts" in problem for problem in problems)


def test_pad_on_the_wrong_rail_or_off_every_rail_raises(tmp_path):
    path = little_layout(tmp_path / "rail.gds", 400)
    with pytest.raises(GridError, match="lies on the VSS rail"):
        gridpads.pad_clashes(path, [Pad("VDD", LITTLE_PAD.box, LITTLE_PAD.cuts)])
    with pytest.raises(GridError, match="no single labelled"):
        gridpads.pad_clashes(path, [Pad("VSS", (7000, -145, 8840, 145), ())])
    unnamed = little_layout(tmp_path / "unnamed.gds", 400, rail="")
    with pytest.raises(GridError, match="no single labelled"):
        gridpads.pad_clashes(unnamed, [LITTLE_PAD])


def test_missing_or_garbled_layout_raises(tmp_path):
    with pytest.raises(GridError):
        gridpads.pad_clashes(tmp_path / "absent.gds", [LITTLE_PAD])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(GridError):
        gridpads.pad_clashes(garbled, [LITTLE_PAD])


# Reading the grid listing

LISTING = """DBU 1000
CORE 0 0 4800 7560
ROW 0 0 4800 3780
ROW 0 3780 4800 7560
VIA 1 VSS Metal1 1000 -220 2840 220
VIA 1 VSS Via1 1100 -95 1290 95
VIA 1 VSS Metal2 1000 -145 2840 145
VIA 2 VSS Metal2 1000 -145 2840 145
VIA 2 VSS Via2 1100 -95 1290 95
VIA 3 VDD Metal1 1000 3560 2840 4000
VIA 3 VDD Via1 1100 3685 1290 3875
VIA 3 VDD Metal2 1000 {top_low} 2840 {top_high}
END
"""


def listing(tmp_path, text):
    path = tmp_path / "grid.txt"
    path.write_text(text)
    return path


def test_listing_gives_the_reach(tmp_path):
    grid = gridpads.read_grid(listing(tmp_path, LISTING.format(top_low=3635, top_high=3925)))
    assert gridpads.pad_reach(grid) == 145
    assert [pad.net for pad in gridpads.rail_pads(grid)] == ["VSS", "VDD"]


@pytest.mark.parametrize("low, high", [(3630, 3930), (3640, 3920)], ids=["taller_second", "shorter_second"])
def test_pads_of_two_heights_raise(tmp_path, low, high):
    grid = gridpads.read_grid(listing(tmp_path, LISTING.format(top_low=low, top_high=high)))
    with pytest.raises(GridError, match="several heights"):
        gridpads.pad_reach(grid)


def test_pad_off_the_row_edge_raises(tmp_path):
    text = LISTING.format(top_low=3635, top_high=3925).replace("1000 -145 2840 145", "1000 -140 2840 150")
    with pytest.raises(GridError, match="not centred"):
        gridpads.pad_reach(gridpads.read_grid(listing(tmp_path, text)))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("END\n", ""),
    lambda text: text.replace("ROW 0 0 4800 3780", "ROW 0 0 4800"),
    lambda text: text.replace("VIA 1 VSS Via1 1100", "VIA 1 VSS Via1 11x0"),
    lambda text: text + "VIA 4 VSS Metal2 0 0 1 1\n",
    lambda text: text.replace("DBU 1000\n", ""),
    lambda text: text.replace("CORE", "CORNER"),
], ids=["no_end", "short_row", "garbled_number", "after_end", "no_dbu", "unknown_line"])
def test_garbled_listing_raises(tmp_path, change):
    with pytest.raises(GridError):
        gridpads.read_grid(listing(tmp_path, change(LISTING.format(top_low=3635, top_high=3925))))


def test_missing_listing_raises(tmp_path):
    with pytest.raises(GridError):
        gridpads.read_grid(tmp_path / "absent.txt")
