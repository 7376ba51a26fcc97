import math
from pathlib import Path

import numpy
import pytest

from lumora import bench, headerbench, liberty
from lumora.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases" / "header_x4"
ROOT = Path(__file__).resolve().parent.parent
TVDD = 1.2
LEVEL = headerbench.WAKE_LEVEL * TVDD


# operating points

def test_point_reads_names_and_values():
    point = headerbench.read_point(CASES / "drop.txt", ["v(vdd)", "v(tvdd)"])
    assert point["v(vdd)"] == pytest.approx(1.17356761)
    assert headerbench.drop_pct(point, point["v(tvdd)"]) == pytest.approx(2.2027, rel=1e-4)


def test_leakage_is_the_current_out_of_tvdd():
    point = headerbench.read_point(CASES / "leak.txt", ["i(vtvdd)"])
    assert headerbench.off_leak_na(point) == pytest.approx(0.5291, rel=1e-4)


@pytest.mark.parametrize("name", ["two_rows.txt", "no_row.txt", "garbled.txt", "ragged.txt", "nan.txt",
                                  "missing.txt"])
def test_unreadable_point_fails(name):
    with pytest.raises(SpiceError):
        headerbench.read_point(CASES / name, ["v(vdd)"])


def test_point_without_the_vector_fails():
    with pytest.raises(SpiceError):
        headerbench.read_point(CASES / "drop.txt", ["i(vtvdd)"])


# wake-up

def wake_wave(tau=4e-9, start=0.0, stop=headerbench.WINDOW_S, edge_at=2e-9, edge=1e-9, rises=True):
    """SLEEP falls over edge from edge_at, and VDD then charges from start towards TVDD with time constant tau."""
    time = numpy.concatenate([numpy.linspace(0.0, edge_at, 5), edge_at + numpy.linspace(0.0, 100e-9, 2001)[1:],
                              numpy.linspace(edge_at + 101e-9, stop, 50)])
    sleep = TVDD * (1.0 - numpy.clip((time - edge_at) / edge, 0.0, 1.0))
    after = numpy.clip(time - edge_at - edge / 2, 0.0, None)
    vdd = TVDD - (TVDD - start) * numpy.exp(-after / tau) if rises else numpy.full_like(time, start)
    return {"time": time, "v(sleep)": sleep, "v(vdd)": vdd}


def test_wake_runs_from_sleep_half_to_vdd_ninety_percent():
    assert headerbench.wake_ns(wake_wave(), TVDD) == pytest.approx(4.0 * math.log(10), rel=1e-3)


def test_wake_is_measured_from_the_falling_edge():
    # a rising SLEEP edge would start the count at its own half level, 1 ns later
    wave = wake_wave()
    wave["v(sleep)"] = TVDD - wave["v(sleep)"]
    with pytest.raises(SpiceError):
        headerbench.wake_ns(wave, TVDD)


@pytest.mark.parametrize("end, reached", [(LEVEL * 1.001, True), (LEVEL * 0.999, False)])
def test_vdd_at_the_window_end_on_either_side_of_ninety_percent(end, reached):
    # VDD ramps linearly from the edge to `end` at the window's last sample
    wave = wake_wave(rises=False)
    time = wave["time"]
    wave["v(vdd)"] = numpy.clip((time - 2.5e-9) / (time[-1] - 2.5e-9), 0.0, 1.0) * end
    found = headerbench.wake_ns(wave, TVDD)
    whole = (time[-1] - 2.5e-9) * 1e9
    if reached:
        assert found == pytest.approx(whole * LEVEL / end, rel=1e-3)
    else:
        assert found == pytest.approx(whole)
    assert found > 400


def test_vdd_that_never_rises_gives_the_lower_bound(capsys):
    found = headerbench.wake_ns(wake_wave(rises=False), TVDD)
    assert found == pytest.approx((headerbench.WINDOW_S - 2.5e-9) * 1e9)
    assert "lower bound" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["charged", "short", "no_edge", "sleep_low", "vdd_up_early"])
def test_unusable_wake_transient_fails(case):
    wave = wake_wave()
    if case == "charged":
        wave = wake_wave(start=0.1 * TVDD)
    elif case == "short":
        kept = wave["time"] <= 100e-9
        wave = {name: values[kept] for name, values in wave.items()}
    elif case == "no_edge":
        wave["v(sleep)"] = numpy.full_like(wave["time"], TVDD)
    elif case == "sleep_low":
        wave["v(sleep)"] = numpy.zeros_like(wave["time"])
    elif case == "vdd_up_early":
        wave["v(vdd)"] = numpy.where(wave["time"] > 1e-9, TVDD, 0.0)
    with pytest.raises(SpiceError):
        headerbench.wake_ns(wave, TVDD)


# decks

def setting(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return bench.Setting("tt", "tt", TVDD, 25.0, header, netlist, tmp_path)


def test_instance_follows_the_netlist_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LUHDR_X4 VSS TVDD VDD SLEEP\n.ends\n")
    assert headerbench.instance(setting(tmp_path, netlist)) == "xdut vss tvdd vdd sleep LUHDR_X4"


@pytest.mark.parametrize("ports", ["SLEEP VDD TVDD", "SLEEP VDD TVDD VSS VDDL", "SLEEP VDD VDD VSS"])
def test_instance_with_other_ports_fails(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt LUHDR_X4 {ports}\n.ends\n")
    with pytest.raises(SpiceError):
        headerbench.instance(setting(tmp_path, netlist))


def test_wake_deck_starts_discharged_without_uic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt LUHDR_X4 SLEEP VDD TVDD VSS\n.ends\n")
    text = headerbench.wake_deck(setting(tmp_path, netlist)).lower()
    assert ".ic v(vdd)=0" in text and "uic" not in text
    assert "pwl(0 1.2 2e-09 1.2 3e-09 0)" in text and "cload vdd vss 1e-11" in text


@pytest.mark.parametrize("currents", [[0, 1e-6], [0, 2e-6, 1e-6], [0, 1e-6, 3e-6]])
def test_unusable_load_sweep_fails(tmp_path, currents):
    with pytest.raises(SpiceError):
        headerbench.on_resistance(setting(tmp_path, tmp_path / "cells.spice"), currents)


def test_command_without_netlists_fails(tmp_path):
    with pytest.raises(SpiceError):
        bench.standalone("tt", [headerbench.CELL], tmp_path, netlists=tmp_path / "none")


# cross-checks on the extracted netlist

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    here = bench.standalone("tt", [headerbench.CELL], tmp_path_factory.mktemp("tt"))
    figures = headerbench.measure(here)
    resistance, drops = headerbench.on_resistance(here, numpy.arange(11) * 2e-6)
    return here, figures, resistance, drops


def figures_printed(arguments, capsys):
    assert headerbench.main(arguments) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    assert set(found) == {"drop_pct", "off_leak_na", "wake_ns"}
    return found


def test_drop_agrees_with_the_on_resistance(typical):
    # In the triode region I = beta (Vov Vds - Vds^2 / 2), so the channel's resistance grows with Vds, and the drop
    # at 150 uA lies above R_on x 150 uA by about Vds / (2 Vov), 1.5 % at tt (26 mV against about 0.85 V). The
    # wiring is linear. Below 1 or above 1.10 the drop and the sweep disagree about the switch.
    here, figures, resistance, drops = typical
    drop = figures["drop_pct"] / 100 * here.vdd
    assert 1.0 <= drop / (resistance * headerbench.RATING_A) <= 1.10


def test_unloaded_switch_passes_tvdd(typical):
    _, _, _, drops = typical
    assert abs(drops[0]) < 1e-4


def test_wake_is_no_faster_than_the_on_resistance_allows(typical):
    # The channel never carries more than Vds / R_on, so VDD charges from 0 to 90 % in no less than R_on C ln 10
    here, figures, resistance, _ = typical
    assert figures["wake_ns"] >= resistance * headerbench.LOAD_F * math.log(10) * 1e9


@pytest.mark.parametrize("corner, library", [("ss", "lumora_ss_1p08V_125C.lib"), ("tt", "lumora_tt_1p20V_25C.lib")])
def test_off_leakage_agrees_with_the_liberty(tmp_path, capsys, corner, library):
    # The characteriser holds SLEEP at TVDD and VDD at 0 V on the same netlist and reads TVDD's current at the
    # operating point, as the bench does, but gives it as power at the library's TVDD.
    found = figures_printed(["--corner", corner, "--out", str(tmp_path)], capsys)
    lib = liberty.read(ROOT / "views" / "lib" / library)
    volts = {name: float(value) for name, value in lib.get_attributes("voltage_map")}["TVDD"]
    (off,) = [group for group in liberty.cell_group(lib, headerbench.CELL).get_groups("leakage_power")
              if liberty.plain(group["when"]) == "SLEEP" and liberty.plain(group["related_pg_pin"]) == "TVDD"]
    assert found["off_leak_na"] == pytest.approx(float(off["value"]) / volts * 1e-3, rel=0.01)
