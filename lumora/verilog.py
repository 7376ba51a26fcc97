"""Verilog models of the cells, with specify delays read from the Liberty file."""

import argparse
import sys
from pathlib import Path

from lumora import liberty
from lumora.library import CELLS, ROOT, catalogue
from lumora.liberty import LibertyError, number, plain

# Specify entries are taken at the second input slew and the second load of each table.
ROW = 1
COLUMN = 1
INDENT = "    "
EXPRESSION_CHARACTERS = set("!&|^()*+ _")
CHECKS = {
    "setup_rising": "$setup({data}, posedge {reference}, {limit});",
    "hold_rising": "$hold(posedge {reference}, {data}, {limit});",
    "recovery_rising": "$recovery({data}, posedge {reference}, {limit});",
    "removal_rising": "$removal({data}, posedge {reference}, {limit});",
}


class VerilogError(Exception):
    pass


# Sources

def cdl_ports(name):
    """Port names of the cell's .SUBCKT line, in order."""
    path = CELLS / f"{name}.cdl"
    if not path.is_file():
        raise VerilogError(f"there is no schematic {path}")
    lines = path.read_text().splitlines()
    for position, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".SUBCKT", name]:
            ports = fields[2:]
            for following in lines[position + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return ports
    raise VerilogError(f"{path} has no .SUBCKT {name} line")


def expression(text):
    """A Liberty or cells.toml logic expression in Verilog."""
    text = plain(text)
    if any(not (character.isalnum() or character in EXPRESSION_CHARACTERS) for character in text):
        raise VerilogError(f"can't write the expression '{text}' in Verilog")
    return text.replace("*", "&").replace("+", "|")


def clear_pin(entry):
    """(pin, asserted level) of the flop's asynchronous clear."""
    clear = entry["flop"]["clear"].strip()
    if clear.startswith("!") and clear[1:].isidentifier():
        return clear[1:], "1'b0"
    if clear.isidentifier():
        return clear, "1'b1"
    raise VerilogError(f"the flop's clear '{clear}' is not a single pin")


# Timing from the Liberty

def arc_lines(library, name, entry, pin):
    """Specify paths to one output, each after a comment naming its table entry."""
    lines = []
    for timing in liberty.pin_group(library, name, pin).get_groups("timing"):
        related = plain(timing.get("related_pin"))
        kind = plain(timing.get("timing_type", "combinational"))
        present = {group.group_name for group in timing.groups}
        tables = {edge: liberty.table(library, name, pin, related, f"cell_{edge}", kind)
                  for edge in ("rise", "fall") if f"cell_{edge}" in present}
        if not tables:
            raise VerilogError(f"{name}/{pin} from {related} has neither cell_rise nor cell_fall")
        first = next(iter(tables.values()))
        names = " and ".join(f"cell_{edge}" for edge in tables)
        lines.append(f"// {pin} from {related}: {names} at {number(first.index_1[ROW])} ns slew and "
                     f"{number(first.index_2[COLUMN])} pF load (index_1[{ROW}], index_2[{COLUMN}])")

        if kind == "combinational":
            path = f"({related} => {pin})"
            if "when" in timing:
                path = f"if ({expression(timing['when'])}) {path}"
        elif kind == "rising_edge":
            polarity = "-" if entry["function"][pin] == "IQN" else "+"
            path = f"(posedge {related} => ({pin} {polarity}: {entry['flop']['next_state']}))"
        elif kind in ("clear", "preset"):
            clear, asserted = clear_pin(entry)
            edge = "negedge" if asserted == "1'b0" else "posedge"
            path = f"({edge} {clear} => ({pin} : {'1' if kind == 'preset' else '0'}))"
        else:
            raise VerilogError(f"{name}/{pin} from {related}: timing_type {kind} has no specify form here")

        values = [number(table.values[ROW][COLUMN]) for table in tables.values()]
        lines.append(f"{path} = ({', '.join(values)});" if len(values) == 2 else f"{path} = {values[0]};")
    return lines


def check_lines(library, name, pin):
    """Timing checks with the constrained pin, at the constraint tables' [1][1] entry, and its pulse widths."""
    lines = []
    group = liberty.pin_group(library, name, pin)
    for timing in group.get_groups("timing"):
        related = plain(timing.get("related_pin"))
        kind = plain(timing.get("timing_type"))
        if kind not in CHECKS:
            raise VerilogError(f"{name}/{pin} from {related}: timing_type {kind} has no timing check here")
        present = [edge for edge in ("rise", "fall") if f"{edge}_constraint" in {child.group_name for child in timing.groups}]
        first = liberty.table(library, name, pin, related, f"{present[0]}_constraint", kind)
        names = " and ".join(f"{edge}_constraint" for edge in present)
        lines.append(f"// {pin} {kind} to {related}: {names} at {number(first.index_1[ROW])} ns related and "
                     f"{number(first.index_2[COLUMN])} ns constrained slew (index_1[{ROW}], index_2[{COLUMN}])")
        for edge in present:
            limit = liberty.entry(library, name, pin, related, f"{edge}_constraint", ROW, COLUMN, kind)
            data = f"{'posedge' if edge == 'rise' else 'negedge'} {pin}"
            lines.append(CHECKS[kind].format(data=data, reference=related, limit=number(limit)))

    widths = [(level, group.get(f"min_pulse_width_{level}")) for level in ("high", "low")]
    widths = [(level, value) for level, value in widths if value is not None]
    if widths:
        lines.append(f"// {pin} pulse widths: {' and '.join(f'min_pulse_width_{level}' for level, _ in widths)}")
        for level, value in widths:
            lines.append(f"$width({'posedge' if level == 'high' else 'negedge'} {pin}, {number(float(value))});")
    return lines


# Behaviour

def supply_guard(entry, pin):
    power = liberty.related_power(entry, pin)
    return f"{power} !== 1'b1 || {liberty.GROUND} !== 1'b0"


def combinational_lines(name, entry):
    kind = entry["kind"]
    lines = []
    for pin, function in entry["function"].items():
        logic = f"({expression(function)})"
        aware = logic
        if kind == "level_shifter":
            for source in entry["pins"]:
                power = liberty.related_power(entry, source)
                if source in liberty.signal_pins(entry, "INPUT") and power != liberty.related_power(entry, pin):
                    aware = f"({power} === 1'b0) ? 1'b0 : ({power} !== 1'b1) ? 1'bx : {aware}"
        elif kind == "isolation":
            aware = f"({entry['enable']} === 1'b0) ? 1'b0 : {aware}"
        lines += [
            "`ifdef USE_POWER_PINS",
            f"assign {pin} = ({supply_guard(entry, pin)}) ? 1'bx : {aware};",
            "`else",
            f"assign {pin} = {logic};",
            "`endif",
        ]
    if kind == "level_shifter":
        lines.insert(0, "// The output is low while the input supply is at 0 V, the defined power-up state")
    elif kind == "isolation":
        lines.insert(0, "// The clamp holds whatever the data input does, x and z included")
    return lines


def switch_lines(name, entry):
    switch = entry["switch"]
    on = expression(switch["function"])
    return [
        f"// {switch['output']} = {switch['input']} while {switch['function']}, z otherwise",
        "`ifdef USE_POWER_PINS",
        f"assign {switch['output']} = (({on}) === 1'b1) ? {switch['input']} : (({on}) === 1'b0) ? 1'bz : 1'bx;",
        "`endif",
    ]


def retention_lines(name, entry):
    flop = entry["flop"]
    clock = flop["clocked_on"]
    data = flop["next_state"]
    clear, asserted = clear_pin(entry)
    released = "1'b1" if asserted == "1'b0" else "1'b0"
    save = entry["retention"]["save"]
    restore = entry["retention"]["restore"]
    backup = [supply for supply in liberty.supply_pins(entry) if supply not in (liberty.MAIN_POWER, liberty.GROUND)]
    if len(backup) != 1:
        raise VerilogError(f"{name} needs exactly one backup supply beside VDD, it has {backup}")
    outputs = {state: pin for pin, state in entry["function"].items()}
    if sorted(outputs) != ["IQ", "IQN"]:
        raise VerilogError(f"{name}: the outputs' functions must be IQ and IQN, they are {sorted(outputs)}")

    return [
        "reg state;",
        "reg balloon;",
        "reg clock_before;",
        "",
        "`ifdef USE_POWER_PINS",
        f"wire powered = VDD === 1'b1 && {liberty.GROUND} === 1'b0;",
        f"wire backed = {backup[0]} === 1'b1 && {liberty.GROUND} === 1'b0;",
        "`else",
        "wire powered = 1'b1;",
        "wire backed = 1'b1;",
        "`endif",
        "",
        f"// Reset and restore fight in the circuit, so both asserted give x. So does a restore",
        f"// with {clock} high, because the slave then also follows the master.",
        f"always @({clock} or {clear} or {restore} or balloon or powered) begin",
        "    if (!powered)",
        "        state <= 1'bx;",
        f"    else if ({clear} === {asserted} && {restore} === 1'b0)",
        "        state <= 1'b0;",
        f"    else if ({clear} === {released} && {restore} === 1'b1)",
        f"        state <= ({clock} === 1'b0) ? balloon : 1'bx;",
        f"    else if ({clear} === {released} && {restore} === 1'b0) begin",
        f"        if (clock_before === 1'b0 && {clock} === 1'b1)",
        f"            state <= {data};",
        f"        else if (clock_before !== {clock} && clock_before !== 1'b1 && {clock} !== 1'b0 && state !== {data})",
        "            state <= 1'bx;",
        "    end",
        "    else",
        "        state <= 1'bx;",
        f"    clock_before = {clock};",
        "end",
        "",
        "// Balloon",
        f"always @({save} or state or backed) begin",
        "    if (!backed)",
        "        balloon <= 1'bx;",
        f"    else if ({save} === 1'b1)",
        "        balloon <= state;",
        f"    else if ({save} !== 1'b0 && balloon !== state)",
        "        balloon <= 1'bx;",
        "end",
        "",
        f"assign {outputs['IQ']} = state;",
        f"assign {outputs['IQN']} = ~state;",
    ]


BEHAVIOUR = {
    "level_shifter": combinational_lines,
    "isolation": combinational_lines,
    "switch": switch_lines,
    "retention": retention_lines,
}


# Model

def model_text(library, name, entry, source):
    """The Verilog model of one cell as text."""
    ports = cdl_ports(name)
    if sorted(ports) != sorted(entry["pins"]):
        raise VerilogError(f"cells/{name}.cdl has ports {ports}, cells.toml has {list(entry['pins'])}")
    supplies = [port for port in ports if port in liberty.supply_pins(entry)]
    signals = [port for port in ports if port not in supplies]
    inputs = liberty.signal_pins(entry, "INPUT")
    outputs = liberty.signal_pins(entry, "OUTPUT")
    if entry["kind"] not in BEHAVIOUR:
        raise VerilogError(f"cells.toml gives {name} the kind {entry['kind']}, which the Verilog writer does not know")

    lines = [
        f"// Generated by lumora.verilog from {source} and cells/cells.toml; do not edit.",
        "`timescale 1ns / 1ps",
        "",
        "`celldefine",
        f"module {name} (",
    ]
    lines += [f"{INDENT}{port}," for port in signals[:-1]] + [f"{INDENT}{signals[-1]}"]
    lines += ["`ifdef USE_POWER_PINS", f"{INDENT},"]
    lines += [f"{INDENT}{port}," for port in supplies[:-1]] + [f"{INDENT}{supplies[-1]}", "`endif", ");"]
    lines += [f"{INDENT}{'input' if port in inputs else 'output'} {port};" for port in signals]
    lines += ["`ifdef USE_POWER_PINS"] + [f"{INDENT}inout {port};" for port in supplies] + ["`endif", ""]

    body = BEHAVIOUR[entry["kind"]](name, entry)
    lines += [f"{INDENT}{line}" if line and not line.startswith("`") else line for line in body]

    timing = []
    for pin in outputs:
        timing += arc_lines(library, name, entry, pin)
    for pin in inputs:
        timing += check_lines(library, name, pin)
    if timing:
        # Verilator ignores specify blocks and warns that it does, so the warning is switched off around them.
        lines += ["", f"{INDENT}/* verilator lint_off SPECIFYIGN */", f"{INDENT}specify"]
        lines += [f"{INDENT * 2}{line}" for line in timing]
        lines += [f"{INDENT}endspecify", f"{INDENT}/* verilator lint_on SPECIFYIGN */"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_models(liberty_path, out_folder, names=None):
    """Write out_folder/CELL.v for every cell; every model is built before a file is touched."""
    library = liberty.read(liberty_path)
    cells = catalogue()
    names = list(names or cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise VerilogError(f"no such cell in cells.toml: {', '.join(unknown)}")
    source = Path(liberty_path).name
    texts = {name: model_text(library, name, cells[name], source) for name in names}

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out_folder / f"{name}.v"
        path.write_text(text)
        paths.append(path)
    return paths


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.verilog",
                                     description="Write the cells' Verilog models, with specify delays from a Liberty file.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--lib", required=True, help="Liberty file to take the delays from")
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"), help="folder for CELL.v")
    options = parser.parse_args(arguments)

    try:
        for path in write_models(options.lib, options.out, options.cells):
            print(path)
    except (LibertyError, VerilogError) as problem:
        print(f"lumora.verilog: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
