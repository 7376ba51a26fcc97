"""Our characteriser's delays on kit cells against the kit's own Liberty at the same index points."""

import argparse
import math
import statistics
import subprocess
import sys
import time
from pathlib import Path

from liberty.parser import LibertyParser

from lumora import logic, spice
from lumora.characterise import HIGH, LOW, Cell, characterise

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lumora.toml"

KIT_CELLS = {"sg13g2_inv_1": {"Y": "!A"}, "sg13g2_and2_1": {"X": "A & B"}}
LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TABLES = ("cell_rise", "cell_fall")

# Index points per axis, spread over the kit's table with its first and last
POINTS = 3

# Overall median of |ours - kit| / kit
BOUND = 0.10

# The kit's units and thresholds must be those we measure with
CONVENTIONS = {
    "time_unit": "1ns",
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 100 * LOW, "slew_lower_threshold_pct_fall": 100 * LOW,
    "slew_upper_threshold_pct_rise": 100 * HIGH, "slew_upper_threshold_pct_fall": 100 * HIGH,
    "slew_derate_from_library": 1.0,
}
AXES = ("input_net_transition", "total_output_net_capacitance")


class KitCheckError(RuntimeError):
    pass


def liberty_path(corner_name):
    if corner_name not in LIBERTY:
        raise KitCheckError(f"no kit Liberty known for corner {corner_name}")
    path = spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner_name]
    if not path.is_file():
        raise KitCheckError(f"missing {path}")
    return path


def parse_library(text, cells):
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in cells)
    return parser.parse_liberty(text)


def check_conventions(library):
    for name, wanted in CONVENTIONS.items():
        found = library.get(name)
        if found is None:
            raise KitCheckError(f"kit Liberty lacks {name}")
        value = str(found).strip('"') if isinstance(wanted, str) else float(found)
        if value != wanted:
            raise KitCheckError(f"kit Liberty has {name} {value}, we measure with {wanted}")
    capacitance = library.get("capacitive_load_unit")
    if capacitance is None or [float(capacitance[0]), str(capacitance[1]).lower()] != [1.0, "pf"]:
        raise KitCheckError(f"kit Liberty has capacitive_load_unit {capacitance}, we use 1 pF")


def read_library(path, cells):
    library = parse_library(Path(path).read_text(), cells)
    check_conventions(library)
    return library


def _single(group, kind, name=None):
    found = [item for item in group.get_groups(kind) if name is None or str(item.args[0]).strip('"') == name]
    if len(found) != 1:
        where = f"{group.group_name} {' '.join(str(arg) for arg in group.args)}"
        raise KitCheckError(f"{where}: {len(found)} {kind} groups{f' named {name}' if name else ''}, not one")
    return found[0]


def _axis(table, template, key):
    source = table if key in table else template
    if source is None or key not in source:
        raise KitCheckError(f"{table.group_name} has no {key}, nor has its template")
    return [float(value) for value in source.get_array(key).flatten()]


def kit_tables(library, cell_name, output, pin):
    """The kit's delay tables of one arc: {table: (slews, loads, values)}, in ns and pF."""
    cell = _single(library, "cell", cell_name)
    timings = [group for group in _single(cell, "pin", output).get_groups("timing")
               if str(group.get("related_pin", "")).strip('"') == pin]
    if len(timings) != 1:
        raise KitCheckError(f"{cell_name}: {len(timings)} timing groups from {pin} to {output}, not one")
    tables = {}
    for name in TABLES:
        table = _single(timings[0], name)
        templates = [group for group in library.get_groups("lu_table_template") if group.args == table.args]
        template = templates[0] if templates else None
        if template is not None:
            axes = tuple(str(template.get(f"variable_{axis}", "")) for axis in (1, 2))
            if axes != AXES:
                raise KitCheckError(f"{cell_name} {name}: template {table.args[0]} has axes {axes}")
        slews = _axis(table, template, "index_1")
        loads = _axis(table, template, "index_2")
        values = table.get_array("values").tolist()
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise KitCheckError(f"{cell_name} {name}: values do not match index_1 by index_2")
        tables[name] = (slews, loads, values)
    return tables


def spread(count, size):
    """count indices spread evenly over size entries, the first and last included."""
    if size < 2 or count < 2:
        raise KitCheckError(f"cannot spread {count} points over {size} entries")
    return sorted({round(step * (size - 1) / (count - 1)) for step in range(count)})


def relative_error(ours, kit):
    if not (math.isfinite(ours) and math.isfinite(kit)) or kit <= 0.0:
        raise KitCheckError(f"cannot compare {ours} with kit value {kit}")
    return (ours - kit) / kit


def summary(pairs):
    """Median and worst of |ours - kit| / kit over (ours, kit) pairs."""
    errors = [abs(relative_error(ours, kit)) for ours, kit in pairs]
    if not errors:
        raise KitCheckError("no delay to compare")
    return statistics.median(errors), max(errors)


def kit_cell(name, netlist):
    functions = KIT_CELLS[name]
    inputs = list(dict.fromkeys(pin for function in functions.values() for pin in logic.names(function)))
    return Cell(name=name, netlist=Path(netlist), ports=spice.subcircuit_ports(netlist, name), inputs=inputs,
                outputs=list(functions), functions=dict(functions), supplies=["VDD", "VSS"])


def compare(cell, library, result):
    """One row per delay entry: (arc, table, slew, load, kit, ours)."""
    rows = []
    slews, loads = result["index"]["slew_ns"], result["index"]["load_pf"]
    for output in cell.outputs:
        for pin in logic.names(cell.functions[output]):
            kit = kit_tables(library, cell.name, output, pin)
            arcs = [arc for arc in result["arcs"] if arc["pin"] == output and arc["related"] == pin]
            if len(arcs) != 1:
                raise KitCheckError(f"{cell.name}: we have {len(arcs)} arcs from {pin} to {output}, not one")
            for name in TABLES:
                kit_slews, kit_loads, values = kit[name]
                for slew_index, slew in enumerate(slews):
                    for load_index, load in enumerate(loads):
                        if slew not in kit_slews or load not in kit_loads:
                            raise KitCheckError(f"{cell.name} {name}: {slew} ns, {load} pF is no kit index point")
                        expected = values[kit_slews.index(slew)][kit_loads.index(load)]
                        ours = arcs[0][name][slew_index][load_index]
                        rows.append((f"{pin}->{output}", name, slew, load, expected, ours))
    return rows


def index_points(library, cell):
    """The cell's slews and loads: POINTS of each, from its kit delay tables, which must share one index."""
    indices = set()
    for output in cell.outputs:
        for pin in logic.names(cell.functions[output]):
            for slews, loads, _ in kit_tables(library, cell.name, output, pin).values():
                indices.add((tuple(slews), tuple(loads)))
    if len(indices) != 1:
        raise KitCheckError(f"{cell.name}: the kit's delay tables do not share one index")
    slews, loads = indices.pop()
    return ([slews[index] for index in spread(POINTS, len(slews))],
            [loads[index] for index in spread(POINTS, len(loads))])


def extract(names, folder):
    """The kit cells' netlists by signoff extract, into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", str(CONFIG), *names, "--to", str(folder), "--out", str(folder / "log")]
    status = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    missing = [name for name in names if not (folder / f"{name}.spice").is_file()]
    if status.returncode != 0 or missing:
        raise KitCheckError(f"signoff extract failed (exit {status.returncode}, missing {missing}): "
                            f"{status.stderr.strip()[-300:]}")


def check(names, corner, netlists, runs):
    """Delay rows of every cell and the median and worst error per cell and overall."""
    started = time.monotonic()
    netlists = Path(netlists)
    missing = [name for name in names if not (netlists / f"{name}.spice").is_file()]
    if missing:
        extract(missing, netlists)
    library = read_library(liberty_path(corner.name), set(names))
    rows, cells = {}, {}
    for name in names:
        cell = kit_cell(name, (netlists / f"{name}.spice").resolve())
        slews, loads = index_points(library, cell)
        result = characterise(cell, corner, Path(runs) / corner.name / name, slews, loads)
        rows[name] = compare(cell, library, result)
        cells[name] = summary([(ours, kit) for *_, kit, ours in rows[name]])
    overall = summary([(ours, kit) for name in names for *_, kit, ours in rows[name]])
    return {"rows": rows, "cells": cells, "overall": overall, "seconds": time.monotonic() - started}


def table(found):
    lines = [f"{'cell':16} {'arc':6} {'table':10} {'points':>6} {'median':>8} {'worst':>8}"]
    for name, rows in found["rows"].items():
        for arc, kind in dict.fromkeys((row[0], row[1]) for row in rows):
            pairs = [(ours, kit) for row_arc, row_kind, _, _, kit, ours in rows if (row_arc, row_kind) == (arc, kind)]
            median, worst = summary(pairs)
            lines.append(f"{name:16} {arc:6} {kind:10} {len(pairs):6} {median:8.1%} {worst:8.1%}")
        median, worst = found["cells"][name]
        lines.append(f"{name:16} {'all':6} {'':10} {len(rows):6} {median:8.1%} {worst:8.1%}")
    median, worst = found["overall"]
    count = sum(len(rows) for rows in found["rows"].values())
    lines.append(f"{'overall':16} {'':6} {'':10} {count:6} {median:8.1%} {worst:8.1%}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.kitcheck",
                                     description="Compare our delays on kit cells with the kit's Liberty.")
    parser.add_argument("cells", nargs="*", default=list(KIT_CELLS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice, extracted when missing")
    parser.add_argument("--runs", default="build/kitcheck/runs", help="run folders")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.cells if name not in KIT_CELLS]
    if unknown:
        parser.error(f"no function known for {', '.join(unknown)}")
    corners = spice.corners()
    if options.corner not in corners:
        parser.error(f"no corner {options.corner} in {spice.LIMITS}")
    found = check(options.cells, corners[options.corner], options.netlists, options.runs)
    print(table(found))
    median = found["overall"][0]
    verdict = "within" if median <= BOUND else "beyond"
    print(f"median delay error {median:.1%}, {verdict} {BOUND:.0%}, {found['seconds']:.0f} s")
    return 0 if median <= BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
