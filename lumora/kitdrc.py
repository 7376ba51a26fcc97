"""The kit's KLayout DRC runner: one run on a layout, its verdict and its markers."""

import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

TIMEOUT = 3600
VIOLATIONS_FOUND = "KLayout DRC Check Failed: Violations were detected"
NO_VIOLATIONS = "KLayout DRC Check Passed"


class DrcError(Exception):
    pass


def script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set, so the kit's run_drc.py can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise DrcError(f"the kit has no DRC runner at {path}")
    return path


@dataclass
class Run:
    gds: Path
    top: str
    run_dir: Path
    log: Path
    process: subprocess.Popen

    @property
    def report(self):
        return self.run_dir / f"{self.gds.stem}_{self.top}_full.lyrdb"


def start(gds, top, run_dir, log):
    """Start the kit's DRC on one layout, extra rules on, in the background."""
    python = os.environ.get("PYTHON_EXE")
    if not python or not shutil.which(python):
        raise DrcError("PYTHON_EXE does not name a Python with the klayout module")
    if not shutil.which("klayout"):
        raise DrcError("klayout is not on PATH, and the kit's run_drc.py calls it")
    runner = script()
    gds, run_dir, log = Path(gds).resolve(), Path(run_dir).resolve(), Path(log)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # Density is a whole-chip rule and is left out; one process keeps the run on one core.
    command = [python, str(runner), f"--path={gds}", f"--topcell={top}", "--run_mode=flat",
               f"--run_dir={run_dir}", "--no_density", "--mp=1"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return Run(gds, top, run_dir, log, process)


def verdict(code, text, log):
    """Whether the runner found violations.

    run_drc.py exits with 1 when it finds violations and also when a deck fails, so
    1 counts as a finished run only with the runner's own verdict line and no
    traceback; any other exit raises.
    """
    clean = code == 0 and NO_VIOLATIONS in text
    violations = code == 1 and VIOLATIONS_FOUND in text
    if "Traceback" in text or not (clean or violations):
        raise DrcError(f"the kit's DRC failed with exit {code}, see {log}")
    return violations


def finish(run, timeout=TIMEOUT):
    """The merged report of a run; a time-out, a crash or a missing report raises."""
    try:
        run.process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as problem:
        run.process.kill()
        run.process.wait()
        raise DrcError(f"the kit's DRC did not finish in {timeout} s") from problem
    violations = verdict(run.process.returncode, run.log.read_text(errors="replace"), run.log)
    if not run.report.is_file():
        raise DrcError(f"the kit's DRC wrote no merged report {run.report}")
    if violations != bool(read_markers(run.report)):
        raise DrcError(f"the runner's verdict and its report {run.report} disagree")
    return run.report


def run(gds, top, run_dir, log, timeout=TIMEOUT):
    return finish(start(gds, top, run_dir, log), timeout)


def markers_side_by_side(layouts, timeout=TIMEOUT):
    """[markers] of each (gds, top), the runs started together, one core each, beside their layouts.

    A run that fails stops the others.
    """
    runs = []
    try:
        for gds, top in layouts:
            folder, stem = Path(gds).parent, Path(gds).stem
            runs.append(start(gds, top, folder / f"{stem}_drc", folder / f"{stem}_drc.log"))
        return [read_markers(finish(job, timeout)) for job in runs]
    finally:
        for job in runs:
            if job.process.poll() is None:
                job.process.kill()
                job.process.wait()


# Reading a report

def category_names(categories, prefix=""):
    names = set()
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise DrcError("a report category has no name")
        names.add(prefix + name)
        inner = category.find("categories")
        if inner is not None:
            names |= category_names(inner, prefix + name + ".")
    return names


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return text[1:-1].replace("\\'", "'")
    return text


GEOMETRY = ("polygon", "box", "edge", "edge-pair")


def marker_bounds(text):
    """(left, bottom, right, top) of one marker value, or None for a value without geometry."""
    kind, colon, body = text.partition(":")
    if not colon or kind.strip() not in GEOMETRY:
        return None
    for mark in "()|/;":
        body = body.replace(mark, " ")
    try:
        points = [tuple(float(number) for number in pair.split(",")) for pair in body.split()]
    except ValueError as problem:
        raise DrcError(f"unreadable marker '{text}'") from problem
    if not points or any(len(point) != 2 for point in points):
        raise DrcError(f"unreadable marker '{text}'")
    xs, ys = zip(*points)
    return min(xs), min(ys), max(xs), max(ys)


def read_markers(path):
    """[(category, bounds)] of one report."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"no DRC report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as problem:
        raise DrcError(f"the DRC report {path} is garbled: {problem}") from problem
    if root.tag != "report-database":
        raise DrcError(f"{path} is not a KLayout report database")
    categories = root.find("categories")
    if categories is None:
        raise DrcError(f"the DRC report {path} has no categories section")
    items = root.find("items")
    if items is None:
        raise DrcError(f"the DRC report {path} has no items section")
    known = category_names(categories)
    top = (root.findtext("top-cell") or "").strip()

    markers = []
    for item in items.findall("item"):
        category = unquote(item.findtext("category") or "")
        if not category or category not in known:
            raise DrcError(f"{path}: a marker has the unknown category '{category}'")
        cell = unquote(item.findtext("cell") or "")
        if cell != top:
            raise DrcError(f"{path}: a {category} marker is in cell '{cell}', not the top cell")
        values = item.find("values")
        found = [marker_bounds(value.text or "") for value in values.findall("value")] if values is not None else []
        found = [bounds for bounds in found if bounds is not None]
        if not found:
            raise DrcError(f"{path}: a {category} marker has no location")
        left = min(bounds[0] for bounds in found)
        bottom = min(bounds[1] for bounds in found)
        right = max(bounds[2] for bounds in found)
        top_edge = max(bounds[3] for bounds in found)
        markers.append((category, (left, bottom, right, top_edge)))
    return markers
