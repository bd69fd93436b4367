"""Build script tests."""

import re

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from kodyn import build, lef, template
from kodyn.layers import LAYERS


def test_inverter_builds(tmp_path):
    path = build.build("INV_X4", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["INV_X4"]
    assert layout.top_cell().child_cells() == 0


def test_missing_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.generator("NOCELL", tmp_path)


def test_wrong_component_name(tmp_path):
    with pytest.raises(ValueError, match="RIGHT"):
        build.build("WRONG", tmp_path, CASES / "cells")


@pytest.mark.parametrize("name", ["EDGE", "EDGE_P"])
def test_diffusion_at_side_edge(name, tmp_path):
    with pytest.raises(ValueError, match="side edge"):
        build.build(name, tmp_path, CASES / "cells")


@pytest.fixture(scope="module")
def replica(tmp_path_factory):
    path = build.build("CCDREF", tmp_path_factory.mktemp("replica"))
    print(f"build: CCDREF -> {path}")
    return path


def test_replica_builds(replica):
    layout = db.Layout()
    layout.read(str(replica))
    assert [cell.name for cell in layout.top_cells()] == ["CCDREF"]
    assert layout.top_cell().child_cells() == 0


def test_replica_labels_internal_nets(replica):
    layout = db.Layout()
    layout.read(str(replica))
    top = layout.top_cell()
    texts = top.shapes(layout.find_layer(*LAYERS["Metal1text"]))
    names = {shape.text.string for shape in texts.each() if shape.is_text()}
    print(f"CCDREF Metal1 labels: {sorted(names)}")
    assert {"R", "F", "S"} <= names


def test_replica_lef(replica):
    text = lef.write_macro("CCDREF", replica, ROOT / "cells" / "CCDREF" / "CCDREF.cdl")
    width = float(re.search(r"SIZE (\S+) BY", text).group(1))
    pins = re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)
    print(f"CCDREF LEF: {width} um wide, pins {pins}")
    assert sorted(pins) == ["VDD", "VREF", "VSS"]
    pin = text[text.index("PIN VREF"):text.index("END VREF")]
    assert "LAYER Metal3 ;" in pin
    assert lef.rect(lef.dbox(template.vref(width))) in pin
    assert "LAYER Metal3" not in text[text.index("END VREF"):]

@pytest.fixture(scope="module")
def ccdor8(tmp_path_factory):
    """Build CCDOR8 once, because gdsfactory refuses a second cell of the same name."""
    return build.build("CCDOR8", tmp_path_factory.mktemp("ccdor8"))


def test_ccdor8_builds(ccdor8):
    layout = db.Layout()
    layout.read(str(ccdor8))
    print(f"build: CCDOR8 has top cells {[cell.name for cell in layout.top_cells()]}")
    assert [cell.name for cell in layout.top_cells()] == ["CCDOR8"]
    assert layout.top_cell().child_cells() == 0


def test_ccdor8_macro(ccdor8):
    text = lef.write_macro("CCDOR8", ccdor8, ROOT / "cells" / "CCDOR8" / "CCDOR8.cdl")
    pins = re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)
    print(f"lef: CCDOR8 pins {pins}")
    assert sorted(pins) == sorted([f"A{index}" for index in range(8)] + ["CLK", "VREF", "Y", "VDD", "VSS"])
    for net in ["A", "E", "DYN", "K"]:
        assert net not in pins
    vref = text[text.index("  PIN VREF"):text.index("  END VREF")]
    assert "LAYER Metal3 ;" in vref
