"""Liberty view of the library: built from the characteriser's JSON, read back through liberty-parser."""

import argparse
import json
import math
import sys
from collections import namedtuple
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from lumora.library import ROOT, catalogue

SLEWS = 5
LOADS = 5
CONSTRAINT_POINTS = 3
GROUND = "VSS"
MAIN_POWER = "VDD"
INPUT_KEYS = ("cell", "corner", "supplies", "index", "capacitance_pf", "arcs", "leakage_pw")
CORNER_KEYS = ("name", "process", "vdd", "temp", "vddl")
EDGES = ("rise", "fall")
ARC_TYPES = ("combinational", "rising_edge", "clear", "preset")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")

DELAY_TEMPLATE = "delay_5x5"
POWER_TEMPLATE = "power_5x5"
PIN_POWER_TEMPLATE = "power_5"
CONSTRAINT_TEMPLATE = "constraint_3x3"

Table = namedtuple("Table", "index_1 index_2 values")


class LibertyError(Exception):
    pass


# Names and numbers

def library_name(corner):
    """lumora_tt_1p20V_25C from the corner's process, VDD and temperature."""
    volts = f"{float(corner['vdd']):.2f}".replace(".", "p")
    temperature = float(corner["temp"])
    degrees = f"{abs(temperature):g}"
    if temperature < 0:
        degrees = "m" + degrees
    return f"lumora_{corner['process']}_{volts}V_{degrees}C"


def number(value):
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def quoted(text):
    return f'"{text}"'


def numbers(values):
    return quoted(", ".join(number(value) for value in values))


# Liberty writer

class Group:
    """A Liberty group that collects attributes and subgroups in the order they are given."""

    def __init__(self, kind, name=""):
        self.kind = kind
        self.name = name
        self.items = []

    def attribute(self, key, value):
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            value = number(value)
        self.items.append(f"{key} : {value};")

    def complex(self, key, *values):
        self.items.append(f"{key} ({', '.join(str(value) for value in values)});")

    def group(self, kind, name=""):
        child = Group(kind, name)
        self.items.append(child)
        return child

    def table(self, kind, template, rows, index_1, index_2=None):
        group = self.group(kind, template)
        group.complex("index_1", numbers(index_1))
        if index_2 is not None:
            group.complex("index_2", numbers(index_2))
        body = ", \\\n".join("  " + numbers(row) for row in rows)
        group.items.append(f"values ( \\\n{body} \\\n);")
        return group

    def lines(self, indent=""):
        out = [f"{indent}{self.kind} ({self.name}) {{"]
        for item in self.items:
            if isinstance(item, Group):
                out += item.lines(indent + "  ")
            else:
                out += [indent + "  " + line for line in item.split("\n")]
        out.append(f"{indent}}}")
        return out


# Characterisation input

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where} must be an object, it is {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where} has no '{key}'")
    return mapping[key]


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} must be a finite number, it is {value!r}")
    return float(value)


def vector(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        size = len(values) if isinstance(values, list) else type(values).__name__
        raise LibertyError(f"{where} must hold {length} numbers, it holds {size}")
    return [real(value, f"{where}[{index}]") for index, value in enumerate(values)]


def matrix(rows, shape, where):
    """A table as rows of floats, checked against (rows, columns)."""
    count, width = shape
    if not isinstance(rows, list) or len(rows) != count:
        size = len(rows) if isinstance(rows, list) else type(rows).__name__
        raise LibertyError(f"{where} must be {count} x {width}, it has {size} rows")
    return [vector(row, width, f"{where}[{index}]") for index, row in enumerate(rows)]


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"there is no characterisation {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise LibertyError(f"{path} is not valid JSON: {problem}") from problem
    for key in INPUT_KEYS:
        need(data, key, path.name)
    return data


def load_corner(folder, corner, names):
    """{cell: characterisation} for every cell of the library at one corner."""
    folder = Path(folder) / corner
    cells = {name: read_json(folder / f"{name}.json") for name in names}

    for name, data in cells.items():
        if data["cell"] != name:
            raise LibertyError(f"{folder / (name + '.json')} describes {data['cell']}, not {name}")
        for key in CORNER_KEYS:
            need(data["corner"], key, f"{name}.json: corner")
        if data["corner"]["name"] != corner:
            raise LibertyError(f"{name}.json was run at corner {data['corner']['name']}, not {corner}")
    first = cells[names[0]]["corner"]
    for name, data in cells.items():
        if {key: data["corner"][key] for key in CORNER_KEYS} != {key: first[key] for key in CORNER_KEYS}:
            raise LibertyError(f"{name}.json and {names[0]}.json disagree on corner {corner}: "
                               f"{data['corner']} against {first}")
    return cells


def area(lef_folder, name):
    """Cell area in um2 from the SIZE line of its LEF."""
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"there is no LEF {path} to take the area of {name} from")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["SIZE"] and len(fields) >= 4 and fields[2] == "BY":
            try:
                return round(float(fields[1]) * float(fields[3]), 6)
            except ValueError as problem:
                raise LibertyError(f"{path}: SIZE line '{line.strip()}' does not hold two numbers") from problem
    raise LibertyError(f"{path} has no SIZE line")


# Cell data from cells.toml

SUPPLY_USES = ("POWER", "GROUND")


def signal_pins(entry, direction):
    uses = {pin: kind.split() for pin, kind in entry["pins"].items()}
    return [pin for pin, (pin_direction, use) in uses.items() if pin_direction == direction and use not in SUPPLY_USES]


def supply_pins(entry):
    return [pin for pin, kind in entry["pins"].items() if kind.split()[1] in SUPPLY_USES]


def related_power(entry, pin):
    return entry.get("power", {}).get(pin, MAIN_POWER)


def voltage_map(corner):
    return {"VDD": float(corner["vdd"]), "VDDL": float(corner["vddl"]), "TVDD": float(corner["vdd"]), GROUND: 0.0}


def complement(expression):
    expression = expression.strip()
    if expression.startswith("!") and expression[1:].isidentifier():
        return expression[1:]
    if expression.isidentifier():
        return "!" + expression
    return f"!({expression})"


def clear_edge(entry, output):
    """Output edge, timing type and sense of the arc from the flop's clear pin to output."""
    clear = entry["flop"]["clear"].strip()
    active_low = clear.startswith("!")
    state = entry["function"][output]
    if state not in ("IQ", "IQN"):
        raise LibertyError(f"output {output} has function {state}; a clear arc needs IQ or IQN")
    if state == "IQ":
        return "fall", "clear", "positive_unate" if active_low else "negative_unate"
    return "rise", "preset", "negative_unate" if active_low else "positive_unate"


# Cell builder

class CellBuilder:

    def __init__(self, name, entry, data, corner_volts, lef_folder):
        self.name = name
        self.entry = entry
        self.data = data
        self.volts = corner_volts
        self.lef_folder = lef_folder
        self.where = f"{name}.json"
        index = need(data, "index", self.where)
        self.slews = vector(need(index, "slew_ns", f"{self.where}: index"), SLEWS, f"{self.where}: index slew_ns")
        self.loads = vector(need(index, "load_pf", f"{self.where}: index"), LOADS, f"{self.where}: index load_pf")
        self.supplies = supply_pins(entry)
        self.inputs = signal_pins(entry, "INPUT")
        self.outputs = signal_pins(entry, "OUTPUT")
        self.check_supplies()

    def check_supplies(self):
        given = need(self.data, "supplies", self.where)
        if sorted(given) != sorted(self.supplies):
            raise LibertyError(f"{self.where} gives supplies {sorted(given)}, cells.toml has {sorted(self.supplies)}")
        for supply, volts in given.items():
            if supply not in self.volts:
                raise LibertyError(f"{self.where}: supply {supply} has no voltage_map entry")
            if abs(real(volts, f"{self.where}: supplies {supply}") - self.volts[supply]) > 1e-9:
                raise LibertyError(f"{self.where}: {supply} ran at {volts} V, the corner sets {self.volts[supply]} V")

    def supply(self, name, where):
        if name not in self.supplies or name == GROUND:
            raise LibertyError(f"{where}: {name} is not a power pin of {self.name}")
        return name

    def build(self, parent):
        cell = parent.group("cell", self.name)
        cell.attribute("area", area(self.lef_folder, self.name))
        states = self.leakage_states()
        cell.attribute("cell_leakage_power", sum(sum(values.values()) for _, values in states) / len(states))
        self.kind_attributes(cell)
        self.pg_pins(cell)
        for when, values in states:
            for supply, value in values.items():
                group = cell.group("leakage_power")
                group.attribute("related_pg_pin", supply)
                group.attribute("when", quoted(when))
                group.attribute("value", value)
        if self.entry["kind"] == "retention":
            flop = self.entry["flop"]
            ff = cell.group("ff", "IQ, IQN")
            ff.attribute("clocked_on", quoted(flop["clocked_on"]))
            ff.attribute("next_state", quoted(flop["next_state"]))
            ff.attribute("clear", quoted(flop["clear"]))

        arcs = self.arcs()
        constraints = self.constraints()
        pin_energy = self.data.get("pin_energy_pj", {})
        capacitances = need(self.data, "capacitance_pf", self.where)
        for key, pins in (("pin_energy_pj", pin_energy), ("capacitance_pf", capacitances)):
            for pin in pins:
                if pin not in self.inputs:
                    raise LibertyError(f"{self.where}: {key} names {pin}, which is not an input of {self.name}")
        for pin in self.entry["pins"]:
            if pin in self.inputs:
                self.input_pin(cell, pin, constraints.get(pin, []), pin_energy.get(pin))
            elif pin in self.outputs:
                self.output_pin(cell, pin, [arc for arc in arcs if arc["pin"] == pin])
        return cell

    # Kinds and supplies

    def kind_attributes(self, cell):
        kind = self.entry["kind"]
        if kind == "level_shifter":
            cell.attribute("is_level_shifter", "true")
            cell.attribute("level_shifter_type", "LH")
        elif kind == "isolation":
            cell.attribute("is_isolation_cell", "true")
        elif kind == "switch":
            cell.attribute("switch_cell_type", "coarse_grain")
        elif kind == "retention":
            cell.attribute("retention_cell", quoted(self.name))
        else:
            raise LibertyError(f"cells.toml gives {self.name} the kind {kind}, which the Liberty writer does not know")

    def pg_pins(self, cell):
        kind = self.entry["kind"]
        switch = self.entry.get("switch", {})
        for supply in self.supplies:
            pin = cell.group("pg_pin", supply)
            pin.attribute("voltage_name", supply)
            if supply == GROUND:
                pin.attribute("pg_type", "primary_ground")
            elif kind == "switch" and supply == switch["output"]:
                # Liberty's switch_function is the condition that turns the partition off, so it is the
                # complement of the on condition that cells.toml gives.
                pin.attribute("pg_type", "internal_power")
                pin.attribute("direction", "output")
                pin.attribute("switch_function", quoted(complement(switch["function"])))
                pin.attribute("pg_function", quoted(switch["input"]))
            elif kind == "switch" and supply == switch["input"]:
                pin.attribute("pg_type", "primary_power")
                pin.attribute("direction", "input")
            elif kind == "retention" and supply != MAIN_POWER:
                pin.attribute("pg_type", "backup_power")
            else:
                pin.attribute("pg_type", "primary_power")
                if kind == "level_shifter" and supply == MAIN_POWER:
                    pin.attribute("std_cell_main_rail", "true")

    def leakage_states(self):
        states = need(self.data, "leakage_pw", self.where)
        if not isinstance(states, list) or not states:
            raise LibertyError(f"{self.where}: leakage_pw must list at least one state")
        out = []
        for position, state in enumerate(states):
            where = f"{self.where}: leakage_pw[{position}]"
            when = need(state, "when", where)
            values = {self.supply(key, where): real(value, f"{where} {key}") for key, value in state.items() if key != "when"}
            if not values:
                raise LibertyError(f"{where} gives no supply")
            out.append((when, values))
        return out

    # Arcs and constraints from the JSON

    def arcs(self):
        arcs = need(self.data, "arcs", self.where)
        if not isinstance(arcs, list):
            raise LibertyError(f"{self.where}: arcs must be a list")
        checked = []
        for position, arc in enumerate(arcs):
            where = f"{self.where}: arcs[{position}]"
            pin = need(arc, "pin", where)
            related = need(arc, "related", where)
            kind = need(arc, "type", where)
            where = f"{self.where}: arc {related} to {pin}"
            if pin not in self.outputs:
                raise LibertyError(f"{where}: {pin} is not an output of {self.name}")
            if related not in self.inputs:
                raise LibertyError(f"{where}: {related} is not an input of {self.name}")
            if kind not in ARC_TYPES:
                raise LibertyError(f"{where}: type {kind} is not one of {', '.join(ARC_TYPES)}")

            if kind == "combinational":
                edges, timing_type, sense = EDGES, "combinational", need(arc, "sense", where)
            elif kind == "rising_edge":
                edges, timing_type, sense = EDGES, "rising_edge", "non_unate"
            else:
                if self.entry["kind"] != "retention" or self.entry["flop"]["clear"].strip().lstrip("!") != related:
                    raise LibertyError(f"{where}: a clear arc must come from the flop's clear pin")
                edge, timing_type, sense = clear_edge(self.entry, pin)
                if kind != timing_type:
                    raise LibertyError(f"{where}: type {kind}, but the clear pin makes {pin} a {timing_type} arc")
                edges = (edge,)
                absent = "fall" if edge == "rise" else "rise"
                for name in (f"cell_{absent}", f"{absent}_transition"):
                    if name in arc:
                        raise LibertyError(f"{where} has {name}, but {pin} can't {absent} from {related}")
            if sense not in SENSES:
                raise LibertyError(f"{where}: sense {sense} is not one of {', '.join(SENSES)}")
            if "sense" in arc and arc["sense"] != sense:
                raise LibertyError(f"{where}: sense {arc['sense']}, but {pin} from {related} is {sense}")

            tables = {}
            for edge in edges:
                for name in (f"cell_{edge}", f"{edge}_transition"):
                    tables[name] = matrix(need(arc, name, where), (SLEWS, LOADS), f"{where} {name}")
            energy = {}
            for supply, table in need(arc, "energy_pj", where).items():
                self.supply(supply, f"{where} energy_pj")
                energy[supply] = {edge: matrix(need(table, edge, f"{where} energy_pj {supply}"), (SLEWS, LOADS),
                                               f"{where} energy_pj {supply} {edge}") for edge in edges}
            if not energy:
                raise LibertyError(f"{where}: energy_pj names no supply")
            checked.append({"pin": pin, "related": related, "timing_type": timing_type, "sense": sense,
                            "when": arc.get("when"), "tables": tables, "energy": energy})
        return checked

    def constraints(self):
        """{constrained pin: [checked constraint]}; a retention flop must have them."""
        if self.entry["kind"] != "retention":
            return {}
        constraints = need(self.data, "constraints", self.where)
        if not isinstance(constraints, list) or not constraints:
            raise LibertyError(f"{self.where}: constraints must list the flop's checks")
        out = {}
        for position, constraint in enumerate(constraints):
            where = f"{self.where}: constraints[{position}]"
            pin = need(constraint, "pin", where)
            related = need(constraint, "related", where)
            kind = need(constraint, "type", where)
            if pin not in self.inputs or related not in self.inputs:
                raise LibertyError(f"{where}: {pin} and {related} must be inputs of {self.name}")
            if kind not in CONSTRAINT_TYPES:
                raise LibertyError(f"{where}: type {kind} is not one of {', '.join(CONSTRAINT_TYPES)}")
            edges = ("rise",) if kind.startswith(("recovery", "removal")) else EDGES
            shape = (CONSTRAINT_POINTS, CONSTRAINT_POINTS)
            out.setdefault(pin, []).append({
                "related": related,
                "timing_type": kind,
                "index_1": vector(need(constraint, "index_related_ns", where), CONSTRAINT_POINTS, f"{where} index_related_ns"),
                "index_2": vector(need(constraint, "index_constrained_ns", where), CONSTRAINT_POINTS, f"{where} index_constrained_ns"),
                "tables": {edge: matrix(need(constraint, edge, where), shape, f"{where} {edge}") for edge in edges},
            })
        return out

    def pulse_widths(self, pin):
        if self.entry["kind"] != "retention":
            return {}
        widths = need(self.data, "min_pulse_width_ns", self.where)
        return {level: real(value, f"{self.where}: min_pulse_width_ns {pin} {level}")
                for level, value in widths.get(pin, {}).items()}

    # Pins

    def signal_supplies(self, group, pin):
        group.attribute("related_power_pin", self.supply(related_power(self.entry, pin), f"cells.toml power of {pin}"))
        group.attribute("related_ground_pin", GROUND)

    def input_pin(self, cell, pin, constraints, energy):
        group = cell.group("pin", pin)
        group.attribute("direction", "input")
        if self.entry["pins"][pin].split()[1] == "CLOCK":
            group.attribute("clock", "true")
        where = f"{self.where}: capacitance_pf {pin}"
        capacitance = need(need(self.data, "capacitance_pf", self.where), pin, f"{self.where}: capacitance_pf")
        rise = real(need(capacitance, "rise", where), f"{where} rise")
        fall = real(need(capacitance, "fall", where), f"{where} fall")
        group.attribute("capacitance", (rise + fall) / 2)
        group.attribute("rise_capacitance", rise)
        group.attribute("fall_capacitance", fall)
        group.attribute("max_transition", max(self.slews))
        self.signal_supplies(group, pin)

        kind = self.entry["kind"]
        if kind == "level_shifter":
            group.attribute("input_signal_level", related_power(self.entry, pin))
            group.attribute("level_shifter_data_pin", "true")
        elif kind == "isolation":
            enable = self.entry["enable"]
            group.attribute("isolation_cell_enable_pin" if pin == enable else "isolation_cell_data_pin", "true")
        elif kind == "switch" and pin == self.entry["switch"]["pin"]:
            group.attribute("switch_pin", "true")
        elif kind == "retention":
            retention = self.entry["retention"]
            if pin == retention["save"]:
                group.complex("retention_pin", "save", 0)
            elif pin == retention["restore"]:
                group.complex("retention_pin", "restore", 0)

        widths = self.pulse_widths(pin)
        for level in ("high", "low"):
            if level in widths:
                group.attribute(f"min_pulse_width_{level}", widths[level])

        for constraint in constraints:
            timing = group.group("timing")
            timing.attribute("related_pin", quoted(constraint["related"]))
            timing.attribute("timing_type", constraint["timing_type"])
            for edge, rows in constraint["tables"].items():
                timing.table(f"{edge}_constraint", CONSTRAINT_TEMPLATE, rows, constraint["index_1"], constraint["index_2"])

        for supply, edges in (energy or {}).items():
            where = f"{self.where}: pin_energy_pj {pin} {supply}"
            power = group.group("internal_power")
            power.attribute("related_pg_pin", self.supply(supply, where))
            for edge in EDGES:
                if edge in edges:
                    power.table(f"{edge}_power", PIN_POWER_TEMPLATE, [vector(edges[edge], SLEWS, f"{where} {edge}")], self.slews)
            if not any(edge in edges for edge in EDGES):
                raise LibertyError(f"{where} has neither rise nor fall")

    def output_pin(self, cell, pin, arcs):
        group = cell.group("pin", pin)
        group.attribute("direction", "output")
        group.attribute("function", quoted(self.entry["function"][pin]))
        group.attribute("max_capacitance", max(self.loads))
        self.signal_supplies(group, pin)
        if not arcs:
            raise LibertyError(f"{self.where} has no arc to output {pin}")

        for arc in arcs:
            timing = group.group("timing")
            timing.attribute("related_pin", quoted(arc["related"]))
            timing.attribute("timing_sense", arc["sense"])
            timing.attribute("timing_type", arc["timing_type"])
            if arc["when"]:
                timing.attribute("when", quoted(arc["when"]))
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in arc["tables"]:
                    timing.table(name, DELAY_TEMPLATE, arc["tables"][name], self.slews, self.loads)

        for arc in arcs:
            for supply, edges in arc["energy"].items():
                power = group.group("internal_power")
                power.attribute("related_pin", quoted(arc["related"]))
                power.attribute("related_pg_pin", supply)
                if arc["when"]:
                    power.attribute("when", quoted(arc["when"]))
                for edge, rows in edges.items():
                    power.table(f"{edge}_power", POWER_TEMPLATE, rows, self.slews, self.loads)


# Library

def library_text(corner_name, char_folder, lef_folder, names=None):
    """The Liberty library of one corner as text."""
    cells_toml = catalogue()
    names = list(names or cells_toml)
    data = load_corner(char_folder, corner_name, names)
    corner = data[names[0]]["corner"]
    volts = voltage_map(corner)
    name = library_name(corner)

    library = Group("library", name)
    library.attribute("delay_model", "table_lookup")
    library.complex("capacitive_load_unit", 1, "pf")
    library.attribute("current_unit", quoted("1uA"))
    library.attribute("leakage_power_unit", quoted("1pW"))
    library.attribute("pulling_resistance_unit", quoted("1kohm"))
    library.attribute("time_unit", quoted("1ns"))
    library.attribute("voltage_unit", quoted("1V"))
    for key, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                       ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
        for edge in EDGES:
            library.attribute(f"{key}_{edge}", value)
    library.attribute("slew_derate_from_library", 1)
    library.attribute("nom_process", 1)
    library.attribute("nom_temperature", float(corner["temp"]))
    library.attribute("nom_voltage", float(corner["vdd"]))
    for supply, value in volts.items():
        library.complex("voltage_map", supply, number(value))
    conditions = library.group("operating_conditions", name)
    conditions.attribute("process", 1)
    conditions.attribute("temperature", float(corner["temp"]))
    conditions.attribute("voltage", float(corner["vdd"]))
    library.attribute("default_operating_conditions", name)

    # Templates
    first = CellBuilder(names[0], cells_toml[names[0]], data[names[0]], volts, lef_folder)
    delay = library.group("lu_table_template", DELAY_TEMPLATE)
    delay.attribute("variable_1", "input_net_transition")
    delay.attribute("variable_2", "total_output_net_capacitance")
    delay.complex("index_1", numbers(first.slews))
    delay.complex("index_2", numbers(first.loads))
    power = library.group("power_lut_template", POWER_TEMPLATE)
    power.attribute("variable_1", "input_transition_time")
    power.attribute("variable_2", "total_output_net_capacitance")
    power.complex("index_1", numbers(first.slews))
    power.complex("index_2", numbers(first.loads))
    pin_power = library.group("power_lut_template", PIN_POWER_TEMPLATE)
    pin_power.attribute("variable_1", "input_transition_time")
    pin_power.complex("index_1", numbers(first.slews))
    constraint = library.group("lu_table_template", CONSTRAINT_TEMPLATE)
    constraint.attribute("variable_1", "related_pin_transition")
    constraint.attribute("variable_2", "constrained_pin_transition")
    builders = [CellBuilder(cell, cells_toml[cell], data[cell], volts, lef_folder) for cell in names]
    checks = [check for builder in builders for pin in builder.constraints().values() for check in pin]
    if checks:
        related, constrained = checks[0]["index_1"], checks[0]["index_2"]
    else:
        related = constrained = [first.slews[0], first.slews[SLEWS // 2], first.slews[-1]]
    constraint.complex("index_1", numbers(related))
    constraint.complex("index_2", numbers(constrained))

    for builder in builders:
        builder.build(library)

    header = f"/* Generated by lumora.liberty from the characterisation of corner {corner_name}, cells/cells.toml and the LEF; do not edit. */"
    return name, "\n".join([header] + library.lines()) + "\n"


def write_library(corner_name, char_folder, lef_folder, out_folder, names=None):
    """Write out_folder/NAME.lib for one corner; every check runs before the file is touched."""
    name, text = library_text(corner_name, char_folder, lef_folder, names)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"{name}.lib"
    path.write_text(text)
    return path


# Reader

def read(path):
    """The library group of a Liberty file, parsed by liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"there is no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as problem:
        raise LibertyError(f"can't parse {path}: {problem}") from problem
    if library.group_name != "library":
        raise LibertyError(f"{path} starts with a {library.group_name} group, not a library")
    return library


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def only(groups, what):
    if len(groups) != 1:
        raise LibertyError(f"{what}: expected exactly one, found {len(groups)}")
    return groups[0]


def cell_group(library, cell):
    return only(library.get_groups("cell", cell), f"cell {cell}")


def pin_group(library, cell, pin):
    return only(cell_group(library, cell).get_groups("pin", pin), f"pin {pin} of {cell}")


def timing_group(library, cell, pin, related, timing_type=None):
    found = [group for group in pin_group(library, cell, pin).get_groups("timing")
             if plain(group.get("related_pin")) == related
             and (timing_type is None or plain(group.get("timing_type")) == timing_type)]
    kind = f" of type {timing_type}" if timing_type else ""
    return only(found, f"timing group{kind} from {related} on {cell}/{pin}")


def array(group, key, where):
    """Rows of numbers of a complex attribute such as values or index_1."""
    found = group.get_attributes(key)
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} {key} attributes, not one")
    rows = []
    for text in found[0]:
        try:
            rows.append([float(item) for item in str(plain(text)).split(",")])
        except ValueError as problem:
            raise LibertyError(f"{where}: {key} holds '{plain(text)}', which is not a list of numbers") from problem
    return rows


def table(library, cell, pin, related, name, timing_type=None):
    """A timing table of cell/pin from related (cell_rise, rise_constraint, ...) with its index."""
    where = f"{cell}/{pin} {name} from {related}"
    timing = timing_group(library, cell, pin, related, timing_type)
    group = only(timing.get_groups(name), where)
    index_1 = array(group, "index_1", where)[0]
    index_2 = array(group, "index_2", where)[0]
    values = array(group, "values", where)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values are not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, values)


def entry(library, cell, pin, related, name, row, column, timing_type=None):
    """One number of a timing table: row by index_1, column by index_2."""
    values = table(library, cell, pin, related, name, timing_type).values
    if not (0 <= row < len(values) and 0 <= column < len(values[0])):
        raise LibertyError(f"{cell}/{pin} {name} from {related} has no entry [{row}][{column}]")
    return values[row][column]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.liberty",
                                     description="Build one Liberty library per corner from the characterisation JSON.")
    parser.add_argument("corners", nargs="+", help="corner names, as the folders under --char")
    parser.add_argument("--char", default=str(ROOT / "build" / "char"), help="characterisation folder (CORNER/CELL.json)")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"), help="LEF folder, for the cell areas")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"), help="Liberty folder to write")
    options = parser.parse_args(arguments)

    try:
        for corner in options.corners:
            print(write_library(corner, options.char, options.lef, options.out))
    except LibertyError as problem:
        print(f"lumora.liberty: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
