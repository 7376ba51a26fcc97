import math

import pytest

from lumora import bench
from lumora.spice import SpiceError


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "-40",
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_SEED": "", "SIGNOFF_HBT": "typ", "SIGNOFF_VDDL": "0.6"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_setting_from_signoff(tmp_path):
    setting = bench.from_environment(environment(tmp_path))
    assert (setting.corner, setting.vdd, setting.temp, setting.vddl) == ("tt", 1.2, -40.0, 0.6)
    assert "hbt" not in setting.params


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
def test_missing_variable_fails(tmp_path, name):
    with pytest.raises(SpiceError):
        bench.from_environment(environment(tmp_path, **{name: None}))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError):
        bench.from_environment(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


@pytest.mark.parametrize("text", ["1.2V", "nan", ""])
def test_garbled_number_fails(tmp_path, text):
    changed = environment(tmp_path, SIGNOFF_VDD=text)
    with pytest.raises(SpiceError):
        bench.from_environment(changed)


def test_report_lines():
    assert bench.report({"drop_pct": 3.25, "wake_ns": 12.0}) == "drop_pct = 3.25\nwake_ns = 12"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_report_refuses_no_value(value):
    with pytest.raises(SpiceError):
        bench.report({"drop_pct": value})


def test_standalone_unknown_corner(tmp_path):
    with pytest.raises(SpiceError):
        bench.standalone("nokit_corner", [], tmp_path)


def test_instance_in_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CELL Y A VDD VSS\n.ends\n")
    setting = bench.Setting("tt", "tt", 1.2, 25.0, tmp_path / "header.spice", netlist, tmp_path)
    assert bench.instance(setting, "dut", "CELL", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}) == "xdut y a vdd 0 CELL"


@pytest.mark.parametrize("nets", [{"A": "a", "Y": "y", "VDD": "vdd"}, {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0",
                                                                          "B": "b"}])
def test_instance_with_other_ports_fails(tmp_path, nets):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CELL Y A VDD VSS\n.ends\n")
    setting = bench.Setting("tt", "tt", 1.2, 25.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(SpiceError):
        bench.instance(setting, "dut", "CELL", nets)
