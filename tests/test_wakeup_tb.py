import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wakeup_tb"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def simulate(tmp_path, *extra, late_ns=None, level=None):
    """The block's testbench on the RTL with supply-aware models, with a second root module that disturbs it."""
    sources = [ROOT / "block" / "tb" / "wakeup_tb.v", ROOT / "block" / "rtl" / "wakeup.v",
               *sorted((ROOT / "views" / "verilog").glob("*.v")),
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v", *extra]
    program = tmp_path / "tb.vvp"
    late = [] if late_ns is None else [f"-Pdisturb.LATE_NS={late_ns}"]
    late += [] if level is None else [f"-Pdisturb.LEVEL={level}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-DUSE_POWER_PINS", *late, "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)


def passed(run):
    return run.returncode == 0 and "PASS" in run.stdout.splitlines() and "FAIL" not in run.stdout


def test_the_block_passes(tmp_path):
    run = simulate(tmp_path)
    assert passed(run), run.stdout
    assert "wake-ups with a restored total 2, event counters checked 3" in run.stdout
    assert "shortest high 10.000 ns, shortest low 10.000 ns" in run.stdout
    assert "least RESET_B rise to RESTORE rise at SW: 30517.578 ns" in run.stdout


@pytest.mark.parametrize("case, message", [
    ("phase_late", "short pulse on the gated clock"),
    ("reset_late", "RESET_B high for less than one 32 kHz tick before RESTORE rose"),
    ("counter_left", "event counter not zero at the first clock edge after a wake-up"),
    ("output_x", "x on an output"),
    ("save_twice", "controller steps out of the sequence table"),
    ("total_flipped", "total before the sleep is not the window's first total plus its events"),
])
def test_a_disturbed_run_fails(tmp_path, case, message):
    run = simulate(tmp_path, CASES / f"{case}.v")
    assert run.returncode != 0
    assert message in run.stdout
    assert "PASS" not in run.stdout.splitlines()


# A low phase that ends late shortens the high pulse after it, and the reverse
@pytest.mark.parametrize("level, late_ns, shortest", [
    (0, 1.1, "shortest high 8.900 ns, shortest low 10.000 ns"),
    (0, 0.9, "shortest high 9.100 ns, shortest low 10.000 ns"),
    (1, 1.1, "shortest high 10.000 ns, shortest low 8.900 ns"),
    (1, 0.9, "shortest high 10.000 ns, shortest low 9.100 ns"),
])
def test_the_shortest_pulses_either_side_of_the_bound(tmp_path, level, late_ns, shortest):
    run = simulate(tmp_path, CASES / "phase_late.v", late_ns=late_ns, level=level)
    assert shortest in run.stdout
    assert passed(run) == (late_ns < 1.0)


@pytest.mark.parametrize("late_ns, least", [(1.1, "30516.478"), (0.9, "30516.678")])
def test_reset_either_side_of_its_bound(tmp_path, late_ns, least):
    run = simulate(tmp_path, CASES / "reset_late.v", late_ns=late_ns)
    assert f"least RESET_B rise to RESTORE rise at SW: {least} ns" in run.stdout
    assert passed(run) == (late_ns < 1.0)
