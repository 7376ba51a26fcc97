import xml.etree.ElementTree as ElementTree

import pytest

from lumora import layers
from lumora.layers import LayerError, kit_lyp, read_lyp


def copy_without(tmp_path, name):
    tree = ElementTree.parse(kit_lyp())
    root = tree.getroot()
    for parent in root.iter():
        for entry in list(parent.findall("properties")):
            if entry.findtext("name") == name:
                parent.remove(entry)
    path = tmp_path / "sg13g2.lyp"
    tree.write(path)
    return path


def test_kit_layers_by_name():
    found = read_lyp(kit_lyp())
    assert found["NWell.drawing"] == (31, 0)
    assert found["Metal1.pin"] == (8, 2)
    assert set(found) == set(layers.NAMES)


def test_copy_lacking_nwell_fails(tmp_path):
    path = copy_without(tmp_path, "NWell.drawing")
    with pytest.raises(LayerError, match="NWell.drawing"):
        read_lyp(path)


def test_copy_lacking_an_unused_layer_passes(tmp_path):
    path = copy_without(tmp_path, "Metal5.drawing")
    assert read_lyp(path)["NWell.drawing"] == (31, 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayerError):
        read_lyp(tmp_path / "none.lyp")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>NWell.drawing</name>")
    with pytest.raises(LayerError):
        read_lyp(path)


def test_unreadable_source_fails(tmp_path):
    path = tmp_path / "bad.lyp"
    path.write_text("<layer-properties><properties><name>NWell.drawing</name>"
                    "<source>thirty-one</source></properties></layer-properties>")
    with pytest.raises(LayerError, match="unreadable source"):
        read_lyp(path, names=("NWell.drawing",))


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerError, match="PDK_ROOT"):
        kit_lyp()
