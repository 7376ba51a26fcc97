import copy
import json
from pathlib import Path

import pytest

from lumora import blocknet
from lumora.blocknet import NetlistError

CASE = Path(__file__).resolve().parent / "cases" / "blocknet"
FLOP_PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}


@pytest.fixture
def netlist():
    return json.loads((CASE / "netlist.json").read_text())


def run(tmp_path, netlist, dont_use=None):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(netlist))
    dont_use_path = CASE / "aon_l.dont_use"
    if dont_use is not None:
        dont_use_path = tmp_path / "aon_l.dont_use"
        dont_use_path.write_text("\n".join(dont_use) + "\n")
    return blocknet.check(path, dont_use_path, CASE / "cells.toml")


def flop(clock, data, reset, output):
    return {"type": "sg13g2_dfrbpq_1", "port_directions": dict(FLOP_PINS),
            "connections": {"CLK": [clock], "D": [data], "RESET_B": [reset], "Q": [output]}}


def gate_from(netlist, net):
    netlist["modules"]["aon_h"]["cells"]["clock_gate"]["connections"]["GATE"] = [net]


def test_the_case_passes(tmp_path, netlist):
    report = run(tmp_path, netlist)
    assert report["domains"] == ["aon_h", "aon_l", "sw"]
    assert report["aon_l_types"] == ["sg13g2_dfrbpq_1", "sg13g2_inv_1"]
    assert len(report["aon_l_allowed"]) == 8
    assert report["synchroniser_flops"] == 2


# Synchroniser

def test_one_flop_before_the_gate_fails(tmp_path, netlist):
    gate_from(netlist, 8)
    with pytest.raises(NetlistError, match="passes 1 flops"):
        run(tmp_path, netlist)


def test_a_third_flop_passes(tmp_path, netlist):
    netlist["modules"]["aon_h"]["cells"]["gate_enable"] = flop(2, 9, 6, 20)
    gate_from(netlist, 20)
    assert run(tmp_path, netlist)["synchroniser_flops"] == 3


def test_the_shifter_straight_into_the_gate_fails(tmp_path, netlist):
    gate_from(netlist, 7)
    with pytest.raises(NetlistError, match="passes 0 flops"):
        run(tmp_path, netlist)


def test_a_module_input_into_the_gate_fails(tmp_path, netlist):
    gate_from(netlist, 4)
    with pytest.raises(NetlistError, match="comes from no shifter"):
        run(tmp_path, netlist)


def test_a_flop_on_another_clock_does_not_count(tmp_path, netlist):
    cells = netlist["modules"]["aon_h"]["cells"]
    cells["sync_second"]["connections"]["CLK"] = [12]
    with pytest.raises(NetlistError, match="passes 1 flops"):
        run(tmp_path, netlist)


def test_gates_between_the_flops_pass_the_count_through(tmp_path, netlist):
    cells = netlist["modules"]["aon_h"]["cells"]
    cells["invert"] = {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                       "connections": {"A": [9], "Y": [20]}}
    gate_from(netlist, 20)
    assert run(tmp_path, netlist)["synchroniser_flops"] == 2


@pytest.mark.parametrize("short_pin", ["A", "B"])
def test_the_shorter_of_two_branches_counts(tmp_path, netlist, short_pin):
    cells = netlist["modules"]["aon_h"]["cells"]
    long_pin = "B" if short_pin == "A" else "A"
    cells["merge"] = {"type": "sg13g2_nand2_1", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                      "connections": {short_pin: [8], long_pin: [9], "Y": [20]}}
    gate_from(netlist, 20)
    with pytest.raises(NetlistError, match="passes 1 flops"):
        run(tmp_path, netlist)


def test_a_reset_path_starts_no_path(tmp_path, netlist):
    # the reset shifter reaches both flops' RESET_B, yet only the data path counts
    assert run(tmp_path, netlist)["synchroniser_flops"] == 2


def test_a_netlist_without_a_clock_gate_fails(tmp_path, netlist):
    del netlist["modules"]["aon_h"]["cells"]["clock_gate"]
    with pytest.raises(NetlistError, match="no clock gate"):
        run(tmp_path, netlist)


# AON_L cell types

KIT = ["sg13g2_a21oi_1", "sg13g2_buf_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_lgcp_1", "sg13g2_nand2_1",
       "sg13g2_nor2_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_xor2_1"]


def test_a_dont_use_list_that_leaves_nine_types_fails(tmp_path, netlist):
    with pytest.raises(NetlistError, match="leaves 9 kit cell types"):
        run(tmp_path, netlist, dont_use=["sg13g2_xor2_1"])


def test_a_dont_use_list_of_globs(tmp_path, netlist):
    report = run(tmp_path, netlist, dont_use=["sg13g2_x*", "sg13g2_lgcp_1"])
    assert report["aon_l_allowed"] == [name for name in KIT if name not in
                                       ("sg13g2_xnor2_1", "sg13g2_xor2_1", "sg13g2_lgcp_1")]


def test_aon_l_with_a_dont_use_type_fails(tmp_path, netlist):
    netlist["modules"]["aon_l"]["cells"]["toggle"]["type"] = "sg13g2_xor2_1"
    with pytest.raises(NetlistError, match="outside its allowed set: sg13g2_xor2_1"):
        run(tmp_path, netlist)


def test_aon_l_with_all_eight_types_passes(tmp_path, netlist):
    cells = netlist["modules"]["aon_l"]["cells"]
    allowed = [name for name in KIT if name not in ("sg13g2_xor2_1", "sg13g2_lgcp_1")]
    for number, kind in enumerate(allowed):
        cells[f"extra{number}"] = {"type": kind, "port_directions": {}, "connections": {}}
    assert run(tmp_path, netlist)["aon_l_types"] == allowed


def test_an_empty_dont_use_list_fails(tmp_path, netlist):
    with pytest.raises(NetlistError, match="empty"):
        run(tmp_path, netlist, dont_use=["# nothing"])


# Domains and library cells

def test_a_leaf_cell_at_the_top_fails(tmp_path, netlist):
    netlist["modules"]["wakeup"]["cells"]["loose"] = {"type": "sg13g2_inv_1", "connections": {}}
    with pytest.raises(NetlistError, match="must hold exactly"):
        run(tmp_path, netlist)


def test_a_domain_instance_under_another_name_fails(tmp_path, netlist):
    cells = netlist["modules"]["wakeup"]["cells"]
    cells["u_sw"] = cells.pop("sw")
    with pytest.raises(NetlistError, match="must hold exactly"):
        run(tmp_path, netlist)


def test_a_missing_library_cell_fails(tmp_path, netlist):
    del netlist["modules"]["sw"]["cells"]["header"]
    with pytest.raises(NetlistError, match="uses no LUHDR_X4"):
        run(tmp_path, netlist)


def test_a_library_cell_one_level_down_counts(tmp_path, netlist):
    modules = netlist["modules"]
    modules["bank"] = {"attributes": {}, "ports": {}, "cells": {"header": modules["sw"]["cells"].pop("header")}}
    modules["sw"]["cells"]["bank"] = {"type": "bank", "connections": {}}
    assert "LUHDR_X4" in run(tmp_path, netlist)["library_cells"]


# Inputs

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        blocknet.check(tmp_path / "none.json", CASE / "aon_l.dont_use", CASE / "cells.toml")


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "netlist.json"
    path.write_text('{"modules": {"aon_l": ')
    with pytest.raises(NetlistError):
        blocknet.check(path, CASE / "aon_l.dont_use", CASE / "cells.toml")


def test_a_netlist_without_a_domain_fails(tmp_path, netlist):
    del netlist["modules"]["aon_l"]
    with pytest.raises(NetlistError, match="no module aon_l"):
        run(tmp_path, netlist)


def test_a_missing_cells_file_fails(tmp_path, netlist):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(netlist))
    with pytest.raises(NetlistError):
        blocknet.check(path, CASE / "aon_l.dont_use", tmp_path / "cells.toml")


def test_the_command_line_fails_on_a_bad_netlist(tmp_path, netlist, capsys):
    broken = copy.deepcopy(netlist)
    gate_from(broken, 7)
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(broken))
    assert blocknet.main([str(path), "--dont-use", str(CASE / "aon_l.dont_use"),
                          "--cells", str(CASE / "cells.toml")]) == 1
    assert "FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "there is no netlist"), ('{"modules": ', "is not valid JSON"), ("[]", "has no modules"),
    ('{"modules": {}}', "has no modules"), ('{"modules": []}', "has no modules"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "netlist.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        blocknet.read_netlist(path)


@pytest.mark.parametrize("value, expected", [("00000000000000000000000000000001", True), ("1", True),
                                             ("00000000000000000000000000000000", False), ("", False)])
def test_attribute_flags_read_as_bit_strings(value, expected):
    assert blocknet.flag({"attributes": {"top": value}}, "top") is expected
    assert blocknet.flag({}, "top") is False
