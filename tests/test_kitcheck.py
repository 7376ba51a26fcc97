from pathlib import Path

import pytest

from lumora import kitcheck, spice
from lumora.characterise import Cell
from lumora.kitcheck import KitCheckError, summary

INDEX = """          index_1 ("0.02, 0.2, 2.0");
          index_2 ("0.001, 0.01, 0.1");"""

RISE = f"""        cell_rise (delay_3x3) {{
{INDEX}
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
        }}"""

FALL = f"""        cell_fall (delay_3x3) {{
{INDEX}
          values ("0.11, 0.12, 0.13", "0.14, 0.15, 0.16", "0.17, 0.18, 0.19");
        }}"""


def library(tables, derate=1):
    text = f"""library (hand) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : {derate};
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell (inv) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
{tables}
      }}
    }}
  }}
}}
"""
    return kitcheck.parse_library(text, {"inv"})


# median and worst

def test_error_is_taken_relative_to_the_kit():
    assert summary([(1.1, 1.0)]) == pytest.approx((0.1, 0.1))
    assert summary([(1.0, 1.1)]) == pytest.approx((1 / 11, 1 / 11))
    assert summary([(0.8, 1.0)]) == pytest.approx((0.2, 0.2))


def test_median_and_worst_of_unequal_errors():
    pairs = [(1.0, 1.0), (0.5, 1.0), (1.2, 1.0)]
    assert summary(pairs) == pytest.approx((0.2, 0.5))
    assert summary(pairs[::-1]) == pytest.approx((0.2, 0.5))
    assert summary([(2.0, 1.0), (1.0, 2.0)]) == pytest.approx((0.75, 1.0))
    assert summary([(1.0, 2.0), (2.0, 1.0)]) == pytest.approx((0.75, 1.0))


def test_nothing_to_compare_raises():
    with pytest.raises(KitCheckError):
        summary([])


@pytest.mark.parametrize("ours, kit", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_unusable_values_raise(ours, kit):
    with pytest.raises(KitCheckError):
        summary([(1.0, 1.0), (ours, kit)])


def test_points_include_both_ends():
    assert kitcheck.spread(3, 7) == [0, 3, 6]
    assert kitcheck.spread(4, 7) == [0, 2, 4, 6]


# kit tables

def test_kit_tables_are_read():
    tables = kitcheck.kit_tables(library(RISE + "\n" + FALL), "inv", "Y", "A")
    slews, loads, values = tables["cell_fall"]
    assert slews == [0.02, 0.2, 2.0]
    assert loads == [0.001, 0.01, 0.1]
    assert values[1][2] == pytest.approx(0.16)
    assert tables["cell_rise"][2][2][0] == pytest.approx(0.07)


def test_missing_table_raises():
    with pytest.raises(KitCheckError, match="cell_fall"):
        kitcheck.kit_tables(library(RISE), "inv", "Y", "A")


@pytest.mark.parametrize("cell, output, pin", [("inv", "Y", "B"), ("inv", "Z", "A"), ("buf", "Y", "A")])
def test_missing_arc_raises(cell, output, pin):
    with pytest.raises(KitCheckError):
        kitcheck.kit_tables(library(RISE + "\n" + FALL), cell, output, pin)


def test_our_missing_arc_raises():
    cell = Cell("inv", Path("inv.spice"), ["Y", "A", "VDD", "VSS"], ["A"], ["Y"], {"Y": "!A"},
                supplies=["VDD", "VSS"])
    result = {"index": {"slew_ns": [0.02], "load_pf": [0.001]}, "arcs": []}
    with pytest.raises(KitCheckError, match="0 arcs"):
        kitcheck.compare(cell, library(RISE + "\n" + FALL), result)


def test_other_slew_measure_raises():
    kitcheck.check_conventions(library(RISE + "\n" + FALL))
    with pytest.raises(KitCheckError, match="slew_derate_from_library"):
        kitcheck.check_conventions(library(RISE + "\n" + FALL, derate=0.5))


# the kit cells, on ngspice

def test_kit_delays_agree(tmp_path):
    found = kitcheck.check(list(kitcheck.KIT_CELLS), spice.corners()["tt"], tmp_path / "extracted",
                           tmp_path / "runs")
    print(kitcheck.table(found))
    arcs = {"sg13g2_inv_1": 1, "sg13g2_and2_1": 2}
    for name, rows in found["rows"].items():
        assert len(rows) == arcs[name] * len(kitcheck.TABLES) * kitcheck.POINTS ** 2
    assert found["overall"][0] <= kitcheck.BOUND
