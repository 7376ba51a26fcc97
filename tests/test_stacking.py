from dataclasses import replace

import pytest

from lumora import stacking
from lumora.stacking import Item, Meeting, Parts, StackingError

# A made-up catalogue: an island cell of 3 sites, a plain cell of 2, kit neighbours and fillers
SITES = {"ISL": 3, "PLAIN": 2, "KIT_A": 2, "KIT_B": 3, "FILL_1": 1, "FILL_2": 2}
CELLS = ("PLAIN", "ISL")
ISLANDS = ("ISL",)
PARTS = Parts(CELLS, ISLANDS, (("KIT_A", False), ("KIT_B", True)), {"FILL_1": 1, "FILL_2": 2})


def spans(lower, upper, offset):
    """Left and right ends in sites of a lower cell at 0 and an upper cell at offset."""
    return (0, SITES[lower]), (offset, offset + SITES[upper])


@pytest.mark.parametrize("offset", [-5, -1, 0, 2, 4])
def test_reflections_match_the_drawn_boxes(offset):
    meeting = Meeting("VDD", "ISL", False, "PLAIN", True, offset)
    _, mirrored, swapped, both = stacking.images(meeting, SITES)
    (l0, l1), (u0, u1) = spans("ISL", "PLAIN", offset)
    # reflected in x about 0: the lower cell now spans (-l1, -l0), the upper (-u1, -u0)
    assert mirrored == Meeting("VDD", "ISL", True, "PLAIN", False, -u1 - -l1)
    # reflected in the rail: the upper cell is now below, the lower above
    assert swapped == Meeting("VDD", "PLAIN", True, "ISL", False, l0 - u0)
    assert both == Meeting("VDD", "PLAIN", False, "ISL", True, -l1 - -u1)


def test_every_image_has_one_canonical_form():
    meeting = Meeting("VSS", "ISL", True, "PLAIN", False, 3)
    forms = {stacking.canonical(image, SITES) for image in stacking.images(meeting, SITES)}
    assert len(forms) == 1
    other = Meeting("VSS", "ISL", True, "PLAIN", False, 2)
    assert stacking.canonical(other, SITES) not in forms
    assert stacking.canonical(replace(meeting, rail="VDD"), SITES) not in forms


def test_reach_ends_two_sites_past_the_overlap():
    offsets = stacking.reach("ISL", "PLAIN", SITES)
    assert offsets[0] == -2 - 2 and offsets[-1] == 3 + 2
    assert -5 not in offsets and 6 not in offsets


def test_needed_leaves_out_pairs_without_an_island():
    need = stacking.needed(CELLS, ISLANDS, SITES)
    assert stacking.canonical(Meeting("VDD", "PLAIN", False, "PLAIN", False, 0), SITES) not in need
    assert stacking.canonical(Meeting("VDD", "PLAIN", False, "ISL", True, 5), SITES) not in need
    assert stacking.canonical(Meeting("VDD", "PLAIN", False, "ISL", True, 4), SITES) in need
    assert stacking.canonical(Meeting("VSS", "ISL", False, "ISL", True, -5), SITES) in need
    assert stacking.canonical(Meeting("VSS", "ISL", False, "ISL", True, -6), SITES) not in need


def test_needed_with_a_cell_without_width_raises():
    with pytest.raises(StackingError, match="no width"):
        stacking.needed(("ISL", "nokit_cell"), ISLANDS, SITES)


@pytest.mark.parametrize("x, found", [(5, True), (6, False), (-4, True), (-5, False)])
def test_meetings_of_an_upper_cell(x, found):
    lower = [Item("KIT_A", -2), Item("ISL", 0), Item("KIT_A", 3)]
    meetings = stacking.meetings_of(Item("PLAIN", x), lower, "VDD", SITES, CELLS)
    expected = {stacking.canonical(Meeting("VDD", "ISL", False, "PLAIN", False, x), SITES)}
    assert meetings == (expected if found else set())


def test_rails_alternate_up_a_stack():
    rows = [[Item("ISL", 0)], [Item("ISL", 1)], [Item("ISL", 2)]]
    found = stacking.placed([rows], SITES, CELLS)
    assert found == {stacking.canonical(Meeting("VDD", "ISL", False, "ISL", False, 1), SITES),
                     stacking.canonical(Meeting("VSS", "ISL", False, "ISL", False, 1), SITES)}


def test_fill_closes_a_gap_or_raises():
    assert stacking.fill(3, {"FILL_1": 1, "FILL_2": 2}) == ["FILL_2", "FILL_1"]
    assert stacking.fill(0, {"FILL_1": 1}) == []
    with pytest.raises(StackingError):
        stacking.fill(3, {"FILL_2": 2})


@pytest.mark.parametrize("cells", [("PLAIN", "ISL"), ("ISL", "PLAIN")])
def test_wanted_is_the_most_named_cell_in_either_order(cells):
    need = {Meeting("VDD", "ISL", False, "PLAIN", False, 0), Meeting("VDD", "ISL", False, "ISL", False, 1)}
    assert stacking.wanted(need, cells) == "ISL"
    assert stacking.shares(need, cells) == {"ISL": 0.75, "PLAIN": 0.25}


def test_pack_places_every_needed_meeting_between_kit_neighbours():
    stacks = stacking.pack(PARTS, SITES, row_sites=40)
    assert stacking.needed(CELLS, ISLANDS, SITES) <= stacking.placed(stacks, SITES, CELLS)
    for rows in stacks:
        for row in rows:
            assert row[0].cell.startswith("KIT") and row[-1].cell.startswith("KIT")
            for left, right in zip(row, row[1:]):
                assert left.x + SITES[left.cell] == right.x
                if left.cell in CELLS:
                    assert right.cell.startswith("KIT")
                if right.cell in CELLS:
                    assert left.cell.startswith("KIT")


def test_pack_that_runs_out_of_rows_raises():
    with pytest.raises(StackingError, match="still missing after 1 rows"):
        stacking.pack(PARTS, SITES, row_sites=40, max_rows=1)


@pytest.mark.parametrize("parts", [
    Parts(CELLS, ISLANDS, (), {"FILL_1": 1}),
    Parts(CELLS, ISLANDS, (("nokit_cell", False),), {"FILL_1": 1}),
    Parts(CELLS, ISLANDS, (("KIT_A", False),), {"FILL_1": 2}),
])
def test_pack_with_unknown_or_missing_parts_raises(parts):
    with pytest.raises(StackingError):
        stacking.pack(parts, SITES, row_sites=40)
