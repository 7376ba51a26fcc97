"""Datasheets of our cells from cells.toml, the Liberty of each corner, the LEF, the layout and the bench figures."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from lumora import energyreport, kitcheck, liberty
from lumora.library import ROOT, catalogue
from lumora.liberty import LibertyError

CORNERS = ("tt", "ss")
LIMITS = ROOT / "signoff" / "lumora.limits.toml"
CONFIG = ROOT / "signoff" / "lumora.toml"
BENCH_HEADER = ["row", "where", "value", "unit", "netlist"]

# Delay, slew and energy entry: second slew and second load of our grid, as in the energy report
ENTRY = energyreport.ENTRY

# Middle entry of the 3 x 3 constraint tables
CONSTRAINT_ENTRY = (1, 1)

# Nearest kit cell of each of ours: its name and the pin that stands for our input of the same arc
KIT = {cell: (kit_cell, kit_pin, kit_related) for cell, (_, kit_cell, (kit_pin, kit_related))
       in energyreport.NEAREST.items()}

# Up to this many leakage rows are listed state by state
FEW_STATES = 8

# Largest image, in pixels
IMAGE_WIDTH = 900
IMAGE_HEIGHT = 360

# A buffer is no shifter: its delay and size say nothing of ours, so only the energy is set beside it
ENERGY_ONLY = {"LUSHRCC_X1"}


class DatasheetError(RuntimeError):
    pass


# Inputs

def corner_libraries(folder):
    """The library group of each corner's Liberty file in folder, lumora_CORNER_*.lib, exactly one each."""
    found = {}
    for corner in CORNERS:
        paths = sorted(Path(folder).glob(f"lumora_{corner}_*.lib"))
        if len(paths) != 1:
            raise DatasheetError(f"{folder}: {len(paths)} Liberty files for corner {corner}, not one")
        found[corner] = (paths[0].name, liberty.read(paths[0]))
    return found


def bench_values(path):
    """The run line and {(row, where): (value, unit)} of the committed bench figures."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"there is no bench figure file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: the first line must name the run that made the figures")
    rows = list(csv.reader(lines[1:]))
    if rows[0] != BENCH_HEADER:
        raise DatasheetError(f"{path}: header {rows[0]}, expected {BENCH_HEADER}")
    values = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(BENCH_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, expected {len(BENCH_HEADER)}")
        try:
            value = float(row[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not finite")
        key = (row[0], row[1])
        if key in values:
            raise DatasheetError(f"{path}:{number}: row {row[0]} at {row[1]} is given twice")
        values[key] = (value, row[3])
    return lines[0][2:], values


def spec_rows(paths=(LIMITS, CONFIG)):
    """The specification's rows and our own, which the configuration adds."""
    rows = []
    for path in paths:
        with open(path, "rb") as file:
            rows += tomllib.load(file).get("spec", [])
    return rows


# Liberty figures

def _float(value, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None


def _pins(cell_group):
    return {str(group.args[0]): group for group in cell_group.get_groups("pin")}


def _entry(group, name, row, column, where):
    """One number of a table of group, or None where the group has no such table; a one-axis table is row 0."""
    tables = group.get_groups(name)
    if not tables:
        return None
    values = liberty.array(liberty.only(tables, f"{where} {name}"), "values", f"{where} {name}")
    if row < len(values) and column < len(values[row]):
        return values[row][column]
    raise LibertyError(f"{where} {name} has no entry [{row}][{column}]")


def supplies(libraries, name):
    rows = []
    maps = {corner: {str(item[0]): _float(item[1], f"{file} voltage_map") for item in
                     library.get_attributes("voltage_map")} for corner, (file, library) in libraries.items()}
    first = liberty.cell_group(libraries["tt"][1], name)
    for group in first.get_groups("pg_pin"):
        pin = str(group.args[0])
        voltage = str(liberty.plain(group.get("voltage_name")))
        use = str(liberty.plain(group.get("pg_type")))
        rows.append((pin, use, *(maps[corner].get(voltage) for corner in CORNERS)))
        if any(value is None for value in rows[-1][2:]):
            raise LibertyError(f"{name}/{pin}: no voltage_map for {voltage} at a corner")
    return rows


def pins(libraries, name, entry):
    rows = []
    for pin, use in entry["pins"].items():
        if "SIGNAL" not in use and "CLOCK" not in use:
            continue
        direction = use.split()[0].lower()
        capacitances = []
        related = None
        for corner in CORNERS:
            file, library = libraries[corner]
            group = liberty.pin_group(library, name, pin)
            related = str(liberty.plain(group.get("related_power_pin")))
            if direction == "input":
                capacitances.append(_float(group.get("capacitance"), f"{file} {name}/{pin} capacitance") * 1e3)
        rows.append((pin, direction, related, *(capacitances or ["", ""])))
    return rows


def arcs(libraries, name):
    """Delay and output slew of every timing arc at ENTRY, in ns: rows of (arc, kind, edge, tt, ss, tt, ss)."""
    rows = []
    outputs = [pin for pin, group in _pins(liberty.cell_group(libraries["tt"][1], name)).items()
               if liberty.plain(group.get("direction")) == "output"]
    for pin in outputs:
        groups = {corner: liberty.pin_group(library, name, pin).get_groups("timing")
                  for corner, (_, library) in libraries.items()}
        for position, timing in enumerate(groups["tt"]):
            kind = str(liberty.plain(timing.get("timing_type")))
            related = str(liberty.plain(timing.get("related_pin")))
            for edge in ("rise", "fall"):
                delays, slews = [], []
                for corner in CORNERS:
                    group = groups[corner][position]
                    if liberty.plain(group.get("related_pin")) != related:
                        raise LibertyError(f"{name}/{pin}: timing groups differ in order between corners")
                    where = f"{libraries[corner][0]} {name}/{pin} from {related}"
                    delays.append(_entry(group, f"cell_{edge}", *ENTRY, where))
                    slews.append(_entry(group, f"{edge}_transition", *ENTRY, where))
                if all(value is None for value in delays):
                    continue
                if any(value is None for value in delays + slews):
                    raise LibertyError(f"{name}/{pin} from {related}: cell_{edge} at one corner only")
                rows.append((f"{related} to {pin}", kind, edge, *delays, *slews))
    return rows


def constraints(libraries, name):
    """Setup, hold, recovery and removal at the middle of their tables, in ns."""
    rows = []
    for pin, group in _pins(liberty.cell_group(libraries["tt"][1], name)).items():
        for position, timing in enumerate(group.get_groups("timing")):
            kind = str(liberty.plain(timing.get("timing_type")))
            if not kind.startswith(("setup", "hold", "recovery", "removal")):
                continue
            related = str(liberty.plain(timing.get("related_pin")))
            for edge in ("rise", "fall"):
                values = []
                for corner in CORNERS:
                    other = liberty.pin_group(libraries[corner][1], name, pin).get_groups("timing")[position]
                    values.append(_entry(other, f"{edge}_constraint", *CONSTRAINT_ENTRY,
                                         f"{libraries[corner][0]} {name}/{pin} {kind}"))
                if values[0] is None:
                    continue
                rows.append((pin, kind.replace("_rising", ""), f"{related} rising", f"{pin} {edge}", *values))
    return rows


def pulse_widths(libraries, name):
    rows = []
    for pin in _pins(liberty.cell_group(libraries["tt"][1], name)):
        for level in ("high", "low"):
            values = [liberty.pin_group(library, name, pin).get(f"min_pulse_width_{level}")
                      for _, library in libraries.values()]
            if all(value is None for value in values):
                continue
            rows.append((pin, level, *(_float(value, f"{name}/{pin} min_pulse_width_{level}") for value in values)))
    return rows


def energies(libraries, name):
    """Energy per output transition of each arc and supply at ENTRY, in fJ, the load's C V^2 left out."""
    rows = []
    tt_cell = liberty.cell_group(libraries["tt"][1], name)
    for pin, group in _pins(tt_cell).items():
        for position, power in enumerate(group.get_groups("internal_power")):
            related = liberty.plain(power.get("related_pin"))
            supply = str(liberty.plain(power.get("related_pg_pin")))
            for edge in ("rise", "fall"):
                values = []
                for corner in CORNERS:
                    other = liberty.pin_group(libraries[corner][1], name, pin).get_groups("internal_power")[position]
                    where = f"{libraries[corner][0]} {name}/{pin} internal_power on {supply}"
                    if related is None:
                        value = _entry(other, f"{edge}_power", 0, ENTRY[0], where)
                    else:
                        value = _entry(other, f"{edge}_power", *ENTRY, where)
                    values.append(None if value is None else value * 1e3)
                if values[0] is None:
                    continue
                arc = f"{related} to {pin}" if related else f"{pin}, input only"
                rows.append((arc, supply, edge, *values))
    return rows


def leakages(libraries, name):
    """Least and greatest leakage over the input states of each supply, in nW."""
    rows = []
    found = {}
    for corner in CORNERS:
        for group in liberty.cell_group(libraries[corner][1], name).get_groups("leakage_power"):
            supply = str(liberty.plain(group.get("related_pg_pin")))
            value = _float(group.get("value"), f"{libraries[corner][0]} {name} leakage_power") * 1e-3
            found.setdefault(supply, {}).setdefault(corner, []).append(value)
    for supply, by_corner in found.items():
        if set(by_corner) != set(CORNERS):
            raise LibertyError(f"{name}: leakage from {supply} at one corner only")
        rows.append((supply, len(by_corner["tt"]), *(min(by_corner[c]) for c in CORNERS),
                     *(max(by_corner[c]) for c in CORNERS)))
    return rows


def leakage_by_state(libraries, name):
    """Leakage of each input state and supply, in nW, for cells with few states."""
    found = {}
    for corner in CORNERS:
        for group in liberty.cell_group(libraries[corner][1], name).get_groups("leakage_power"):
            key = (str(liberty.plain(group.get("related_pg_pin"))), str(liberty.plain(group.get("when"))))
            value = _float(group.get("value"), f"{libraries[corner][0]} {name} leakage_power") * 1e-3
            if corner in found.setdefault(key, {}):
                raise LibertyError(f"{name}: two leakage_power groups for {key[1]} on {key[0]} at {corner}")
            found[key][corner] = value
    rows = []
    for (supply, when), by_corner in found.items():
        if set(by_corner) != set(CORNERS):
            raise LibertyError(f"{name}: leakage for {when} on {supply} at one corner only")
        rows.append((supply, when, *(by_corner[corner] for corner in CORNERS)))
    return rows


def kit_comparison(library, kit, name):
    """Our typical figures beside the nearest kit cell's, at the energy report's entry."""
    kit_cell, kit_pin, kit_related = KIT[name]
    (pin, related), _, _ = energyreport.NEAREST[name]
    delay_index = liberty.table(library, name, pin, related, "cell_rise", "rising_edge" if related == "CLK" else None)
    slew, load = delay_index.index_1[ENTRY[0]], delay_index.index_2[ENTRY[1]]
    rows = [("area (um2)", _float(liberty.cell_group(library, name).get("area"), f"{name} area"),
             _float(kitcheck._single(kit, "cell", kit_cell).get("area"), f"{kit_cell} area"))]
    ours_pin = liberty.pin_group(library, name, related)
    theirs_pin = kitcheck._single(kitcheck._single(kit, "cell", kit_cell), "pin", kit_related)
    rows.append((f"{related} capacitance (fF)", _float(ours_pin.get("capacitance"), f"{name}/{related}") * 1e3,
                 _float(theirs_pin.get("capacitance"), f"{kit_cell}/{kit_related}") * 1e3))
    if name in ENERGY_ONLY:
        rows = []
    kit_tables = kitcheck.kit_tables(kit, kit_cell, kit_pin, kit_related)
    for edge in ("rise", "fall") if name not in ENERGY_ONLY else ():
        ours = liberty.table(library, name, pin, related, f"cell_{edge}", "rising_edge" if related == "CLK" else None)
        rows.append((f"{related} to {pin} delay, {pin} {edge} (ns)",
                     energyreport.interpolate(*ours, slew, load),
                     energyreport.interpolate(*kit_tables[f"cell_{edge}"], slew, load)))
    ours_energy = energyreport.energies(library, name, pin, related, slew, load)
    theirs_energy = energyreport.energies(kit, kit_cell, kit_pin, kit_related, slew, load)["VDD"]
    for position, edge in enumerate(("rise", "fall")):
        total = sum(value[position] for value in ours_energy.values())
        rows.append((f"{related} to {pin} energy, {pin} {edge}, all supplies (fJ)", total, theirs_energy[position]))
    return kit_cell, slew, load, rows


# Text

def _table(header, rows):
    cells = [[str(item) for item in header]] + [[_text(item) for item in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return lines


def _text(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value) if value not in (None, "") else "-"


def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def _met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def bench_rows(name, rows, values):
    table = []
    for row in rows:
        if row.get("cell") != name:
            continue
        found = sorted((where, value) for (key, where), (value, _) in values.items() if key == row["name"])
        if not found:
            table.append((row["name"], row.get("about", row["figure"]), _limit(row), "not run", "", ""))
            continue
        for where, value in found:
            status = "met" if _met(row, value) else "not met"
            table.append((row["name"], row.get("about", row["figure"]), _limit(row), where, value,
                          f"{status}, stretch" if row.get("stretch") else status))
    return table


def text(name, entry, libraries, run, values, rows, kit, sources, image):
    tt_file, tt_library = libraries["tt"]
    cell = liberty.cell_group(tt_library, name)
    lines = [f".. Generated by python -m lumora.datasheet from {', '.join(sources)}; do not edit.", "",
             name, "=" * len(name), "", entry["summary"], ""]
    function = ", ".join(f"{output} = {expression}" for output, expression in entry.get("function", {}).items())
    if function:
        lines += [f"Function: {function}.", ""]
    lines += [f".. image:: {image}", f"   :alt: layout of {name}", "",
              f"Area: {_float(cell.get('area'), f'{name} area'):g} um2.", ""]

    lines += ["Pins and supplies", "-----------------", ""]
    lines += _table(["pin", "direction", "supply", "capacitance tt (fF)", "capacitance ss (fF)"],
                    pins(libraries, name, entry))
    lines.append("")
    lines += _table(["supply pin", "type", "tt (V)", "ss (V)"], supplies(libraries, name))
    lines.append("")

    lines += ["Liberty figures", "---------------", ""]
    index = liberty.array(liberty.only(tt_library.get_groups("lu_table_template", "delay_5x5"), "delay_5x5"),
                          "index_1", "delay_5x5")[0]
    loads = liberty.array(liberty.only(tt_library.get_groups("lu_table_template", "delay_5x5"), "delay_5x5"),
                          "index_2", "delay_5x5")[0]
    slew, load = index[ENTRY[0]], loads[ENTRY[1]]
    lines += [f"Read from {libraries['tt'][0]} and {libraries['ss'][0]}."]
    found = arcs(libraries, name)
    if found or energies(libraries, name):
        lines[-1] += (f" Tables are read at an input slew of {slew:g} ns (20 to 80 %) and a load of "
                      f"{load * 1e3:g} fF, and delays are taken at 50 %.")
    lines.append("")
    if found:
        lines += _table(["arc", "type", "output edge", "delay tt (ns)", "delay ss (ns)", "slew tt (ns)",
                         "slew ss (ns)"], found)
        lines.append("")
    found = constraints(libraries, name)
    if found:
        template = liberty.only(tt_library.get_groups("lu_table_template", "constraint_3x3"), "constraint_3x3")
        related_slew = liberty.array(template, "index_1", "constraint_3x3")[0][CONSTRAINT_ENTRY[0]]
        pin_slew = liberty.array(template, "index_2", "constraint_3x3")[0][CONSTRAINT_ENTRY[1]]
        lines += [f"Constraints at the middle of their 3 x 3 tables, {related_slew:g} ns on the clock and "
                  f"{pin_slew:g} ns on the pin:", ""]
        lines += _table(["pin", "check", "clock", "edge", "tt (ns)", "ss (ns)"], found)
        lines.append("")
    found = pulse_widths(libraries, name)
    if found:
        lines += _table(["pin", "least pulse", "tt (ns)", "ss (ns)"], found)
        lines.append("")
    found = energies(libraries, name)
    if found:
        lines += ["Energy per transition from each supply, the load's own C V^2 left out. An input-only row is the "
                  "energy of an edge that moves no output.", ""]
        if len(entry.get("function", {})) > 1:
            lines += ["Each output's arcs carry the whole energy of the event that moves both outputs, so the "
                      "arcs of different outputs must not be added.", ""]
        lines += _table(["arc", "supply", "edge", "tt (fJ)", "ss (fJ)"], found)
        lines.append("")
    by_state = leakage_by_state(libraries, name)
    if len(by_state) <= FEW_STATES:
        lines += ["Leakage of each input state of the Liberty file:", ""]
        lines += _table(["supply", "state", "tt (nW)", "ss (nW)"], by_state)
    else:
        lines += ["Leakage over the input states of the Liberty file:", ""]
        lines += _table(["supply", "states", "least tt (nW)", "least ss (nW)", "greatest tt (nW)",
                         "greatest ss (nW)"], leakages(libraries, name))
    lines.append("")

    lines += ["Bench figures", "-------------", "",
              f"From the benches that signoff runs on the extracted netlist, in the {run}. Each row is held "
              "at every corner and temperature that it names. A stretch row is printed and gates nothing.", ""]
    lines += _table(["row", "about", "limit", "where", "value", "status"], bench_rows(name, rows, values))
    lines.append("")

    lines += ["Beside the kit", "--------------", ""]
    if name not in KIT:
        lines += ["The kit has no cell of this kind, so there is no comparison.", ""]
    else:
        kit_cell, slew, load, found = kit_comparison(tt_library, kit, name)
        lines += [f"{name} beside {kit_cell} at the typical corner, from both Liberty files at an input slew of "
                  f"{slew:g} ns and a load of {load * 1e3:g} fF.", ""]
        lines += _table(["figure", name, kit_cell], found)
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def render(gds, png):
    """The layout as a PNG, with the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay
    from lumora import layers

    if not Path(gds).is_file():
        raise DatasheetError(f"there is no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    if box.empty():
        raise DatasheetError(f"{gds} is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layers.kit_lyp()))
    view.max_hier()
    view.zoom_fit()
    scale = min(IMAGE_WIDTH / box.width(), IMAGE_HEIGHT / box.height())
    view.save_image(str(png), round(box.width() * scale * 1.05), round(box.height() * scale * 1.1))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.datasheet",
                                     description="Write the datasheet of each cell as reStructuredText with a PNG.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="build/lib", help="folder of lumora_CORNER_*.lib")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--bench", default="views/bench/values.csv", help="bench figures, from signoff")
    parser.add_argument("--kit-corner", default="tt")
    parser.add_argument("--out", default="build/doc/cells")
    options = parser.parse_args(arguments)
    known = catalogue()
    unknown = [name for name in options.cells if name not in known]
    if unknown:
        parser.error(f"no such cell in cells.toml: {', '.join(unknown)}")
    try:
        libraries = corner_libraries(options.lib)
        run, values = bench_values(options.bench)
        rows = spec_rows()
        kit_path = kitcheck.liberty_path(options.kit_corner)
        kit = kitcheck.read_library(kit_path, {kit_cell for kit_cell, _, _ in KIT.values()})
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in options.cells:
            entry = known[name]
            if "summary" not in entry:
                raise DatasheetError(f"cells.toml gives {name} no summary")
            sources = ["cells/cells.toml", libraries["tt"][0], libraries["ss"][0], Path(options.bench).name,
                       kit_path.name]
            render(Path(options.gds) / f"{name}.gds", out / f"{name}.png")
            page = text(name, entry, libraries, run, values, rows, kit, sources, f"{name}.png")
            (out / f"{name}.rst").write_text(page)
            print(out / f"{name}.rst")
    except (DatasheetError, LibertyError, kitcheck.KitCheckError) as problem:
        print(f"lumora.datasheet: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
