"""Layer numbers of the kit, read by name from its KLayout layer properties."""

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Every layer the generators, the LEF writer and the tests draw or read.
NAMES = (
    "Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing", "nSD.drawing",
    "Cont.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "prBoundary.boundary",
)


class LayerError(Exception):
    pass


def kit_lyp():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerError("PDK_ROOT is not set, so the kit's sg13g2.lyp can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_lyp(path, names=NAMES):
    """{name: (layer, datatype)} for each of names; a name the file lacks is an error."""
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as problem:
        raise LayerError(f"can't read the layer properties {path}: {problem}") from problem

    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].strip().split("/")
            found[name.strip()] = (int(layer), int(datatype))
        except ValueError as problem:
            raise LayerError(f"{path}: layer {name} has an unreadable source '{source}'") from problem

    missing = [name for name in names if name not in found]
    if missing:
        raise LayerError(f"{path} has no layer {', '.join(missing)}")
    return {name: found[name] for name in names}


LAYERS = read_lyp(kit_lyp())


def layer(name):
    """(layer, datatype) of a kit layer such as 'Metal1.pin'."""
    return LAYERS[name]
