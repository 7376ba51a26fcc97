"""Benches that signoff runs as commands: the corner, models and netlists from its environment, our decks on them."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lumora import spice
from lumora.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# signoff's variables that are not corner parameters
FIXED = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR", "SEED", "HBT", "RES", "CAP")


@dataclass(frozen=True)
class Setting:
    corner: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)

    @property
    def vddl(self):
        if "vddl" not in self.params:
            raise SpiceError(f"corner {self.corner} has no vddl")
        return self.params["vddl"]


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name}={text!r} is not a finite number")
    return value


def from_environment(environment=None):
    """The setting of one signoff run of a command bench."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
               if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise SpiceError("not run by signoff: no " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    for name in ("HEADER", "NETLIST"):
        if not Path(environment[f"SIGNOFF_{name}"]).is_file():
            raise SpiceError(f"SIGNOFF_{name} names a missing file {environment[f'SIGNOFF_{name}']}")
    params = {}
    for key, text in environment.items():
        if key.startswith("SIGNOFF_") and key[8:] not in FIXED and text:
            params[key[8:].lower()] = _number(key, text)
    return Setting(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                   _number("SIGNOFF_VDD", environment["SIGNOFF_VDD"]),
                   _number("SIGNOFF_TEMP", environment["SIGNOFF_TEMP"]),
                   Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                   Path(environment["SIGNOFF_DIR"]), params)


def standalone(corner_name, cells, folder, netlists=ROOT / "build" / "extracted", temp=None):
    """The same setting outside signoff: our corner table, the kit's MOS models and the netlists that
    `make extracted` writes."""
    known = spice.corners()
    if corner_name not in known:
        raise SpiceError(f"no corner {corner_name} in {spice.LIMITS}")
    corner = known[corner_name]
    if temp is not None:
        corner = spice.Corner(corner.name, corner.process, corner.vdd, float(temp), corner.params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {corner.name} temp={corner.temp:g}", *spice.model_lines(corner), f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.params.items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    text = []
    for cell in cells:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise SpiceError(f"missing extracted netlist {path}")
        text.append(path.read_text())
    netlist.write_text("\n".join(text))
    return Setting(corner.name, corner.process, corner.vdd, corner.temp, header, netlist, folder,
                   dict(corner.params))


# Control lines that every bench deck starts with: one thread, and wrdata files with a names line and one scale
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def instance(setting, name, cell, nets):
    """The instance line of a cell of the setting's netlist, its nets in the subcircuit's port order; nets must
    name every port and no other."""
    ports = spice.subcircuit_ports(setting.netlist, cell)
    if sorted(ports) != sorted(nets):
        raise SpiceError(f"{cell} in {setting.netlist} has ports {' '.join(ports)}, the bench connects "
                         f"{' '.join(sorted(nets))}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def deck(setting, title, lines):
    """A deck on the setting's header and netlist; the title is the deck's first line."""
    return "\n".join([title, f".include {setting.header}", f".include {setting.netlist}", *lines, ".end"]) + "\n"


def run(setting, name, text, outputs):
    return spice.run(spice.Run(setting.folder / name, text, outputs))


def run_all(setting, jobs, workers=None):
    """jobs: (name, deck, outputs) each; one folder and one single-threaded ngspice a job."""
    return spice.run_all([spice.Run(setting.folder / name, text, outputs) for name, text, outputs in jobs], workers)


def report(figures):
    """Figures as signoff reads them, a "name = number" line each."""
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SpiceError(f"figure {name} has no finite value ({value})")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(name, cells, measure, arguments=None):
    """A bench's command line: under signoff with no arguments, or alone with --corner."""
    parser = argparse.ArgumentParser(prog=f"python -m lumora.{Path(sys.argv[0]).stem}",
                                     description=f"The {name} bench, under signoff or alone at a corner.")
    parser.add_argument("--corner", help="run alone at this corner of the specification")
    parser.add_argument("--temp", type=float, help="temperature in C, alone only (default: the corner's)")
    parser.add_argument("--out", default=f"build/bench/{name}", help="run folders, alone only")
    options = parser.parse_args(arguments)
    try:
        if options.corner:
            setting = standalone(options.corner, cells, Path(options.out) / options.corner, temp=options.temp)
        else:
            if options.temp is not None:
                parser.error("--temp needs --corner")
            setting = from_environment()
        print(report(measure(setting)), flush=True)
    except SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
