import copy
import json
from pathlib import Path

import pytest

from lumora import headercount
from lumora.headercount import HeaderCountError

CASES = Path(__file__).resolve().parent / "cases" / "headercount"
NETLIST = CASES / "block.json"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
FLOORPLAN = CASES / "floorplan.toml"

# Hand calculation of the case, at 0.1 ns, halfway along both libraries' slew index (0.05, 0.15), so every
# table is read at the mean of its two rows (shown in brackets below). Loads are rise capacitances, on the load index (0.001, 0.011) pF.
#
#   net q = flop Q: logic A 0.002 + aon inverter A 0.003 = 0.005 pF, 0.4 along the load index
#   net d = logic Y: flop D 0.004 pF, 0.3 along
#
#   clock   flop CLK on VDD: rise 0.005 + fall 0.009 pJ                                    = 14 fJ
#   outputs flop Q: rise from CLK (0.030, 0.040) at 0.4 = 0.034,
#             fall from RESET_B 0.040 over CLK (0.020, 0.030) at 0.4 = 0.024, mean         = 37 fJ
#           flop Q_N, unconnected, at the first load: rise 0.008, fall 0.002, mean 5 fJ; the flop's event
#             counts once, at its larger output, Q
#           logic Y: rise from A (0.010, 0.020) at 0.3 = 0.013 over B 0.006,
#             fall from B (0.010, 0.020) at 0.3 = 0.013 over A 0.004, mean                  = 13 fJ
#   inputs  flop D on VDD: rise 0.001, fall 0.004, mean                                     = 2.5 fJ
#   nets    0.5 x (0.005 + 0.004) pF x 1.08^2 V^2                                           = 5.2488 fJ
#   leakage flop 3000 pW (VDD's larger state) + logic 700 pW                                = 3.7 nW
#
# The TVDD groups and the header's leakage (0.9 pJ, 90 nW, 50 nW) must not be counted. The current is
# (71.7488 fJ x 50 MHz + 3.7 nW) / 1.08 V = 3.59114 uW / 1.08 V = 3.325130 uA.
CLOCK_J = 14e-15
OUTPUT_J = 50e-15
INPUT_J = 2.5e-15
NET_J = 5.2488e-15
LEAKAGE_W = 3.7e-9
CURRENT_A = 3.591140e-6 / 1.08
OTHER_LEAKAGE_W = 700e-12
AREA_SW_UM2 = 54.0


def close(expected, rel=1e-9):
    """Relative only: pytest's default absolute margin would swallow femtojoules."""
    return pytest.approx(expected, rel=rel, abs=0)


def run(netlist=NETLIST, kit=KIT, ours=OURS, floorplan=FLOORPLAN):
    return headercount.count(netlist, kit, ours, floorplan)


def swapped(text, first, second):
    assert text.count(first) == 1 and text.count(second) == 1, (first, second)
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def netlist_with(folder, change):
    design = json.loads(NETLIST.read_text())
    change(design["modules"]["sw"]["cells"])
    return write(folder, "block.json", json.dumps(design))


def floorplan_with(folder, width_um):
    return write(folder, "floorplan.toml", FLOORPLAN.read_text().replace("core_width_um = 100.0",
                                                                      f"core_width_um = {width_um!r}"))


# Current

def test_hand_calculation():
    found = run()
    parts = found["parts"]
    assert parts.clock == close(CLOCK_J)
    assert parts.output == close(OUTPUT_J)
    assert parts.input == close(INPUT_J)
    assert parts.net == close(NET_J)
    assert parts.leakage == close(LEAKAGE_W)
    assert found["current"] == close(CURRENT_A)
    assert (found["needed"], found["headers"], found["failures"]) == (1, 1, [])


def test_largest_related_pin_in_both_orders(tmp_path):
    text = KIT.read_text()
    text = swapped(text, 'values ("0.010, 0.020", "0.010, 0.020");', 'values ("0.006, 0.006", "0.006, 0.006");')
    text = swapped(text, 'values ("0.004, 0.004", "0.004, 0.004");', 'values ("0.011, 0.019", "0.009, 0.021");')
    found = run(kit=write(tmp_path, "kit.lib", text))
    assert found["parts"].output == close(OUTPUT_J)


@pytest.mark.parametrize("rise, fall, output_j", [("0.006", "0.002", OUTPUT_J), ("0.090", "0.070", 56e-15)])
def test_a_flop_event_counts_once_at_its_larger_output(tmp_path, rise, fall, output_j):
    # Unconnected Q_N reads its first load column: 5 fJ as given, under Q's 37 fJ, or with its first entries
    # raised (0.090 + 0.010) / 2 = 0.050 and (0.070 + 0.002) / 2 = 0.036 pJ, a mean of 43 fJ over it
    text = OURS.read_text().replace('values ("0.006, 0.008", "0.010, 0.012");',
                                    f'values ("{rise}, 0.008", "0.010, 0.012");')
    text = text.replace('values ("0.002, 0.004", "0.002, 0.004");', f'values ("{fall}, 0.004", "0.002, 0.004");')
    assert run(ours=write(tmp_path, "ours.lib", text))["parts"].output == close(output_j)


def test_largest_leakage_state_in_both_orders(tmp_path):
    kit = write(tmp_path, "kit.lib", swapped(KIT.read_text(), "value : 400;", "value : 700;"))
    ours = write(tmp_path, "ours.lib", swapped(OURS.read_text(), "value : 1000;", "value : 3000;"))
    assert run(kit=kit, ours=ours)["parts"].leakage == close(LEAKAGE_W)


@pytest.mark.parametrize("multiple", [1, 2])
@pytest.mark.parametrize("side, extra", [(-1, 0), (1, 1)])
def test_current_just_past_a_multiple_of_the_rating(tmp_path, multiple, side, extra):
    current = multiple * headercount.RATING_A * (1 + side * 1e-6)
    dynamic = (CLOCK_J + OUTPUT_J + INPUT_J + NET_J) * headercount.FREQUENCY_HZ
    flop_pw = (current * headercount.VDD_V - dynamic - OTHER_LEAKAGE_W) * 1e12
    ours = write(tmp_path, "ours.lib", OURS.read_text().replace("value : 3000;", f"value : {flop_pw!r};"))
    found = run(ours=ours)
    assert found["current"] == close(current)
    assert found["needed"] == multiple + extra


def test_rows_set_the_count_when_the_current_is_small():
    assert headercount.header_count(1e-6, 8) == 8
    assert headercount.header_count(8 * headercount.RATING_A, 8) == 8
    assert headercount.header_count(8 * headercount.RATING_A * (1 + 1e-9), 8) == 9


# Limits

@pytest.mark.parametrize("change, found_headers", [
    (lambda cells: cells.pop("header"), 0),
    (lambda cells: cells.update(spare=copy.deepcopy(cells["header"])), 2),
])
def test_header_count_one_short_and_one_over_fails(tmp_path, change, found_headers):
    found = run(netlist=netlist_with(tmp_path, change))
    assert (found["needed"], found["headers"]) == (1, found_headers)
    assert found["failures"] == [f"the netlist has {found_headers} LUHDR_X4 in sw, the count is 1"]


@pytest.mark.parametrize("width_um, fails", [(38.5, True), (38.6, False)])
def test_utilisation_just_above_the_limit_fails(tmp_path, width_um, fails):
    found = run(floorplan=floorplan_with(tmp_path, width_um))
    area, space, used = found["utilisations"]["sw"]
    assert (area, space) == close((AREA_SW_UM2, 2.0 * width_um))
    assert (used > headercount.UTILISATION_LIMIT) == fails
    assert bool(found["failures"]) == fails


def test_command_writes_the_report_and_fails_on_a_short_count(tmp_path):
    out = tmp_path / "headers.rst"
    arguments = ["--kit-lib", str(KIT), "--lib", str(OURS), "--floorplan", str(FLOORPLAN), "--out", str(out)]
    assert headercount.main(["--netlist", str(NETLIST)] + arguments) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith(".. Generated by python -m lumora.headercount")
    assert any(line.startswith("total") and line.split()[-1] == f"{CURRENT_A * 1e6:.3f}" for line in lines)

    short = netlist_with(tmp_path, lambda cells: cells.pop("header"))
    assert headercount.main(["--netlist", str(short)] + arguments) == 1
    assert "the count is 1" in out.read_text()


# Inputs that must fail

def test_missing_inputs_fail(tmp_path):
    missing = tmp_path / "none"
    for arguments in ({"netlist": missing}, {"kit": missing}, {"ours": missing}, {"floorplan": missing}):
        with pytest.raises(HeaderCountError, match="there is no"):
            run(**arguments)


def test_command_fails_without_a_report_on_a_missing_input(tmp_path):
    out = tmp_path / "headers.rst"
    assert headercount.main(["--netlist", str(tmp_path / "none.json"), "--kit-lib", str(KIT), "--lib", str(OURS),
                             "--floorplan", str(FLOORPLAN), "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("text", [NETLIST.read_text()[:-40], "[]", '{"modules": {}}'])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(HeaderCountError):
        run(netlist=write(tmp_path, "block.json", text))


@pytest.mark.parametrize("library", ["kit", "ours"])
def test_garbled_liberty_fails(tmp_path, library):
    source = KIT if library == "kit" else OURS
    garbled = write(tmp_path, source.name, source.read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(HeaderCountError, match="can't parse"):
        run(**{library: garbled})


def test_garbled_floorplan_fails(tmp_path):
    with pytest.raises(HeaderCountError):
        run(floorplan=write(tmp_path, "floorplan.toml", FLOORPLAN.read_text().replace("rows = 1", "rows = ", 1)))


def test_cell_without_liberty_fails(tmp_path):
    netlist = netlist_with(tmp_path, lambda cells: cells["logic"].update(type="kit_nor2"))
    with pytest.raises(HeaderCountError, match="kit_nor2 has no Liberty entry"):
        run(netlist=netlist)


@pytest.mark.parametrize("old, new, message", [
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1mW";', "leakage_power_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "capacitive_load_unit"),
    ('time_unit : "1ns";', "", "time_unit"),
    ("nom_voltage : 1.08;", "nom_voltage : 1.2;", "not the ss corner"),
])
def test_unexpected_unit_or_corner_fails(tmp_path, old, new, message):
    with pytest.raises(HeaderCountError, match=message):
        run(ours=write(tmp_path, "ours.lib", OURS.read_text().replace(old, new)))


def test_missing_table_fails(tmp_path):
    text = OURS.read_text()
    table = '        fall_power (energy_2x2) {\n          values ("0.002, 0.004", "0.002, 0.004");\n        }\n'
    assert text.count(table) == 1
    with pytest.raises(HeaderCountError, match="Q_N has no fall_power"):
        run(ours=write(tmp_path, "ours.lib", text.replace(table, "")))


def test_missing_leakage_fails(tmp_path):
    text = KIT.read_text()
    states = ('    leakage_power () {\n      value : 400;\n      when : "!A&!B";\n    }\n'
              '    leakage_power () {\n      value : 700;\n      when : "A&B";\n    }\n')
    assert text.count(states) == 1
    with pytest.raises(HeaderCountError, match="kit_nand2 in kit.lib has no leakage_power"):
        run(kit=write(tmp_path, "kit.lib", text.replace(states, "")))


# Table reading

@pytest.mark.parametrize("slew_ns, fails", [(0.1501, True), (0.1499, False), (0.0499, True), (0.0501, False)])
def test_a_slew_just_outside_the_index_fails(monkeypatch, slew_ns, fails):
    monkeypatch.setattr(headercount, "SLEW_NS", slew_ns)
    if fails:
        with pytest.raises(HeaderCountError, match="outside the index"):
            run()
    else:
        assert run()["failures"] == []


@pytest.mark.parametrize("end_pf, fails", [("0.0039", True), ("0.0041", False)])
def test_a_load_just_over_the_index_fails(tmp_path, end_pf, fails):
    # the kit's logic cell drives net d, 0.004 pF
    text = KIT.read_text().replace('index_2 ("0.001, 0.011");', f'index_2 ("0.001, {end_pf}");')
    kit = write(tmp_path, "kit.lib", text)
    if fails:
        with pytest.raises(HeaderCountError, match="outside the index"):
            run(kit=kit)
    else:
        assert run(kit=kit)["failures"] == []


def test_an_index_that_does_not_rise_fails(tmp_path):
    text = KIT.read_text().replace('index_1 ("0.05, 0.15");', 'index_1 ("0.15, 0.05");')
    with pytest.raises(HeaderCountError, match="does not rise"):
        run(kit=write(tmp_path, "kit.lib", text))
