import pytest

from lumora.primitives import Drawing, contact_rows, mos_strip, stepped_strip


def test_one_contact_at_the_narrowest_diffusion():
    assert contact_rows(0, 300) == [150]


def test_diffusion_a_grid_step_too_narrow_fails():
    with pytest.raises(ValueError, match="too narrow"):
        contact_rows(0, 295)


def test_second_contact_from_640_nm():
    assert len(contact_rows(0, 635)) == 1
    assert contact_rows(0, 640) == [150, 490]


def test_strip_pitches():
    strip = mos_strip(Drawing("pitch"), 1000, 0, 300,
                      [("c", "S"), ("g", "G1"), ("c", "D"), ("g", "G2"), ("u", "N"), ("g", "G3"),
                       ("u", "M", 400), ("g", "G4"), ("c", "E")])
    assert strip.contacts == {"S": 1000, "D": 1510, "E": 2860}
    assert strip.gates == {"G1": 1255, "G2": 1765, "G3": 2075, "G4": 2605}
    assert (strip.x0, strip.x1) == (850, 3010)


def test_strip_must_end_on_contacts():
    with pytest.raises(ValueError, match="contacted node"):
        mos_strip(Drawing("open"), 0, 0, 300, [("c", "S"), ("g", "G")])


def test_unknown_item_fails():
    with pytest.raises(ValueError, match="unknown"):
        mos_strip(Drawing("odd"), 0, 0, 300, [("c", "S"), ("x", "G"), ("c", "D")])


def test_empty_box_fails():
    with pytest.raises(ValueError, match="empty"):
        Drawing("empty").metal1(10, 0, 10, 100)


def stepped(gate_x, second=None, widths=(300, 300), **edge):
    items = [("c", "S", 0), ("g", "G1", gate_x, widths[0])]
    if second is not None:
        items.append(("g", "G2", second, widths[1]))
    items.append(("c", "D", (second or gate_x) + 255))
    return stepped_strip(Drawing("stepped"), items, **(edge or {"low": 480}))


def test_stepped_gate_at_the_contact_spacing():
    assert stepped(255).gates == {"G1": 255}


def test_stepped_gate_a_grid_step_closer_fails():
    with pytest.raises(ValueError, match="too close to contact S"):
        stepped(250)


def test_stepped_gates_at_the_poly_space():
    assert stepped(255, 255 + 310).gates == {"G1": 255, "G2": 565}


def test_stepped_gates_a_grid_step_closer_fail():
    with pytest.raises(ValueError, match="too close"):
        stepped(255, 255 + 305)


def test_stepped_uncontacted_node_keeps_one_width():
    with pytest.raises(ValueError, match="one width"):
        stepped(255, 565, widths=(300, 400))


def test_stepped_strip_lines_up_on_one_edge():
    with pytest.raises(ValueError, match="exactly one"):
        stepped(255, low=480, high=3300)
    strip = stepped(255, high=3300)
    assert (strip.y0, strip.y1) == (3000, 3300)
