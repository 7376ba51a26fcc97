"""The library's cells: generators, sizes and pins, and the build of their views."""

import argparse
import importlib
import sys
import tomllib
from pathlib import Path

import gdstk

from lumora.lef import write_lef

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def catalogue():
    with open(CELLS / "cells.toml", "rb") as file:
        return tomllib.load(file)


def sizes(name):
    with open(CELLS / "sizes.toml", "rb") as file:
        table = tomllib.load(file)
    if name not in table:
        raise KeyError(f"cells/sizes.toml has no table for {name}")
    return table[name]


def pins(name):
    entry = catalogue()[name]["pins"]
    return {pin: tuple(value.rsplit(" ", 1)) for pin, value in entry.items()}


def generate(name):
    """The gdstk cell of a library cell, drawn from its sizes."""
    entry = catalogue()[name]
    module = importlib.import_module(f"lumora.cells.{entry['generator']}")
    return module.build(name, sizes(name)).cell


def write_gds(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(generate(name))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def build(names, out):
    out = Path(out)
    for name in names:
        gds = write_gds(name, out / "gds")
        write_lef(gds, name, pins(name), out / "lef" / f"{name}.lef")
        print(f"{name}: {gds} and {out / 'lef' / (name + '.lef')}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lumora.library", description="Build the cells' layouts and LEF.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    options = parser.parse_args(arguments)
    names = options.cells or list(catalogue())
    unknown = [name for name in names if name not in catalogue()]
    if unknown:
        parser.error(f"no such cell: {', '.join(unknown)}")
    build(names, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
