import subprocess
import sys

import pytest

from lumora import kitdrc
from lumora.kitdrc import NO_VIOLATIONS, VIOLATIONS_FOUND, DrcError, Run, read_markers


@pytest.mark.parametrize("code, text", [(0, NO_VIOLATIONS), (1, VIOLATIONS_FOUND)])
def test_finished_runs_are_read(code, text):
    assert kitdrc.verdict(code, f"log\n{text}\n", "log") == (code == 1)


@pytest.mark.parametrize("code, text", [
    (1, "ERROR | The input GDS file path does not exist."),
    (0, ""),
    (2, VIOLATIONS_FOUND),
    (1, f"Traceback (most recent call last):\n{VIOLATIONS_FOUND}"),
    (0, VIOLATIONS_FOUND),
    (-9, ""),
])
def test_crashed_runs_raise(code, text):
    with pytest.raises(DrcError):
        kitdrc.verdict(code, text, "log")


def test_drc_of_a_missing_layout_raises(tmp_path):
    with pytest.raises(DrcError):
        kitdrc.run(tmp_path / "absent.gds", "absent", tmp_path / "drc", tmp_path / "drc.log")


def finished(tmp_path, said, code):
    """A run whose process printed said and exited with code, and wrote no report."""
    log = tmp_path / "drc.log"
    with open(log, "w") as output:
        process = subprocess.Popen([sys.executable, "-c", f"print({said!r}); raise SystemExit({code})"],
                                   stdout=output, stderr=subprocess.STDOUT)
    return Run(tmp_path / "some.gds", "top", tmp_path, log, process)


def test_missing_report_raises(tmp_path):
    with pytest.raises(DrcError, match="no merged report"):
        kitdrc.finish(finished(tmp_path, VIOLATIONS_FOUND, 1))


def test_verdict_and_report_must_agree(tmp_path):
    run = finished(tmp_path, VIOLATIONS_FOUND, 1)
    run.report.write_text("<report-database><categories/><items/><top-cell>top</top-cell></report-database>")
    with pytest.raises(DrcError, match="disagree"):
        kitdrc.finish(run)


def test_time_out_raises(tmp_path):
    log = tmp_path / "drc.log"
    with open(log, "w") as output:
        process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"], stdout=output)
    with pytest.raises(DrcError, match="did not finish"):
        kitdrc.finish(Run(tmp_path / "some.gds", "top", tmp_path, log, process), timeout=0.5)


def test_garbled_or_missing_report_raises(tmp_path):
    with pytest.raises(DrcError):
        read_markers(tmp_path / "none.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(DrcError):
        read_markers(garbled)


def test_runs_side_by_side_raise_for_a_missing_layout(tmp_path):
    with pytest.raises(DrcError):
        kitdrc.markers_side_by_side([(tmp_path / "absent.gds", "absent"), (tmp_path / "other.gds", "other")])
