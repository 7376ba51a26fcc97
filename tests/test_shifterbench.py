import math

import numpy
import pytest

from lumora import bench, kitcheck, liberty, shifterbench
from lumora.shifterbench import bisect, highest_fraction, slower, works
from lumora.spice import SpiceError

VDD = 1.2
VDDL = 0.4
HALF = 500e-9
START = 10e-9
RAMP_A = 1e-9
RAMP_Y = 2e-9
EDGES = 9
STEP = 0.1e-9


def square(levels, starts, ramp, time):
    """A ramp between levels[k] and levels[k + 1] from each start."""
    points_t, points_v = [0.0], [levels[0]]
    for start, before, after in zip(starts, levels, levels[1:]):
        points_t += [start, start + ramp]
        points_v += [before, after]
    points_t.append(time[-1] + 1.0)
    points_v.append(levels[-1])
    return numpy.interp(time, points_t, points_v)


def waves(delay=10e-9, low=0.0, high=VDD, inverted=False, edges=EDGES):
    """A starts high and falls first; Y follows each crossing of A after delay, between low and high."""
    time = numpy.arange(0.0, START + edges * HALF, STEP)
    starts = [START + index * HALF for index in range(edges)]
    a_levels = [VDDL if index % 2 == 0 else 0.0 for index in range(edges + 1)]
    a = square(a_levels, starts, RAMP_A, time)
    crossings = [start + 0.5 * RAMP_A for start in starts]
    y_levels = [high if level else low for level in a_levels]
    if inverted:
        y_levels = [low if level else high for level in a_levels]
    y = square(y_levels, [crossing + delay for crossing in crossings], RAMP_Y, time)
    return time, a, y


# working criterion

def test_following_output_works():
    assert works(*waves(), VDDL, VDD)


@pytest.mark.parametrize("high, result", [(0.899 * VDD, False), (0.901 * VDD, True)])
def test_output_must_reach_90_percent(high, result):
    assert works(*waves(high=high), VDDL, VDD) is result


@pytest.mark.parametrize("low, result", [(0.101 * VDD, False), (0.099 * VDD, True)])
def test_output_must_reach_10_percent(low, result):
    assert works(*waves(low=low), VDDL, VDD) is result


@pytest.mark.parametrize("late, result", [(0.1e-9, False), (-0.1e-9, True)])
def test_crossing_after_the_next_input_edge_fails(late, result):
    # Y's ramp reaches 90 % (or 10 %) at 0.9 of RAMP_Y; place that crossing just past or just before A's next one
    delay = HALF - 0.9 * RAMP_Y + late
    assert works(*waves(delay=delay), VDDL, VDD) is result


def test_output_of_the_wrong_sense_fails():
    assert not works(*waves(inverted=True), VDDL, VDD)


def test_output_before_the_input_edge_fails():
    assert not works(*waves(delay=-5e-9), VDDL, VDD)


def test_too_few_samples_is_an_error():
    time, a, y = waves()
    keep = numpy.linspace(0, len(time) - 1, shifterbench.MIN_SAMPLES - 1).astype(int)
    with pytest.raises(SpiceError, match="samples"):
        works(time[keep], a[keep], y[keep], VDDL, VDD)


def test_no_input_edge_is_an_error():
    time, a, y = waves()
    with pytest.raises(SpiceError, match="edges"):
        works(time, numpy.full_like(a, VDDL), y, VDDL, VDD)


def test_too_few_input_edges_is_an_error():
    with pytest.raises(SpiceError, match="edges"):
        works(*waves(edges=shifterbench.SKIPPED_EDGES + 1), VDDL, VDD)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_waveform_is_an_error(garble):
    time, a, y = waves()
    if garble == "nan":
        y[len(y) // 2] = math.nan
    else:
        y = y[:-1]
    with pytest.raises(SpiceError):
        works(time, a, y, VDDL, VDD)


def test_driven_counts_every_pulse_edge():
    time, a, _ = waves()
    assert shifterbench.driven(time, a, VDDL, periods=(EDGES - 1) // 2)
    assert not shifterbench.driven(time, numpy.clip(a, 0.6 * VDDL, None), VDDL, periods=(EDGES - 1) // 2)


# bisection

@pytest.mark.parametrize("threshold", [0.2631, 0.3502, 1.19])
def test_bisection_finds_the_least_working_vddl(threshold):
    value, tried = bisect(lambda vddl: vddl >= threshold, 1.2)
    assert threshold <= value <= threshold + shifterbench.STEP_V
    assert tried[:2] == [1.2, 0.0]
    assert len(tried) == 2 + math.ceil(math.log2(1.2 / shifterbench.STEP_V))


def test_bisection_needs_a_working_top():
    with pytest.raises(SpiceError, match="top"):
        bisect(lambda vddl: vddl > 1.3, 1.2)


def test_bisection_needs_a_failing_bottom():
    with pytest.raises(SpiceError, match="bottom"):
        bisect(lambda vddl: True, 1.2)


# slower edge and the output without VDDL

@pytest.mark.parametrize("delays", [{"rise": 18e-9, "fall": 7e-9}, {"rise": 7e-9, "fall": 18e-9}])
def test_slower_edge_in_both_orders(delays):
    assert slower(delays) == 18e-9


def test_slower_edge_needs_a_delay():
    with pytest.raises(SpiceError):
        slower({})


def missing_wave(peaks):
    time = numpy.linspace(0.0, 10e-6, 1001)
    supply = numpy.clip(time / 1e-6, 0.0, 1.0) * VDD
    y = numpy.zeros_like(time)
    for at, value in peaks:
        y[numpy.argmin(abs(time - at))] = value
    return {"time": time, "v(vdd)": supply, "v(y)": y}


@pytest.mark.parametrize("peaks", [[(8.5e-6, 0.05), (9.5e-6, 0.03)], [(8.5e-6, 0.03), (9.5e-6, 0.05)]])
def test_highest_output_in_the_read_window(peaks):
    assert highest_fraction(missing_wave(peaks), VDD) == pytest.approx(0.05 / VDD)


def test_output_before_the_read_window_is_not_read():
    assert highest_fraction(missing_wave([(0.5e-6, 0.6), (7.9e-6, 0.6)]), VDD) == 0.0


def test_run_that_stops_early_is_an_error():
    wave = missing_wave([])
    inside = wave["time"] <= 9e-6
    with pytest.raises(SpiceError, match="ends"):
        highest_fraction({key: values[inside] for key, values in wave.items()}, VDD)


# cross-check inputs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        shifterbench.liberty_power(tmp_path / "none.lib", kitcheck.liberty_path("tt"), {"rise": 1e-10, "fall": 1e-10},
                                   VDD)


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (LUSHRCC_X1) {\n    area : ;\n")
    with pytest.raises(liberty.LibertyError):
        shifterbench.liberty_power(garbled, kitcheck.liberty_path("tt"), {"rise": 1e-10, "fall": 1e-10}, VDD)


# on ngspice, at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench.standalone("tt", shifterbench.CELLS, tmp_path_factory.mktemp("shifter_rcc"))


def test_bisection_agrees_with_a_sweep(typical):
    found, _ = shifterbench.minimum_vddl(typical)
    centre = round(found / shifterbench.STEP_V)
    grid = [round((centre + offset) * shifterbench.STEP_V, 6) for offset in range(-6, 7)]
    results = {vddl: shifterbench.works_at(typical, vddl, name=f"sweep_{vddl * 1e3:.0f}mV") for vddl in grid}
    print({vddl: result for vddl, result in results.items()})
    working = [vddl for vddl, result in results.items() if result]
    assert working and not results[grid[0]]
    lowest = min(working)
    assert abs(lowest - found) <= shifterbench.STEP_V + 1e-9
    assert all(results[vddl] for vddl in grid if vddl >= lowest)


def test_total_power_against_the_liberty(typical):
    vddl = typical.vddl
    found = shifterbench.dynamic(typical, vddl, name="crosscheck")
    assert found.works
    library = bench.ROOT / "views" / "lib" / "lumora_tt_1p20V_25C.lib"
    terms, load_pf = shifterbench.liberty_power(library, kitcheck.liberty_path("tt"), found.slew_s, typical.vdd)
    expected = sum(terms.values())
    print({key: f"{value * 1e9:.3f} nW" for key, value in terms.items()}, f"load {load_pf * 1e3:.3f} fF",
          f"bench {found.power_w * 1e9:.3f} nW", f"Liberty {expected * 1e9:.3f} nW")
    assert found.power_w == pytest.approx(expected, rel=0.15)
