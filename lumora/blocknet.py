"""Checks of the wake-up block's synthesised netlist, read from Yosys's JSON."""

import argparse
import fnmatch
import json
import sys
import tomllib
from pathlib import Path

TOP = "wakeup"
DOMAINS = ("aon_l", "aon_h", "sw")
AON_L_TYPES = 8
SYNCHRONISER_FLOPS = 2


class NetlistError(Exception):
    pass


def read_netlist(path):
    """The modules of a Yosys write_json netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"there is no netlist {path}")
    try:
        netlist = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no modules, so it is not a Yosys write_json netlist")
    return modules


def read_dont_use(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the don't-use list {path}: {error}") from error
    patterns = [line.strip() for line in lines if line.strip() and not line.strip().startswith("#")]
    if not patterns:
        raise NetlistError(f"{path}: the don't-use list is empty")
    return patterns


def read_library(path):
    try:
        library = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"cannot read the library's cells from {path}: {error}") from error
    if not library:
        raise NetlistError(f"{path}: no cells")
    return library


def module(modules, name):
    found = modules.get(name)
    if not isinstance(found, dict) or not isinstance(found.get("cells"), dict):
        raise NetlistError(f"the netlist has no module {name}")
    return found


def flag(entry, key):
    """Whether an attribute of a module, which Yosys writes as a bit string, is set."""
    return str(entry.get("attributes", {}).get(key, "0")).strip("0") != ""


def blackbox(entry):
    return flag(entry, "blackbox")


def kit_cells(modules, library_cells):
    """Cell types that read_liberty gave as black boxes, other than ours."""
    return sorted(name for name, entry in modules.items()
                  if isinstance(entry, dict) and blackbox(entry) and name not in library_cells)


def leaf_types(modules, name, seen=()):
    """Every cell type under a module, through its submodules."""
    if name in seen:
        raise NetlistError(f"module {name} instantiates itself")
    types = set()
    for instance in module(modules, name)["cells"].values():
        kind = instance.get("type")
        entry = modules.get(kind)
        if isinstance(entry, dict) and not blackbox(entry) and isinstance(entry.get("cells"), dict):
            types |= leaf_types(modules, kind, seen + (name,))
        else:
            types.add(kind)
    return types


# Domains

def check_domains(modules):
    """The top holds one instance of each domain's module, named after it, and nothing else."""
    cells = module(modules, TOP)["cells"]
    found = {name: instance.get("type") for name, instance in cells.items()}
    wanted = {domain: domain for domain in DOMAINS}
    if found != wanted:
        raise NetlistError(f"{TOP} must hold exactly the instances {wanted}, it holds {found}")
    return sorted(found)


# AON_L cell types

def allowed_types(kit, patterns):
    return sorted(name for name in kit if not any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns))


def check_aon_l(modules, library_cells, patterns):
    kit = kit_cells(modules, library_cells)
    if not kit:
        raise NetlistError("the netlist carries no kit cells from read_liberty")
    allowed = allowed_types(kit, patterns)
    if len(allowed) > AON_L_TYPES:
        raise NetlistError(f"the don't-use list leaves {len(allowed)} kit cell types for AON_L, at most "
                           f"{AON_L_TYPES}: {', '.join(allowed)}")
    used = leaf_types(modules, "aon_l")
    outside = sorted(used - set(allowed))
    if outside:
        raise NetlistError(f"aon_l uses cell types outside its allowed set: {', '.join(outside)}")
    return sorted(used), allowed


# Library cells in use

def check_library_cells(modules, library_cells):
    used = leaf_types(modules, TOP)
    missing = [cell for cell in library_cells if cell not in used]
    if missing:
        raise NetlistError(f"the block uses no {', '.join(missing)}")
    return library_cells


# Clock-enable synchroniser

def pins(instance, direction):
    directions = instance.get("port_directions")
    if not isinstance(directions, dict):
        raise NetlistError(f"cell of type {instance.get('type')} has no port directions")
    return [pin for pin, way in directions.items() if way == direction]


def net_of(instance, pin):
    bits = instance.get("connections", {}).get(pin)
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"pin {pin} of a {instance.get('type')} is not one bit: {bits}")
    return bits[0]


def flop(instance):
    directions = instance.get("port_directions", {})
    return directions.get("CLK") == "input" and directions.get("D") == "input"


def drivers(modules, entry):
    """Net to (instance name, instance) of the leaf cell that drives it. A net that a submodule drives has none,
    so a path through a submodule reaches no source."""
    driven = {}
    for name, instance in entry["cells"].items():
        inner = modules.get(instance.get("type"))
        if isinstance(inner, dict) and not blackbox(inner):
            continue
        for pin in pins(instance, "output"):
            driven[net_of(instance, pin)] = (name, instance)
    return driven


def check_synchroniser(modules, shifter_types, gate_types=("sg13g2_lgcp_1", "sg13g2_slgcp_1")):
    """Every path from a shifter's output or a module input to a clock gate's enable passes at least two flops
    clocked by the clock that the gate gates, and the enable comes from a shifter. Paths are followed through
    data pins only, so a flop's asynchronous reset starts no path."""
    gates = 0
    least = None
    for name, entry in modules.items():
        if not isinstance(entry, dict) or blackbox(entry) or not isinstance(entry.get("cells"), dict):
            continue
        found = [(gate_name, gate) for gate_name, gate in entry["cells"].items() if gate.get("type") in gate_types]
        if not found:
            continue
        inputs = {bit for port in entry.get("ports", {}).values() if port.get("direction") == "input"
                  for bit in port.get("bits", [])}
        driven = drivers(modules, entry)
        for gate_name, gate in found:
            gates += 1
            clock = net_of(gate, "CLK")
            flops, from_shifter = least_flops(net_of(gate, "GATE"), clock, driven, inputs, shifter_types)
            where = f"{name}/{gate_name}"
            if flops is None:
                raise NetlistError(f"{where}: the enable comes from no shifter or input")
            if not from_shifter:
                raise NetlistError(f"{where}: the enable comes from no shifter")
            if flops < SYNCHRONISER_FLOPS:
                raise NetlistError(f"{where}: the enable passes {flops} flops on the gated clock, "
                                   f"a synchroniser needs {SYNCHRONISER_FLOPS}")
            least = flops if least is None else min(least, flops)
    if not gates:
        raise NetlistError("the netlist has no clock gate")
    return gates, least


def least_flops(start, clock, driven, inputs, shifter_types):
    """Fewest flops on `clock` between a source (shifter output or module input) and `start`, going back."""
    best = {start: 0}
    frontier = [start]
    least = None
    from_shifter = False
    while frontier:
        frontier.sort(key=best.get)
        net = frontier.pop(0)
        count = best[net]
        source = net in inputs
        driver = driven.get(net)
        if driver is not None and driver[1].get("type") in shifter_types:
            source = True
            from_shifter = True
        if source:
            least = count if least is None else min(least, count)
            continue
        if driver is None:
            continue
        instance = driver[1]
        if flop(instance):
            step = 1 if net_of(instance, "CLK") == clock else 0
            previous = [(net_of(instance, "D"), count + step)]
        else:
            previous = [(net_of(instance, pin), count) for pin in pins(instance, "input")]
        for bit, reached in previous:
            if isinstance(bit, str):
                continue
            if bit not in best or reached < best[bit]:
                best[bit] = reached
                frontier.append(bit)
    return least, from_shifter


def check(netlist_path, dont_use_path, cells_path):
    modules = read_netlist(netlist_path)
    patterns = read_dont_use(dont_use_path)
    library = read_library(cells_path)
    library_cells = list(library)
    shifters = [cell for cell, entry in library.items() if entry.get("kind") == "level_shifter"]
    if not shifters:
        raise NetlistError(f"{cells_path} names no level shifter")

    report = {"domains": check_domains(modules)}
    report["aon_l_types"], report["aon_l_allowed"] = check_aon_l(modules, library_cells, patterns)
    report["library_cells"] = check_library_cells(modules, library_cells)
    report["clock_gates"], report["synchroniser_flops"] = check_synchroniser(modules, shifters)
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.blocknet", description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the block")
    parser.add_argument("--dont-use", default="block/aon_l.dont_use", help="AON_L's don't-use list")
    parser.add_argument("--cells", default="cells/cells.toml", help="the library's cells")
    options = parser.parse_args(arguments)
    try:
        report = check(options.netlist, options.dont_use, options.cells)
    except NetlistError as error:
        print(f"blocknet: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"domains: {', '.join(report['domains'])}")
    print(f"aon_l kit cell types: {len(report['aon_l_types'])} of at most {AON_L_TYPES}: "
          f"{', '.join(report['aon_l_types'])}")
    print(f"library cells used: {', '.join(report['library_cells'])}")
    print(f"clock gates: {report['clock_gates']}, least flops from a shifter to a gate's enable: "
          f"{report['synchroniser_flops']}")
    print("blocknet: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
