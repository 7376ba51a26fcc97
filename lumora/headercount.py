"""Header count of the wake-up block's switched domain from its worst VVDD current at ss, and each region's use."""

import argparse
import math
import os
import sys
import tomllib
from collections import namedtuple
from functools import cached_property
from pathlib import Path

from liberty.parser import LibertyParser

from lumora import blocknet
from lumora.energyreport import interpolate
from lumora.liberty import LibertyError, array, plain

ROOT = Path(__file__).resolve().parent.parent

DOMAIN = "sw"
HEADER = "LUHDR_X4"
RAIL = "VDD"
CORNER = "ss"
VDD_V = 1.08
TEMPERATURE_C = 125.0
FREQUENCY_HZ = 50e6
RATING_A = 150e-6
SLEW_NS = 0.1
UTILISATION_LIMIT = 0.70

NETLIST = ROOT / "build" / "block" / "wakeup.json"
LIBERTY = ROOT / "build" / "lib" / "lumora_ss_1p08V_125C.lib"
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
FLOORPLAN = ROOT / "block" / "floorplan.toml"

# Units we accept, in seconds, farads, watts and volts
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
LEAKAGE_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}

SUPPLY_TYPES = ("primary_power", "backup_power")
EDGES = ("rise", "fall")
AXES = ("input_transition_time", "total_output_net_capacitance")

Leaf = namedtuple("Leaf", "path kind region pins")
Parts = namedtuple("Parts", "clock output input net leakage")


class HeaderCountError(Exception):
    pass


# Liberty attributes

def text(group, key, where):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise HeaderCountError(f"{where} has {len(found)} {key} attributes, not one")
    return str(plain(found[0])).strip().strip('"') if found else None


def real(group, key, where):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise HeaderCountError(f"{where} has {len(found)} {key} attributes, not one")
    try:
        value = float(plain(found[0]))
    except (TypeError, ValueError) as problem:
        raise HeaderCountError(f"{where}: {key} is '{plain(found[0])}', not a number") from problem
    if not math.isfinite(value):
        raise HeaderCountError(f"{where}: {key} is {value}")
    return value


def numbers(group, key, where):
    """Rows of numbers of a complex attribute such as index_1 or values."""
    try:
        rows = array(group, key, where)
    except LibertyError as problem:
        raise HeaderCountError(str(problem)) from problem
    if not rows or any(not row or not all(math.isfinite(value) for value in row) for row in rows):
        raise HeaderCountError(f"{where}: {key} is empty or not finite")
    return rows


def name_of(group):
    return str(plain(group.args[0])).strip('"') if group.args else ""


# Tables

def along(index, point, axis, where):
    """The point at which to read index. A load below the first entry is read at it, so an unconnected output takes
    the table's lightest load."""
    if any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise HeaderCountError(f"{where}: {axis} index does not rise")
    if axis == AXES[1] and point < index[0]:
        return index[0]
    return point


def lookup(table, library, slew, load, where):
    """The table's value at slew and load, in the library's own units."""
    template_name = name_of(table)
    values = numbers(table, "values", where)
    if template_name == "scalar" or (not template_name and not table.get_attributes("index_1")):
        if len(values) != 1 or len(values[0]) != 1:
            raise HeaderCountError(f"{where}: a scalar table holds more than one value")
        return values[0][0]

    template = library.templates.get(template_name)
    if template is None:
        raise HeaderCountError(f"{where}: no power_lut_template {template_name}")
    points = {AXES[0]: slew, AXES[1]: load}
    axes = []
    for number in (1, 2):
        variable = text(template, f"variable_{number}", f"template {template_name}")
        if variable is None:
            continue
        if variable not in points:
            raise HeaderCountError(f"{where}: template {template_name} has variable_{number} {variable}")
        source = table if table.get_attributes(f"index_{number}") else template
        index = numbers(source, f"index_{number}", where)[0]
        axes.append((index, along(index, points[variable], variable, where)))

    # A one-axis table is read as a single column
    if len(axes) == 1:
        (index, point), = axes
        flat = [value for row in values for value in row]
        if len(flat) != len(index):
            raise HeaderCountError(f"{where}: {len(flat)} values on an index of {len(index)}")
        axes, values = [(index, point), ([0.0], 0.0)], [[value] for value in flat]
    elif len(axes) != 2:
        raise HeaderCountError(f"{where}: template {template_name} has no variables")

    (rows, row_point), (columns, column_point) = axes
    if len(values) != len(rows) or any(len(line) != len(columns) for line in values):
        raise HeaderCountError(f"{where}: values are not {len(rows)} x {len(columns)}")
    try:
        return interpolate(rows, columns, values, row_point, column_point)
    except LibertyError as problem:
        raise HeaderCountError(f"{where}: {problem}") from problem


# Libraries

class Library:
    """One Liberty file at ss, parsed for the named cells only."""

    def __init__(self, path, cells):
        self.path = Path(path)
        if not self.path.is_file():
            raise HeaderCountError(f"there is no Liberty file {self.path}")
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: str(name).strip('"') in cells)
        try:
            self.group = parser.parse_liberty(self.path.read_text())
        except Exception as problem:
            raise HeaderCountError(f"can't parse {self.path}: {problem}") from problem
        if self.group.group_name != "library":
            raise HeaderCountError(f"{self.path} starts with a {self.group.group_name} group, not a library")
        self.check_corner()
        self.read_units()
        self.templates = {name_of(group): group for group in self.group.get_groups("power_lut_template")}
        self.cells = {}
        for cell in self.group.get_groups("cell"):
            if name_of(cell) in self.cells:
                raise HeaderCountError(f"{self.path} has cell {name_of(cell)} twice")
            self.cells[name_of(cell)] = cell

    def check_corner(self):
        where = str(self.path)
        voltage = real(self.group, "nom_voltage", where)
        temperature = real(self.group, "nom_temperature", where)
        if abs(voltage - VDD_V) > 1e-6 or abs(temperature - TEMPERATURE_C) > 1e-6:
            raise HeaderCountError(f"{where} is at {voltage:g} V and {temperature:g} C, "
                                   f"not the {CORNER} corner at {VDD_V:g} V and {TEMPERATURE_C:g} C")
        for entry in self.group.get_attributes("voltage_map"):
            try:
                supply, value = entry
                value = float(value)
            except (TypeError, ValueError) as problem:
                raise HeaderCountError(f"{where}: voltage_map {entry} is not (supply, volts)") from problem
            if str(plain(supply)) == RAIL and abs(value - VDD_V) > 1e-6:
                raise HeaderCountError(f"{where} maps {RAIL} to {value:g} V, not {VDD_V:g} V")

    def read_units(self):
        where = str(self.path)

        def scale(key, table):
            unit = text(self.group, key, where)
            if unit not in table:
                raise HeaderCountError(f"{where}: {key} is {unit}, we read only {', '.join(table)}")
            return table[unit]

        self.seconds = scale("time_unit", TIME_UNITS)
        self.watts = scale("leakage_power_unit", LEAKAGE_UNITS)
        self.volts = scale("voltage_unit", VOLTAGE_UNITS)
        found = self.group.get_attributes("capacitive_load_unit")
        try:
            (count, unit), = found
            count, unit = float(count), str(plain(unit)).lower()
        except (TypeError, ValueError) as problem:
            raise HeaderCountError(f"{where}: capacitive_load_unit is {found}, not one (number, unit)") from problem
        if unit not in CAPACITANCE_UNITS or count <= 0:
            raise HeaderCountError(f"{where}: capacitive_load_unit is ({count:g}, {unit}), "
                                   f"we read only {', '.join(CAPACITANCE_UNITS)}")
        self.farads = count * CAPACITANCE_UNITS[unit]

        # internal_power tables hold energy in voltage_unit times capacitive_load_unit
        self.joules = self.volts * self.farads


class Cell:
    """What one cell of the libraries draws from VDD at the fixed slew: its area, pins, leakage and pin energies."""

    def __init__(self, name, library):
        self.name = name
        self.library = library
        self.group = library.cells[name]
        self.where = f"{name} in {library.path.name}"
        self.area = real(self.group, "area", self.where)
        if self.area <= 0:
            raise HeaderCountError(f"{self.where} has area {self.area:g}")
        self.supplies = self.read_supplies()
        self.draws = RAIL in self.supplies
        self.slew = SLEW_NS * 1e-9 / library.seconds
        self.pins = {}
        for pin in self.group.get_groups("pin"):
            direction = text(pin, "direction", f"{self.where} pin {name_of(pin)}")
            if direction == "internal":
                continue
            if direction not in ("input", "output"):
                raise HeaderCountError(f"{self.where} pin {name_of(pin)} has direction {direction}")
            self.pins[name_of(pin)] = (direction, pin)
        self.inputs = [pin for pin, (direction, _) in self.pins.items() if direction == "input"]
        self.outputs = [pin for pin, (direction, _) in self.pins.items() if direction == "output"]
        self.clocks = [pin for pin in self.inputs if text(self.pins[pin][1], "clock", self.where) == "true"]

    @cached_property
    def clock_energy(self):
        """Rise plus fall energy (J) of each clock pin."""
        return {pin: sum(self.edges(pin, load=0.0)) for pin in self.clocks}

    @cached_property
    def input_energy(self):
        """Mean of rise and fall energy (J) of every other input pin that has internal_power on VDD."""
        return {pin: sum(self.edges(pin, load=0.0)) / 2 for pin in self.inputs
                if pin not in self.clocks and self.on_rail(self.pins[pin][1].get_groups("internal_power"))}

    def read_supplies(self):
        """Power pins the cell draws from; a cell without pg_pin groups has the one supply VDD."""
        pg_pins = self.group.get_groups("pg_pin")
        if not pg_pins:
            return {RAIL}
        return {name_of(pin) for pin in pg_pins if text(pin, "pg_type", self.where) in SUPPLY_TYPES}

    def on_rail(self, groups):
        """The groups related to VDD. A group without related_pg_pin belongs to the cell's only supply."""
        names = {name_of(pin) for pin in self.group.get_groups("pg_pin")}
        found = []
        for group in groups:
            related = text(group, "related_pg_pin", self.where)
            if related is None:
                if len(self.supplies) != 1:
                    raise HeaderCountError(f"{self.where} has a {group.group_name} group without related_pg_pin "
                                           f"and supplies {', '.join(sorted(self.supplies))}")
                related = next(iter(self.supplies))
            elif names and related not in names:
                raise HeaderCountError(f"{self.where}: {group.group_name} names {related}, which is no pg_pin")
            if related == RAIL:
                if not self.draws:
                    raise HeaderCountError(f"{self.where}: {group.group_name} is related to {RAIL}, "
                                           f"which the cell does not draw from")
                found.append(group)
        return found

    @cached_property
    def leakage(self):
        """Largest leakage state on VDD (W)."""
        values = [real(group, "value", f"{self.where} leakage_power")
                  for group in self.on_rail(self.group.get_groups("leakage_power"))]
        if self.draws and not values:
            raise HeaderCountError(f"{self.where} has no leakage_power on {RAIL}")
        return max(values, default=0.0) * self.library.watts

    def edges(self, pin, load):
        """Rise and fall energy (J) of the pin at load (F), each the largest over its VDD groups of every related
        pin and state."""
        groups = self.on_rail(self.pins[pin][1].get_groups("internal_power"))
        if not groups:
            raise HeaderCountError(f"{self.where} pin {pin} has no internal_power on {RAIL}")
        found = {edge: [] for edge in EDGES}
        for group in groups:
            related = text(group, "related_pin", self.where)
            where = f"{self.where} pin {pin} internal_power" + (f" from {related}" if related else "")
            for edge in EDGES:
                tables = group.get_groups(f"{edge}_power")
                if len(tables) > 1:
                    raise HeaderCountError(f"{where} has {len(tables)} {edge}_power tables")
                if tables:
                    value = lookup(tables[0], self.library, self.slew, load / self.library.farads, where)
                    found[edge].append(value * self.library.joules)
        for edge, values in found.items():
            if not values:
                raise HeaderCountError(f"{self.where} pin {pin} has no {edge}_power on {RAIL}")
        return max(found["rise"]), max(found["fall"])

    def capacitance(self, pin):
        """Capacitance (F) that a rising net charges at the pin: rise_capacitance, else capacitance."""
        group = self.pins[pin][1]
        key = "rise_capacitance" if group.get_attributes("rise_capacitance") else "capacitance"
        value = real(group, key, f"{self.where} pin {pin}")
        if value < 0:
            raise HeaderCountError(f"{self.where} pin {pin} has {key} {value:g}")
        return value * self.library.farads


def load_cells(names, kit_path, our_path):
    """{cell: Cell} for every named cell, each found in exactly one of the two libraries."""
    libraries = [Library(path, set(names)) for path in (kit_path, our_path)]
    cells = {}
    for name in sorted(names):
        holders = [library for library in libraries if name in library.cells]
        if not holders:
            raise HeaderCountError(f"cell {name} has no Liberty entry in {kit_path} or {our_path}")
        if len(holders) > 1:
            raise HeaderCountError(f"cell {name} is in both {kit_path} and {our_path}")
        cells[name] = Cell(name, holders[0])
    return cells


# Netlist

class Nets:
    """Nets of the flattened design, joined wherever a port ties two of them together."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def read_netlist(path):
    """The modules of the block's Yosys netlist, read as the netlist checks read it."""
    try:
        return blocknet.read_netlist(path)
    except blocknet.NetlistError as problem:
        raise HeaderCountError(str(problem)) from problem


def flatten(modules, regions):
    """Leaf cells of the design with their region and nets, and the nets of the top module's ports."""
    for name, module in modules.items():
        if not isinstance(module, dict) or not isinstance(module.get("attributes", {}), dict):
            raise HeaderCountError(f"module {name} is not a Yosys module")
    tops = [name for name, module in modules.items() if blocknet.flag(module, "top")]
    if len(tops) != 1:
        raise HeaderCountError(f"the netlist has {len(tops)} top modules, not one")

    nets = Nets()
    leaves = []
    instances = {region: 0 for region in regions}

    def hierarchical(kind):
        module = modules.get(kind)
        return module is not None and not blocknet.blackbox(module)

    def ports(module, name):
        found = module.get("ports", {})
        if not isinstance(found, dict):
            raise HeaderCountError(f"module {name} has no ports object")
        for port, body in found.items():
            if not isinstance(body, dict) or not isinstance(body.get("bits"), list):
                raise HeaderCountError(f"module {name} port {port} has no bits")
        return found

    def walk(name, path, outer, region, depth):
        if depth > len(modules):
            raise HeaderCountError(f"module {name} instantiates itself")
        module = modules[name]
        if name in regions:
            region = name
            instances[name] += 1

        def net(bit):
            if isinstance(bit, bool) or not isinstance(bit, (int, str)):
                raise HeaderCountError(f"module {name} has a connection bit {bit!r}")
            if isinstance(bit, str):
                return None
            return nets.find(outer.get(bit, (path, bit)))

        cells = module.get("cells", {})
        if not isinstance(cells, dict):
            raise HeaderCountError(f"module {name} has no cells object")
        for instance, cell in cells.items():
            where = f"{'/'.join(path + (instance,))} in module {name}"
            if not isinstance(cell, dict) or not isinstance(cell.get("type"), str) \
                    or not isinstance(cell.get("connections"), dict):
                raise HeaderCountError(f"cell {where} has no type or connections")
            connections = {}
            for pin, bits in cell["connections"].items():
                if not isinstance(bits, list):
                    raise HeaderCountError(f"cell {where} pin {pin} has no bit list")
                connections[pin] = [net(bit) for bit in bits]
            kind = cell["type"]
            if hierarchical(kind):
                inner = {}
                for port, body in ports(modules[kind], kind).items():
                    outside = connections.get(port, [None] * len(body["bits"]))
                    if len(outside) != len(body["bits"]):
                        raise HeaderCountError(f"cell {where} connects {len(outside)} bits to port {port} of "
                                               f"{len(body['bits'])}")
                    for bit, joined in zip(body["bits"], outside):
                        if isinstance(bit, int) and joined is not None:
                            if bit in inner:
                                nets.join(inner[bit], joined)
                            else:
                                inner[bit] = joined
                walk(kind, path + (instance,), inner, region, depth + 1)
            else:
                for pin, found in connections.items():
                    if len(found) != 1:
                        raise HeaderCountError(f"cell {where} of {kind} connects {len(found)} bits to pin {pin}")
                leaves.append(Leaf(path + (instance,), kind, region, {pin: found[0] for pin, found in
                                                                       connections.items()}))

    top = tops[0]
    walk(top, (), {}, None, 0)
    outside = {}
    for port, body in ports(modules[top], top).items():
        for bit in body["bits"]:
            if isinstance(bit, int):
                outside[nets.find(((), bit))] = port

    for region, count in instances.items():
        if count != 1:
            raise HeaderCountError(f"region {region} of the floorplan has {count} instances in the netlist, not one")
    strays = sorted({leaf.kind for leaf in leaves if leaf.region is None})
    if strays:
        raise HeaderCountError(f"cells outside every region of the floorplan: {', '.join(strays)}")
    leaves = [leaf._replace(pins={pin: None if net is None else nets.find(net) for pin, net in leaf.pins.items()})
              for leaf in leaves]
    return leaves, outside


# Floorplan

def read_floorplan(path):
    """Core width and row height (um) and {region: rows}, bottom-up."""
    path = Path(path)
    if not path.is_file():
        raise HeaderCountError(f"there is no floorplan {path}")
    try:
        plan = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise HeaderCountError(f"{path} is not valid TOML: {problem}") from problem

    def positive(value, what, kind=(int, float)):
        if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value <= 0:
            raise HeaderCountError(f"{path}: {what} is {value!r}, not a positive number")
        return value

    width = positive(plan.get("core_width_um"), "core_width_um")
    height = positive(plan.get("row_height_um"), "row_height_um")
    regions = {}
    entries = plan.get("region")
    if not isinstance(entries, list) or not entries:
        raise HeaderCountError(f"{path} has no [[region]] tables")
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise HeaderCountError(f"{path}: a region has no name")
        if name in regions:
            raise HeaderCountError(f"{path}: region {name} is given twice")
        regions[name] = positive(entry.get("rows"), f"rows of region {name}", int)
    if DOMAIN not in regions:
        raise HeaderCountError(f"{path} has no region {DOMAIN}")
    return width, height, regions


# Current and count

def domain_current(leaves, cells, outside):
    """Worst energy per port cycle (J) of each dynamic part and the leakage (W) that SW draws from VVDD."""
    drivers, receivers = {}, {}
    for leaf in leaves:
        cell = cells[leaf.kind]
        for pin, net in leaf.pins.items():
            if pin not in cell.pins:
                raise HeaderCountError(f"{'/'.join(leaf.path)}: {leaf.kind} has no pin {pin}")
            if net is None:
                continue
            if cell.pins[pin][0] == "output":
                if net in drivers:
                    raise HeaderCountError(f"{'/'.join(leaf.path)} pin {pin} drives the net of "
                                           f"{'/'.join(drivers[net].path)} as well")
                drivers[net] = leaf
            else:
                receivers.setdefault(net, []).append((cell, pin))

    def load(net):
        if net is None:
            return 0.0
        if net in outside:
            raise HeaderCountError(f"{'/'.join(drivers[net].path)} drives block port {outside[net]}, "
                                   f"whose load is not known")
        return sum(cell.capacitance(pin) for cell, pin in receivers.get(net, []))

    clock = output = inputs = net_energy = leakage = 0.0
    for leaf in leaves:
        cell = cells[leaf.kind]
        if leaf.region != DOMAIN or not cell.draws:
            continue
        clock += sum(cell.clock_energy.values())
        inputs += sum(cell.input_energy.values())
        leakage += cell.leakage
        # A flop's Liberty puts the whole energy of an event that switches Q and Q_N on each of them, as the
        # kit's flops do, so a flop's event counts once, at its larger output
        energies = []
        for pin in cell.outputs:
            farads = load(leaf.pins.get(pin))
            energies.append(sum(cell.edges(pin, farads)) / 2)
            net_energy += 0.5 * farads * VDD_V ** 2
        output += max(energies, default=0.0) if cell.clocks else sum(energies)
    return Parts(clock, output, inputs, net_energy, leakage)


def current(parts):
    """Mean current (A) from VVDD at the port clock."""
    dynamic = parts.clock + parts.output + parts.input + parts.net
    return (dynamic * FREQUENCY_HZ + parts.leakage) / VDD_V


def header_count(amperes, rows):
    return max(math.ceil(amperes / RATING_A), rows)


def utilisations(leaves, cells, width, height, regions):
    """{region: (cell area um2, row area um2, utilisation)}."""
    found = {}
    for name, rows in regions.items():
        area = sum(cells[leaf.kind].area for leaf in leaves if leaf.region == name)
        space = rows * height * width
        found[name] = (area, space, area / space)
    return found


def count(netlist, kit_path, our_path, floorplan):
    """Every figure of the report, and the list of what fails."""
    width, height, regions = read_floorplan(floorplan)
    leaves, outside = flatten(read_netlist(netlist), regions)
    cells = load_cells({leaf.kind for leaf in leaves}, kit_path, our_path)
    parts = domain_current(leaves, cells, outside)
    amperes = current(parts)
    rows = regions[DOMAIN]
    needed = header_count(amperes, rows)
    headers = sum(1 for leaf in leaves if leaf.region == DOMAIN and leaf.kind == HEADER)
    used = utilisations(leaves, cells, width, height, regions)

    failures = []
    if headers != needed:
        failures.append(f"the netlist has {headers} {HEADER} in {DOMAIN}, the count is {needed}")
    for name, (_, _, share) in used.items():
        if share > UTILISATION_LIMIT:
            failures.append(f"region {name} is {share:.1%} full, above {UTILISATION_LIMIT:.0%}")
    return {"parts": parts, "current": amperes, "rows": rows, "needed": needed, "headers": headers,
            "utilisations": used, "regions": regions, "failures": failures}


# Report

def table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def report(found, netlist, kit_path, our_path, floorplan):
    parts = found["parts"]
    domain = DOMAIN.upper()
    rows = []
    for label, energy in (("clock pins", parts.clock), ("outputs", parts.output), ("other input pins", parts.input),
                          ("nets", parts.net)):
        rows.append((label, f"{energy * 1e15:.2f}", f"{energy * FREQUENCY_HZ * 1e6:.3f}",
                     f"{energy * FREQUENCY_HZ / VDD_V * 1e6:.3f}"))
    rows.append(("leakage", "", f"{parts.leakage * 1e6:.3f}", f"{parts.leakage / VDD_V * 1e6:.3f}"))
    rows.append(("total", "", f"{found['current'] * VDD_V * 1e6:.3f}", f"{found['current'] * 1e6:.3f}"))
    by_current = math.ceil(found["current"] / RATING_A)

    lines = [f".. Generated by python -m lumora.headercount from {Path(netlist).name}, {Path(kit_path).name}, "
             f"{Path(our_path).name} and {Path(floorplan).name}; do not edit.",
             "",
             f"Headers of {domain}",
             "=" * len(f"Headers of {domain}"),
             "",
             f"{domain} runs on VVDD, which its {HEADER} headers make from TVDD. Its worst current from VVDD at the "
             f"{CORNER} corner sets the number of headers, and every {domain} row holds at least one of them.",
             "",
             *table(("input", "value"),
                    [("netlist", netlist), ("kit Liberty", kit_path), ("our Liberty", our_path),
                     ("floorplan", floorplan), ("corner", f"{CORNER}, {VDD_V:g} V, {TEMPERATURE_C:g} C"),
                     ("port clock", f"{FREQUENCY_HZ / 1e6:g} MHz"),
                     ("header rating", f"{RATING_A * 1e6:g} uA at 5 % drop"), ("input slew", f"{SLEW_NS:g} ns")]),
             "",
             "Only energy drawn from VDD is counted, which in this domain is VVDD. The TVDD shares and the "
             "headers' own currents do not pass the headers. In the worst case every flop's clock pin sees both "
             "edges in every port cycle, and every output and every other input pin of the domain makes one "
             "transition in every cycle, at the mean of its rise and fall energy. Each edge takes its largest "
             "energy over the related pins and states. A flop carries the whole energy of an event on Q and on "
             "Q_N alike, so the event counts once, at its larger output. An output is read at its net's load, an unconnected one "
             "at the table's first load. Every net that the domain drives draws C V^2 on each rising edge, where "
             "C is the sum of the rise capacitances of the input pins on it. Wire capacitance is not included "
             "before layout. Nets driven from outside the domain are charged by their drivers. Each cell leaks "
             "its largest state on VDD.",
             "",
             *table(("part", "energy per cycle (fJ)", "power (uW)", "current (uA)"), rows),
             "",
             f"The current needs {plural(by_current, 'header')} and {domain} has {plural(found['rows'], 'row')}, "
             f"so the count is {found['needed']}. The netlist has {found['headers']}.",
             "",
             *table(("region", "rows", "cell area (um2)", "row area (um2)", "utilisation"),
                    [(name, found["regions"][name], f"{area:.1f}", f"{space:.1f}", f"{used:.1%}")
                     for name, (area, space, used) in found["utilisations"].items()]),
             "",
             f"A region may be at most {UTILISATION_LIMIT:.0%} full."]
    if found["failures"]:
        lines += ["", "Failures:", ""] + [f"- {failure}" for failure in found["failures"]]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.headercount",
                                     description="Header count of the switched domain and each region's use.")
    parser.add_argument("--netlist", default=str(NETLIST), help="Yosys write_json netlist of the block")
    parser.add_argument("--lib", default=str(LIBERTY), help="our Liberty file at ss")
    parser.add_argument("--kit-lib", default=None, help="the kit's Liberty file at ss (found through PDK_ROOT)")
    parser.add_argument("--floorplan", default=str(FLOORPLAN))
    parser.add_argument("--out", required=True, help="report to write (reStructuredText)")
    options = parser.parse_args(arguments)
    kit_path = options.kit_lib or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY)
    try:
        found = count(options.netlist, kit_path, options.lib, options.floorplan)
    except HeaderCountError as problem:
        print(f"lumora.headercount: error: {problem}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(found, options.netlist, kit_path, options.lib, options.floorplan))
    print(f"{DOMAIN}: {found['current'] * 1e6:.2f} uA from VVDD, header count {found['needed']}, "
          f"{found['headers']} in the netlist; {out}")
    for failure in found["failures"]:
        print(f"lumora.headercount: fail: {failure}", file=sys.stderr)
    return 1 if found["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
