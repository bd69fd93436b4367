"""LEF writer tests."""

import tomllib

import klayout.db as db
import pytest

from conftest import CASES
from kodyn import lef, template
from kodyn.layers import LAYERS

CASE_FILES = sorted((CASES / "lef").glob("*.toml"))


def to_dbu(value):
    return round(value / 0.001)


def draw(case, folder):
    """Write a case's GDS and CDL into folder and return their paths."""
    layout = db.Layout()
    layout.dbu = 0.001
    gds = folder / f"{case['cell']}.gds"
    cdl = folder / f"{case['cell']}.cdl"
    cdl.write_text(case["cdl"])
    if not case.get("empty"):
        cell = layout.create_cell(case["cell"])
        width = case["width"]
        height = case.get("height", template.HEIGHT)

        def box(layer, left, bottom, right, top):
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top)))

        def label(layer, text, x, y):
            index = layout.layer(*LAYERS[layer + "text"])
            cell.shapes(index).insert(db.Text(text, to_dbu(x), to_dbu(y)))

        box("prBoundary", 0, 0, width, height)
        if case.get("rails", True):
            for net in ["VSS", "VDD"]:
                rail = template.rail(width, net)
                box("Metal1", rail.left, rail.bottom, rail.right, rail.top)
                label("Metal1", net, width / 2, (rail.bottom + rail.top) / 2)
        for shape in case.get("shape", []):
            box(shape["layer"], *shape["box"])
        for text in case.get("label", []):
            label(text["layer"], text["text"], *text["at"])
        if "extra_top" in case:
            layout.create_cell(case["extra_top"])
    layout.write(str(gds))
    return gds, cdl


@pytest.mark.parametrize("path", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    gds, cdl = draw(case, tmp_path)
    print(f"lef case {path.stem}: expect {case.get('expect', 'a LEF')}")
    if "expect" in case:
        with pytest.raises(lef.LefError, match=case["expect"].replace("*", r"\*")):
            lef.write_macro(case["cell"], gds, cdl)
    else:
        lef.write_macro(case["cell"], gds, cdl)


def test_inverter_macro(tmp_path):
    case = tomllib.loads((CASES / "lef" / "inverter.toml").read_text())
    gds, cdl = draw(case, tmp_path)
    text = lef.write_macro(case["cell"], gds, cdl)
    assert "SIZE 1.92 BY 5.04 ;" in text
    assert f"SITE {template.SITE_NAME} ;" in text
    assert text.index("PIN A") < text.index("PIN Y") < text.index("PIN VDD") < text.index("PIN VSS")
    pin_a = text[text.index("PIN A"):text.index("END A")]
    assert "DIRECTION INPUT ;" in pin_a and "RECT 0.095 1.995 0.385 2.205 ;" in pin_a
    pin_vdd = text[text.index("PIN VDD"):text.index("END VDD")]
    assert "USE POWER ;" in pin_vdd and "SHAPE ABUTMENT ;" in pin_vdd
    obstruction = text[text.index("  OBS"):]
    assert "RECT 0.5 3 0.8 3.3 ;" in obstruction
    assert "0.095 1.995" not in obstruction


def test_l_shape_rectangles():
    region = db.Region(db.Box(0, 0, 1000, 200)) + db.Region(db.Box(0, 0, 200, 1000))
    boxes = lef.rectangles(region)
    assert sum(box.area() for box in boxes) == region.merged().area()
    assert all(box.height() > 0 and box.width() > 0 for box in boxes)


def test_missing_files(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.read_layout(tmp_path / "NONE.gds", "NONE")
    with pytest.raises(lef.LefError, match="no schematic"):
        lef.read_schematic(tmp_path / "NONE.cdl", "NONE")


def test_wrong_subcircuit(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT OTHER A\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(lef.LefError, match="no .SUBCKT CELL"):
        lef.read_schematic(path, "CELL")


def test_site():
    text = lef.site()
    assert f"SITE {template.SITE_NAME}" in text
    assert "SIZE 0.48 BY 5.04 ;" in text


def test_pininfo_of_another_subcircuit(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT CELL A\n.ENDS\n.SUBCKT OTHER A\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(lef.LefError, match="no \\*.PININFO"):
        lef.read_schematic(path, "CELL")


def test_internal_net_stays_out(tmp_path):
    case = tomllib.loads((CASES / "lef" / "internal_net.toml").read_text())
    gds, cdl = draw(case, tmp_path)
    text = lef.write_macro(case["cell"], gds, cdl)
    assert "PIN N" not in text
    obstruction = text[text.index("  OBS"):]
    assert "RECT 0.5 3 0.8 4 ;" in obstruction
    pin_vref = text[text.index("PIN VREF"):text.index("END VREF")]
    assert "LAYER Metal3 ;" in pin_vref and "RECT 0 2.37 1.92 2.67 ;" in pin_vref


def test_obstruction_under_bias_pin(tmp_path):
    case = tomllib.loads((CASES / "lef" / "obstruction_under_vref.toml").read_text())
    gds, cdl = draw(case, tmp_path)
    text = lef.write_macro(case["cell"], gds, cdl)
    obstruction = text[text.index("  OBS"):]
    print(obstruction)
    assert "LAYER Metal1 ;\n      RECT 0.6 2 0.76 3 ;" in obstruction
    assert "LAYER Metal2 ;\n      RECT 1.3 2.2 1.5 2.8 ;" in obstruction
