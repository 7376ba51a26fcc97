import os
import sys
import textwrap
from pathlib import Path

import gdstk
import pytest

from lumora import kitdrc, rulepairs
from lumora.rulepairs import Outcome, RulePairError, Slot, failures, judge
from lumora.rules import ALSO_FLAGGED, BY_NAME, GRID, MISSES, RULES, Rule

CASES = Path(__file__).parent / "cases" / "rulepairs"
SCRATCH = rulepairs.RUN_FOLDER / "pytest"

SLOTS = [
    Slot("M1.a", "at", 0, 0, 10, 10),
    Slot("M1.a", "under", 10, 0, 20, 10),
    Slot("M1.b", "at", 20, 0, 30, 10),
    Slot("M1.b", "under", 30, 0, 40, 10),
]


def judged(name):
    return judge([CASES / name], SLOTS)


# Reading reports

def test_each_under_case_caught_by_its_own_rule_passes():
    outcomes = judged("caught.lyrdb")
    assert outcomes["M1.a"] == Outcome("M1.a", frozenset(), frozenset({"M1.a"}))
    assert outcomes["M1.b"] == Outcome("M1.b", frozenset(), frozenset({"M1.b"}))
    assert failures(outcomes, misses={}, also_flagged={}) == []


def test_clean_report_is_two_misses():
    outcomes = judged("clean.lyrdb")
    assert all(outcome.at_clean and outcome.missed for outcome in outcomes.values())
    assert len(failures(outcomes, misses={}, also_flagged={})) == 2
    listed = {"M1.a": "test", "M1.b": "test"}
    assert failures(outcomes, misses=listed, also_flagged={}) == []


@pytest.mark.parametrize("name", [
    "garbled.lyrdb", "no_categories.lyrdb", "no_slot.lyrdb", "across_slots.lyrdb",
    "unknown_category.lyrdb", "no_location.lyrdb", "bad_marker.lyrdb",
])
def test_unreadable_or_unplaced_markers_raise(name):
    with pytest.raises(RulePairError):
        judged(name)


def test_missing_report_raises():
    with pytest.raises(RulePairError):
        judged("absent.lyrdb")
    with pytest.raises(RulePairError):
        judge([], SLOTS)


def test_marker_on_the_wrong_pair_fails():
    outcomes = judged("wrong_pair.lyrdb")
    assert outcomes["M1.a"].missed
    assert outcomes["M1.b"].under_rules == {"M1.a", "M1.b"}
    problems = failures(outcomes, misses={}, also_flagged={})
    assert any(problem.startswith("M1.a:") for problem in problems)
    assert any(problem.startswith("M1.b:") for problem in problems)


def test_under_case_flagged_with_two_rules_fails():
    outcomes = judged("two_rules.lyrdb")
    assert outcomes["M1.a"].under_rules == {"M1.a", "M1.b"}
    problems = failures(outcomes, misses={}, also_flagged={})
    assert [problem.split(":")[0] for problem in problems] == ["M1.a"]


def test_flagged_at_value_case_fails():
    problems = failures(judged("at_flagged.lyrdb"), misses={}, also_flagged={})
    assert [problem.split(":")[0] for problem in problems] == ["M1.b"]


# Listed misses and second names

def outcome(rule, under_rules):
    return {rule: Outcome(rule, frozenset(), frozenset(under_rules))}


def test_listed_miss_that_is_caught_fails():
    assert failures(outcome("M1.a", {"M1.a"}), misses={"M1.a": "test"}, also_flagged={})
    assert failures(outcome("M1.a", set()), misses={"M1.a": "test"}, also_flagged={}) == []


def test_miss_listed_for_a_rule_without_pair_fails():
    assert failures(outcome("M1.a", {"M1.a"}), misses={"M1.z": "test"}, also_flagged={})


def test_second_name_must_be_listed_and_present():
    both = outcome("V1.c", {"V1.c", "V1.c1"})
    listed = {"V1.c": {"V1.c1": "test"}}
    assert failures(both, misses={}, also_flagged=listed) == []
    assert failures(both, misses={}, also_flagged={})
    assert failures(outcome("V1.c", {"V1.c"}), misses={}, also_flagged=listed)


def test_listed_entries_name_rules_of_the_table():
    assert set(MISSES) <= set(BY_NAME)
    assert set(ALSO_FLAGGED) <= set(BY_NAME)


# Drawing

def test_area_shapes_are_exact_on_the_grid():
    for rule in RULES:
        if rule.kind != "area":
            continue
        for area in (rule.value, rulepairs.under(rule)):
            shape = gdstk.Polygon(rulepairs.area_shape(area, 0.15))
            assert shape.area() == pytest.approx(area, abs=1e-9)
        assert rule.value - rulepairs.under(rule) == pytest.approx(GRID**2)


def test_under_is_one_grid_step():
    assert rulepairs.under(BY_NAME["M1.a"]) == pytest.approx(0.155)
    assert rulepairs.under(BY_NAME["Act.d"]) == pytest.approx(0.121975)


def test_off_grid_coordinate_raises():
    with pytest.raises(RulePairError):
        rulepairs.nm(0.1234)


def test_every_rule_has_a_drawing_and_a_slot_pair():
    slots = rulepairs.build(SCRATCH / "layout" / "pairs.gds")
    assert {slot.rule for slot in slots} == set(BY_NAME)
    assert len(slots) == 2 * len(RULES)
    with pytest.raises(RulePairError):
        rulepairs.build(SCRATCH / "layout" / "pairs.gds", rules=[Rule("M9.z", 1.0, "5.99", "width", "none")])


# Running the kit's DRC

def test_run_without_layout_raises():
    folder = SCRATCH / "empty"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pairs.gds").unlink(missing_ok=True)
    with pytest.raises(RulePairError):
        rulepairs.run(folder)


@pytest.mark.parametrize("variable, value", [
    ("PYTHON_EXE", None), ("PATH", ""), ("PDK_ROOT", "/nokit"),
])
def test_run_without_its_tools_raises(monkeypatch, variable, value):
    folder = SCRATCH / "tools"
    rulepairs.build(folder / "pairs.gds")
    if value is None:
        monkeypatch.delenv(variable, raising=False)
    else:
        monkeypatch.setenv(variable, value)
    with pytest.raises(RulePairError):
        rulepairs.run(folder)


# A stand-in for the kit's runner that ends as told: (exit code, what it prints, whether it writes the report)
STAND_IN = textwrap.dedent("""
    import sys
    from pathlib import Path
    options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
    print({said!r})
    if {writes}:
        report = Path(options["run_dir"]) / (Path(options["path"]).stem + "_" + options["topcell"] + "_full.lyrdb")
        report.write_text(Path({written!r}).read_text())
    sys.exit({code})
""")


def stand_in_kit(monkeypatch, code, said, writes, report="clean.lyrdb"):
    kit = SCRATCH / "stand_in"
    drc = kit / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    drc.mkdir(parents=True, exist_ok=True)
    script = STAND_IN.format(said=said, writes=writes, written=str(CASES / report), code=code)
    (drc / "run_drc.py").write_text(script)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    folder = SCRATCH / "stand_in_run"
    rulepairs.build(folder / "pairs.gds")
    return folder


@pytest.mark.parametrize("code, said, writes, report", [
    (2, "usage: run_drc.py", True, "caught.lyrdb"),
    (1, "Traceback (most recent call last):", True, "caught.lyrdb"),
    (1, "nothing", True, "caught.lyrdb"),
    (0, "nothing", True, "clean.lyrdb"),
    (1, kitdrc.VIOLATIONS_FOUND, False, "caught.lyrdb"),
    (1, kitdrc.VIOLATIONS_FOUND, True, "clean.lyrdb"),
    (0, kitdrc.NO_VIOLATIONS, True, "caught.lyrdb"),
])
def test_run_that_did_not_finish_raises(monkeypatch, code, said, writes, report):
    folder = stand_in_kit(monkeypatch, code, said, writes, report)
    with pytest.raises(RulePairError):
        rulepairs.run(folder)


@pytest.mark.parametrize("code, said, report", [(1, kitdrc.VIOLATIONS_FOUND, "caught.lyrdb"),
                                                (0, kitdrc.NO_VIOLATIONS, "clean.lyrdb")])
def test_run_that_finished_returns_its_report(monkeypatch, code, said, report):
    folder = stand_in_kit(monkeypatch, code, said, True, report)
    reports = rulepairs.run(folder)
    assert [path.name for path in reports] == ["pairs_rulepairs_full.lyrdb"]
    assert judge(reports, SLOTS)["M1.a"].missed == (report == "clean.lyrdb")


def test_kit_drc_on_every_pair():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    folder = SCRATCH / "drc"
    slots = rulepairs.build(folder / "pairs.gds")
    outcomes = judge(rulepairs.run(folder), slots)
    assert set(outcomes) == set(BY_NAME)
    assert failures(outcomes) == []
