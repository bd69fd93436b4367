"""Characteriser input tests."""

import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import CASES
from kodyn.characterise import cell, corners, deck
from kodyn.characterise.cell import CellError
from kodyn.characterise.corners import Corner, CornerError
from kodyn.characterise.deck import MeasureError, Point

FOLDER = CASES / "characterise"
CELLS = FOLDER / "cells"
EXTRACTED = FOLDER / "extracted"
LEF = FOLDER / "lef"
KITS = FOLDER / "kits"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0, "wcs", "wcs")


def load(name, cells=CELLS, extracted=EXTRACTED, lef=LEF):
    return cell.load(name, cells, extracted, lef)


def settings_case(name, folder: Path):
    """Copy a case's schematic into folder with the case's settings; return the cell name and case."""
    case = tomllib.loads((FOLDER / "settings" / f"{name}.toml").read_text())
    source = CELLS / case["cell"]
    target = folder / case["cell"]
    target.mkdir()
    shutil.copy(source / f"{case['cell']}.cdl", target)
    (target / f"{case['cell']}.toml").write_text(case["settings"])
    return case["cell"], case


# Cell settings

def test_combinational_cell():
    found = load("INV")
    assert found.kind == "combinational"
    assert found.ports == ["A", "Y", "VDD", "VSS"]
    assert found.inputs == ["A"] and found.outputs == ["Y"]
    assert found.netlist == EXTRACTED / "INV.spice"
    assert found.area == pytest.approx(1.44 * 5.04)
    assert found.functions["Y"].text == "!A" and found.functions["Y"].pins == ["A"]
    assert found.slews == [0.02, 0.15, 1.0]
    assert found.loads == [0.001, 0.03, 0.3]
    assert found.window == 2.0


def test_domino_cell():
    found = load("DOM2")
    assert found.kind == "domino"
    assert found.inputs == ["A0", "A1", "CLK", "VREF"]
    assert found.driven == ["A0", "A1", "CLK"] and found.data == ["A0", "A1"]
    assert found.clock == "CLK" and found.bias == ["VREF"]
    assert found.fixture == ["xref VREF VDD VSS REF2"]
    assert found.includes == [EXTRACTED / "REF2.spice"]


def test_flop_cell():
    found = load("DFF2")
    assert found.kind == "flop" and found.clock == "CLK"
    assert found.bits == {"D0": ("Q0", "QN0"), "D1": ("Q1", "QN1")}
    assert found.constraint_slews == [0.02, 0.15, 0.6]
    assert found.functions == {}


def test_bias_cell():
    found = load("REF2")
    assert found.kind == "bias"
    assert found.inputs == [] and found.outputs == ["VREF"]


def test_physical_cell():
    found = load("WELL")
    assert found.kind == "physical"
    assert found.ports == ["VDD", "VSS"]
    assert found.inputs == [] and found.outputs == []
    assert found.functions == {}
    assert found.area == pytest.approx(0.48 * 5.04)


SETTINGS = [
    "two_values",
    "garbled",
    "unknown_key",
    "no_kind",
    "unknown_kind",
    "physical_with_signals",
    "function_missing",
    "function_extra",
    "function_stray",
    "function_output",
    "function_garbled",
    "function_number",
    "slew_one_value",
    "slew_zero",
    "slew_flat",
    "slew_falling",
    "slew_nan",
    "load_one_value",
    "load_missing",
    "load_text",
    "window_zero",
    "window_missing",
    "window_text",
    "window_nan",
    "window_bool",
    "domino_clock_missing",
    "domino_bias_clock",
    "domino_no_fixture",
    "domino_fixture_stray",
    "domino_fixture_source",
    "domino_fixture_netlist",
    "domino_fixture_garbled",
    "domino_fixture_misses_bias",
    "domino_function_bias",
    "combinational_clock",
    "bias_inputs",
    "bias_window",
    "combinational_bits",
    "combinational_constraint",
    "flop_good",
    "flop_bits_missing",
    "flop_bits_clock",
    "flop_bits_one_output",
    "flop_bits_output_twice",
    "flop_bits_input_left",
    "flop_clock_missing",
    "flop_constraint_missing",
    "flop_constraint_falling",
    "flop_functions",
    "flop_window_missing",
]


@pytest.mark.parametrize("name", SETTINGS)
def test_settings(name, tmp_path):
    found, case = settings_case(name, tmp_path)
    if "expect" in case:
        with pytest.raises(CellError, match=case["expect"]):
            load(found, cells=tmp_path)
    else:
        assert load(found, cells=tmp_path).name == found


def test_every_settings_case_runs():
    assert sorted(SETTINGS) == sorted(path.stem for path in (FOLDER / "settings").glob("*.toml"))


def test_settings_limits_pass(tmp_path):
    found, _ = settings_case("two_values", tmp_path)
    described = load(found, cells=tmp_path)
    assert described.slews == [0.001, 0.0011]
    assert described.loads == [0.0001, 0.00011]
    assert described.window == 0.001


def test_missing_settings(tmp_path):
    with pytest.raises(CellError, match="no characterisation settings"):
        load("INV", cells=tmp_path)


def test_missing_schematic(tmp_path):
    (tmp_path / "INV").mkdir()
    shutil.copy(CELLS / "INV" / "INV.toml", tmp_path / "INV")
    with pytest.raises(CellError, match="no schematic"):
        load("INV", cells=tmp_path)


def test_missing_lef(tmp_path):
    with pytest.raises(CellError, match="no LEF"):
        load("INV", lef=tmp_path)


def test_missing_supply():
    with pytest.raises(CellError, match="HALF has no supply port VSS"):
        load("HALF")


# Extracted netlists

def test_missing_netlist(tmp_path):
    with pytest.raises(CellError, match="no extracted netlist .*run signoff extract first"):
        load("INV", extracted=tmp_path)


def test_netlist_ports_differ():
    expect = r"has ports \['Y', 'A', 'VDD', 'VSS'\], the schematic \['A', 'Y', 'VDD', 'VSS'\]"
    with pytest.raises(CellError, match=expect):
        load("SWAP")


def test_netlist_ports():
    assert cell.netlist_ports(EXTRACTED / "INV.spice", "INV") == ["A", "Y", "VDD", "VSS"]


def test_netlist_upper_case():
    assert cell.netlist_ports(FOLDER / "netlists" / "upper.spice", "INV") == ["A", "Y", "VDD", "VSS"]


def test_netlist_without_subckt():
    with pytest.raises(CellError, match="has no .subckt INV$"):
        cell.netlist_ports(FOLDER / "netlists" / "no_subckt.spice", "INV")


def test_netlist_without_ends():
    with pytest.raises(CellError, match=".subckt INV has no .ends"):
        cell.netlist_ports(FOLDER / "netlists" / "no_ends.spice", "INV")


def test_netlist_continued_ports():
    ports = cell.netlist_ports(FOLDER / "netlists" / "continued.spice", "WIDE")
    assert ports == [f"A{number}" for number in range(22)] + ["Y", "VDD", "VSS"]


# Corners

def specification(name):
    return FOLDER / "specifications" / f"{name}.toml"


def test_corners_read():
    found = corners.read(specification("good"))
    assert list(found) == ["slow_1p08V_125C", "typ_1p20V_25C"]
    assert found["slow_1p08V_125C"] == SLOW
    assert found["typ_1p20V_25C"] == TYPICAL
    assert found["typ_1p20V_25C"].res == "typ" and found["typ_1p20V_25C"].cap == "typ"


def test_corners_pick_in_order():
    found = corners.pick(["typ_1p20V_25C", "slow_1p08V_125C"], specification("good"))
    assert [corner.name for corner in found] == ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_corners_pick_unknown():
    with pytest.raises(CornerError, match="has no corner typ_1p20V_99C"):
        corners.pick(["typ_1p20V_25C", "typ_1p20V_99C"], specification("good"))


def test_liberty_corners_in_specification():
    found = corners.pick(corners.LIBERTY)
    assert [(corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("tt", 1.2, 25.0), ("ss", 1.08, 125.0), ("ff", 1.32, -40.0)]


def test_missing_specification(tmp_path):
    with pytest.raises(CornerError, match="no specification"):
        corners.read(tmp_path / "kodyn.limits.toml")


@pytest.mark.parametrize("name, expect", [
    ("garbled", "garbled.toml: "),
    ("no_corner", "names no corner"),
    ("incomplete", "corner typ_1p20V_25C is incomplete"),
    ("no_name", r"corner \? is incomplete"),
    ("vdd_text", "corner typ_1p20V_25C is incomplete"),
])
def test_bad_specification(name, expect):
    with pytest.raises(CornerError, match=expect):
        corners.read(specification(name))


def test_duplicate_corner():
    with pytest.raises(CornerError, match="names corner typ_1p20V_25C twice"):
        corners.read(specification("duplicate"))


# Kit and model cards

def test_kit_root_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KITS / "typical"))
    assert corners.kit_root() == KITS / "typical" / "ihp-sg13g2"


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        corners.kit_root()


def test_kit_root_without_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(CornerError, match="no kit ihp-sg13g2 under"):
        corners.kit_root(str(tmp_path))


def test_installed_model_cards():
    root = corners.kit_root()
    models = root / "libs.tech" / "ngspice" / "models"
    assert corners.model_cards(SLOW) == [
        f".lib {models / 'cornerMOSlv.lib'} mos_ss",
        f".lib {models / 'cornerRES.lib'} res_wcs",
        f".lib {models / 'cornerCAP.lib'} cap_wcs",
    ]


def test_stub_model_cards():
    models = KITS / "typical" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert corners.model_cards(TYPICAL, str(KITS / "typical")) == [
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
    ]


@pytest.mark.parametrize("corner, expect", [
    (SLOW, "cornerMOSlv.lib has no section mos_ss"),
    (Corner("typ_1p20V_25C", "tt", 1.2, 25.0, "wcs"), "cornerRES.lib has no section res_wcs"),
    (Corner("typ_1p20V_25C", "tt", 1.2, 25.0, "typ", "bcs"), "cornerCAP.lib has no section cap_bcs"),
], ids=["mos", "res", "cap"])
def test_model_section_missing(corner, expect):
    with pytest.raises(CornerError, match=expect):
        corners.model_cards(corner, str(KITS / "typical"))


def test_model_library_missing():
    with pytest.raises(CornerError, match="no model library .*cornerCAP.lib"):
        corners.model_cards(TYPICAL, str(KITS / "no_cap"))


def test_model_section_prefix():
    with pytest.raises(CornerError, match="has no section mos_tt"):
        corners.model_cards(TYPICAL, str(KITS / "mismatch_only"))


def test_installed_spiceinit():
    lines = corners.spiceinit().splitlines()
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in lines)


def test_spiceinit_without_models():
    with pytest.raises(CornerError, match="no compiled models"):
        corners.spiceinit(str(KITS / "typical"))


# Deck figures

POINTS = [Point("Y.A.0.0.0", {}, figures=["delay1", "slew1"]), Point("leak.0", {}, figures=["i(v_vdd)"])]


def test_read_figures():
    text = "\n".join([
        "Circuit: * INV characterisation at typ_1p20V_25C",
        "kodyn: Y.A.0.0.0 delay1 = 1.43326E-11",
        "kodyn: Y.A.0.0.0 slew1 = 6.64545E-12",
        "kodyn: Y.A.0.0.0 done",
        "kodyn: leak.0 i(v_vdd) = -1.42227E-10",
        "kodyn: leak.0 done",
    ])
    assert deck.read_figures(text, POINTS) == {
        "Y.A.0.0.0": {"delay1": 1.43326e-11, "slew1": 6.64545e-12},
        "leak.0": {"i(v_vdd)": -1.42227e-10},
    }


FIGURES = "kodyn: Y.A.0.0.0 delay1 = 1.43326E-11\nkodyn: leak.0 i(v_vdd) = -1.42227E-10\n"


def test_failed_measure():
    with pytest.raises(MeasureError, match="Y.A.0.0.0: slew1 has no value \\(measure failed\\)"):
        deck.read_figures(FIGURES + "kodyn: Y.A.0.0.0 slew1 = \n", POINTS)


def test_figure_no_number():
    with pytest.raises(MeasureError, match="Y.A.0.0.0: slew1 has no value \\(fast\\)"):
        deck.read_figures(FIGURES + "kodyn: Y.A.0.0.0 slew1 = fast\n", POINTS)


def test_unreadable_line():
    with pytest.raises(MeasureError, match="unreadable line 'kodyn: Y.A.0.0.0 slew1'"):
        deck.read_figures(FIGURES + "kodyn: Y.A.0.0.0 slew1\n", POINTS)


def test_figure_never_appears():
    with pytest.raises(MeasureError, match="Y.A.0.0.0: no value for slew1"):
        deck.read_figures(FIGURES, POINTS)


def test_figure_under_other_label():
    with pytest.raises(MeasureError, match="Y.A.0.0.0: no value for slew1"):
        deck.read_figures(FIGURES + "kodyn: Y.A.0.1.0 slew1 = 6.64545E-12\n", POINTS)


def test_deck_holds_inputs_that_a_point_leaves_out():
    described = cell.Cell("AND2", "combinational", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                          Path("AND2.spice"), 1.0)
    points = [Point("first", {"A": [(0.0, 0.0), (1e-9, 1.2)], "B": [(0.0, 1.2), (1.0, 1.2)]}, stop=2e-9, step=1e-12),
              Point("second", {"A": [(0.0, 1.2), (1.0, 1.2)]})]
    text = deck.deck(described, TYPICAL, points)
    second = text[text.index('"kodyn: first done"'):]
    assert "alter @v_b[pwl] = [ 0 0 1 0 ]" in second
    assert "alter @v_a[pwl] = [ 0 1.2 1 1.2 ]" in second
