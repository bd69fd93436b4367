"""Kit comparison tests."""

import copy
import sys

import pytest

from conftest import CASES
from kodyn import compare, sta, tree
from kodyn.characterise import corners, liberty
from kodyn.characterise.liberty import LibertyError
from kodyn.lookup import check_units, lookup
from kodyn.sta import Point, TimingPath

KIT = CASES / "compare" / "kit.lib"
OURS = CASES / "compare" / "ours.lib"


def test_figures_hand_values():
    found = compare.figures(liberty.read(KIT), "kit_inv")
    assert found["Area (um²)"] == 10
    assert found["Input capacitance of A (fF)"] == pytest.approx(5)

    # At 50 ps slew: rise 20 ps plus 1 ps per fF beyond 1 fF, fall twice that slope
    assert found["A to Y delay, rising, 10 fF (ps)"] == pytest.approx(29)
    assert found["A to Y delay, falling, 10 fF (ps)"] == pytest.approx(48)
    assert found["A to Y delay, rising, 100 fF (ps)"] == pytest.approx(119)
    assert found["A to Y slew, falling, 100 fF (ps)"] == pytest.approx(83.2)
    assert found["Leakage, A=0 (pW)"] == 100
    assert found["Leakage, A=1 (pW)"] == 300


@pytest.mark.parametrize("swap", [False, True])
def test_leakage_states_in_both_orders(swap):
    library = liberty.read(KIT)
    cell = library.one("cell", "kit_inv")
    if swap:
        cell.groups.reverse()
    assert compare.leakage_by_state(cell) == {(False,): 100.0, (True,): 300.0}


def test_leakage_state_matching_nothing_fails():
    text = KIT.read_text().replace('"!A&Y"', '"!A&!Y"')
    with pytest.raises(compare.CompareError, match="0 leakage states"):
        compare.leakage_by_state(liberty.parse(text).one("cell", "kit_inv"))


def test_leakage_states_overlapping_fail():
    text = KIT.read_text().replace('"!A&Y"', '"Y | A"')
    with pytest.raises(compare.CompareError, match="2 leakage states"):
        compare.leakage_by_state(liberty.parse(text).one("cell", "kit_inv"))


def test_report_ratios():
    text = compare.report("OUR_INV", "kit_inv", liberty.read(OURS), liberty.read(KIT), "typ_test", "9.9")
    assert "| Area (um²) | 8 | 10 | 0.80 |" in text
    assert "| Leakage, A=1 (pW) | 150 | 300 | 0.50 |" in text
    assert "(revision 9.9)" in text


def test_kit_lacking_a_figure_fails():
    with pytest.raises(compare.CompareError, match="lacks Input capacitance of B"):
        compare.table({"Area (um²)": 8, "Input capacitance of B (fF)": 5}, {"Area (um²)": 10}, "OUR_INV", "kit_inv")


def test_missing_capacitance_fails():
    text = KIT.read_text().replace("capacitance : 0.005;", "")
    with pytest.raises(compare.CompareError, match="no capacitance"):
        compare.figures(liberty.parse(text), "kit_inv")


def test_missing_kit_cell_fails():
    with pytest.raises(LibertyError, match="0 cell"):
        compare.figures(liberty.read(KIT), "OUR_INV")


# CCDOR8 against the kit's static tree

CCD = CASES / "compare" / "ccdor8.lib"
VDD = 1.2


def standin(text: str | None = None):
    return liberty.parse(CCD.read_text() if text is None else text)


def output(library):
    return library.one("cell", "CCDOR8").one("pin", "Y")


def clock_arcs(library, kind: str) -> list:
    return [group for group in output(library).find(kind) if group.attributes["related_pin"] == "CLK"]


def shift(table, step: float):
    rows = table.attributes["values"][0]
    table.attributes["values"][0] = [", ".join(f"{float(value) + step:g}" for value in row.split(",")) for row in rows]


def test_domino_figures_hand_values():
    found = compare.domino_figures(standin(), "CCDOR8", VDD)

    # Planes of the stand-in at 50 ps and 10 fF
    assert found.area == 46
    assert found.evaluate == pytest.approx(0.40 + 0.5 * 0.05 + 10 * 0.01)
    assert found.precharge == pytest.approx(0.20 + 0.5 * 0.05 + 12 * 0.01)
    assert found.input_pin == "A5"
    assert found.input_delay == pytest.approx(0.309 + 0.5 * 0.05 + 10 * 0.01)
    rise, fall = 0.002 + 0.01 * 0.05 + 0.05 * 0.01, 0.004 + 0.01 * 0.05 + 0.1 * 0.01
    assert found.energy == pytest.approx(rise + fall + 0.01 * VDD * VDD)
    assert found.idle == pytest.approx((0.0015 + 0.01 * 0.05) + (0.001 + 0.01 * 0.05))
    assert found.leakage == 950
    assert found.held == 2500


@pytest.mark.parametrize("reverse", [False, True])
def test_domino_held_power_in_both_orders(reverse):
    library = standin()
    cell = library.one("cell", "CCDOR8")
    if reverse:
        cell.groups.reverse()
    assert compare.domino_figures(library, "CCDOR8", VDD).held == 2500


@pytest.mark.parametrize("reverse", [False, True])
def test_domino_slowest_input_in_both_orders(reverse):
    library = standin()
    if reverse:
        output(library).groups.reverse()
    found = compare.domino_figures(library, "CCDOR8", VDD)
    assert (found.input_pin, found.input_delay) == ("A5", pytest.approx(0.434))


@pytest.mark.parametrize("later", [False, True])
def test_domino_clock_arcs_in_both_orders(later):
    library = standin()
    original = clock_arcs(library, "timing")[0]
    extra = copy.deepcopy(original)
    shift(extra.one("cell_fall"), 0.05)
    shift(extra.one("cell_rise"), -0.05)
    groups = output(library).groups
    groups.insert(groups.index(original) + int(later), extra)
    found = compare.domino_figures(library, "CCDOR8", VDD)
    assert found.evaluate == pytest.approx(0.575)
    assert found.precharge == pytest.approx(0.345)


def test_missing_clock_energy_fails():
    library = standin()
    output(library).groups.remove(clock_arcs(library, "internal_power")[0])
    with pytest.raises(compare.CompareError, match="0 internal_power groups of Y related to CLK"):
        compare.domino_figures(library, "CCDOR8", VDD)


def test_clock_energy_lacking_a_table_fails():
    library = standin()
    group = clock_arcs(library, "internal_power")[0]
    group.groups = [table for table in group.groups if table.kind != "fall_power"]
    with pytest.raises(LibertyError, match="0 fall_power"):
        compare.domino_figures(library, "CCDOR8", VDD)


def test_missing_hidden_power_leaves_the_idle_row_out():
    library = standin()
    clock = library.one("cell", "CCDOR8").one("pin", "CLK")
    clock.groups = []
    found = compare.domino_figures(library, "CCDOR8", VDD)
    assert found.idle is None


def test_hidden_power_lacking_a_table_fails():
    library = standin()
    hidden = library.one("cell", "CCDOR8").one("pin", "CLK").one("internal_power")
    hidden.groups = [table for table in hidden.groups if table.kind != "rise_power"]
    with pytest.raises(LibertyError, match="0 rise_power"):
        compare.domino_figures(library, "CCDOR8", VDD)


def test_hidden_power_in_two_dimensions():
    library = standin()
    hidden = library.one("cell", "CCDOR8").one("pin", "CLK").one("internal_power")
    hidden.groups = copy.deepcopy(clock_arcs(library, "internal_power")[0].groups)
    found = compare.domino_figures(library, "CCDOR8", VDD)
    assert found.idle == pytest.approx(0.003 + 0.0055)


def test_missing_hold_state_fails():
    text = CCD.read_text().replace('when : "CLK & A0', 'when : "CLK & !A1 & A0', 1)
    with pytest.raises(compare.CompareError, match="0 leakage states"):
        compare.domino_figures(standin(text), "CCDOR8", VDD)


def test_missing_input_arcs_fails():
    library = standin()
    output(library).groups = [group for group in output(library).groups
                               if group.attributes.get("related_pin") == "CLK"]
    with pytest.raises(compare.CompareError, match="timing groups from CLK and from its inputs"):
        compare.domino_figures(library, "CCDOR8", VDD)


def test_missing_clock_pin_fails():
    with pytest.raises(compare.CompareError, match="0 pins with clock"):
        compare.domino_figures(standin(CCD.read_text().replace("clock : true;", "")), "CCDOR8", VDD)


@pytest.mark.parametrize("change, message", [
    (("leakage_power_unit : \"1pW\"", "leakage_power_unit : \"1nW\""), "leakage_power_unit"),
    (("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"), "capacitive_load_unit"),
    (("nom_voltage : 1.2;", "nom_voltage : 1.08;"), "nom_voltage 1.08 V"),
])
def test_units_are_checked(change, message):
    with pytest.raises(compare.CompareError, match=message):
        check_units(standin(CCD.read_text().replace(*change)), VDD)


SWAPPED = """library (swapped) {
  power_lut_template (swapped_axes) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (x) {
    rise_power (swapped_axes) {
      index_1 ("0.01, 0.02");
      index_2 ("0.1, 0.2");
      values ("1, 2", "3, 4");
    }
  }
}
"""


def test_lookup_takes_the_axes_from_the_template():
    library = liberty.parse(SWAPPED)
    table = library.one("cell", "x").one("rise_power")

    # Load 0.015 is halfway down the rows, slew 0.1 is the first column
    assert lookup(library, table, 0.1, 0.015) == pytest.approx(2)
    with pytest.raises(LibertyError, match="outside"):
        lookup(library, table, 0.15, 0.03)


def test_lookup_without_its_template_fails():
    library = liberty.parse(SWAPPED.replace("swapped_axes) {\n    variable_1", "other) {\n    variable_1"))
    with pytest.raises(LibertyError, match="0 power_lut_template"):
        lookup(library, library.one("cell", "x").one("rise_power"), 0.1, 0.015)


def figures(evaluate: float, arrival: float):
    domino = compare.Domino(46, evaluate, 0.3, 0.4, "A5", 0.02, None, 950, 2500)
    points = (Point("A3", "in", "rise", 0.003, 0.05, 0, 0), Point("Y", "out", "rise", None, 0.1, 0, arrival))
    static = tree.Figures(29.03, TimingPath("A3", "rise", points, arrival), 0.037, 746)
    return compare.Comparison("typ_test", domino, static, [], "9.9")


def test_verdict_names_the_faster_side():
    slower = compare.verdict("CCDOR8", figures(0.5, 0.2))
    faster = compare.verdict("CCDOR8", figures(0.2, 0.5))
    print(slower, faster, sep="\n")
    assert "the static tree is faster" in slower and "(A3 rising to Y rising) takes 200 ps" in slower
    assert "CCDOR8 is faster. It takes 200 ps" in faster
    assert "both take 300 ps" in compare.verdict("CCDOR8", figures(0.3, 0.3))


def test_table_leaves_out_a_missing_idle_row():
    lines = compare.corner_table("CCDOR8", figures(0.5, 0.2))
    assert not any("idle" in line for line in lines)
    assert "| Evaluate delay against the tree's worst path (ps) | 500 | 200 | 2.50 |" in lines


@pytest.fixture
def libraries(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in corners.pick(corners.LIBERTY):
        text = CCD.read_text().replace("nom_voltage : 1.2;", f"nom_voltage : {corner.vdd:g};")
        (folder / f"kodyn_{corner.name}.lib").write_text(text.replace("kodyn_typ_1p20V_25C", f"kodyn_{corner.name}"))
    return folder


def run(monkeypatch, tmp_path, *arguments) -> int:
    monkeypatch.setattr(sys, "argv", ["kodyn.compare", *arguments, "--output", str(tmp_path / "doc"),
                                      "--work", str(tmp_path / "work")])
    return compare.main()


def test_page_at_every_corner(libraries, tmp_path, monkeypatch):
    assert run(monkeypatch, tmp_path, "CCDOR8", "--lib", str(libraries)) == 0
    text = (tmp_path / "doc" / "CCDOR8.md").read_text()
    print(text)
    kit = liberty.read(compare.kit_liberty(corners.LIBERTY[0]))
    assert text.startswith("# CCDOR8 against two sg13g2_nand4_1 into sg13g2_nor2_1\n")
    assert f"(revision {compare.revision(kit)})" in text and f"OpenSTA {sta.version()}" in text
    assert "signoff's rebuilt check" in text
    assert text.count("| Area (um²) | 46 | 29.03 | 1.58 |") == 3
    for corner in corners.LIBERTY:
        assert f"## {corner}\n" in text
        assert f"At {corner} the static tree is faster. Its worst path (A3 rising to Y rising)" in text
    assert "| Evaluate delay against the tree's worst path (ps) | 525 | 228.7 | 2.30 |" in text
    for corner in corners.LIBERTY:
        assert (tmp_path / "work" / "CCDOR8" / corner / "CCDOR8_tree.v").is_file()


def test_page_with_a_missing_liberty_fails(libraries, tmp_path, monkeypatch, capsys):
    (libraries / "kodyn_slow_1p08V_125C.lib").unlink()
    assert run(monkeypatch, tmp_path, "CCDOR8", "--lib", str(libraries)) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "CCDOR8.md").exists()


def test_untimed_cell_gets_no_page(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "kodyn_typ_1p20V_25C.lib").write_text(OURS.read_text())
    assert run(monkeypatch, tmp_path, "TAP", "--untimed", "CCDOR8", "--lib", str(folder)) == 0
    assert "CCDOR8 has no Liberty yet" in capsys.readouterr().out
    assert not (tmp_path / "doc" / "CCDOR8.md").exists()


def test_untimed_cell_with_liberty_fails(libraries, tmp_path, monkeypatch, capsys):
    assert run(monkeypatch, tmp_path, "TAP", "--untimed", "CCDOR8", "--lib", str(libraries)) == 1
    assert "must be compared" in capsys.readouterr().err


def test_domino_missing_held_state_fails():
    library = standin()
    cell = library.one("cell", "CCDOR8")
    cell.groups = [group for group in cell.groups
                   if group.kind != "leakage_power" or "!A3" not in group.attributes.get("when", "")]
    with pytest.raises(compare.CompareError, match="0 leakage states match"):
        compare.domino_figures(library, "CCDOR8", VDD)
