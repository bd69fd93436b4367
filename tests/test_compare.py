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


def corner_libraries(source, tmp_path):
    """One copy of a typical test-case Liberty per Liberty corner, with that corner's voltage and name."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in corners.pick(corners.LIBERTY):
        text = source.read_text().replace("nom_voltage : 1.2;", f"nom_voltage : {corner.vdd:g};")
        (folder / f"kodyn_{corner.name}.lib").write_text(text.replace("kodyn_typ_1p20V_25C", f"kodyn_{corner.name}"))
    return folder


@pytest.fixture
def libraries(tmp_path):
    return corner_libraries(CCD, tmp_path)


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
    output = capsys.readouterr().out
    assert "CCDOR8 has no Liberty yet" in output
    assert "TAP has no kit equivalent, so it has no page" in output
    assert not (tmp_path / "doc" / "CCDOR8.md").exists()
    assert not (tmp_path / "doc" / "TAP.md").exists()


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


# DFF2 against two kit flops

FLOP = CASES / "compare" / "flop.lib"
KIT_FLOP = CASES / "compare" / "kit_flop.lib"


def flop_library(text: str | None = None):
    return liberty.parse(FLOP.read_text() if text is None else text)


def kit_flop_library(text: str | None = None):
    return liberty.parse(KIT_FLOP.read_text() if text is None else text)


def test_flop_figures_hand_values():
    found = compare.flop_figures(flop_library(), "DFF2")

    # Planes of the case at 50 ps and 10 fF: base plus 25 ps of slew and 50 ps of load
    assert (found.area, found.clock, found.clock_capacitance, found.leakage) == (80, "CLK", 0.004, 655)
    assert [(bit.data, bit.output, bit.inverted) for bit in found.bits] == [("D0", "Q0", "QN0"), ("D1", "Q1", "QN1")]
    assert found.bits[0].delays == {("Q", "rise"): pytest.approx(0.175), ("Q", "fall"): pytest.approx(0.185),
                                    ("QN", "rise"): pytest.approx(0.205), ("QN", "fall"): pytest.approx(0.215)}
    assert found.bits[1].delays == {("Q", "rise"): pytest.approx(0.195), ("Q", "fall"): pytest.approx(0.165),
                                    ("QN", "rise"): pytest.approx(0.200), ("QN", "fall"): pytest.approx(0.225)}

    # Constraint planes at 50 ps data and clock slew: base plus 10 ps less 5 ps
    assert found.bits[0].setup == {"rise": pytest.approx(0.065), "fall": pytest.approx(0.075)}
    assert found.bits[1].setup == {"rise": pytest.approx(0.085), "fall": pytest.approx(0.055)}
    assert found.bits[0].hold == {"rise": pytest.approx(-0.015), "fall": pytest.approx(-0.025)}
    assert found.bits[1].hold == {"rise": pytest.approx(-0.035), "fall": pytest.approx(-0.005)}
    assert (found.pulse_high, found.pulse_low) == (pytest.approx(0.105), pytest.approx(0.115))


def test_kit_flop_figures_hand_values():
    found = compare.flop_figures(kit_flop_library(), "kit_dff")
    assert (found.area, found.clock_capacitance, found.leakage) == (45, 0.003, 600)
    assert [(bit.data, bit.output, bit.inverted) for bit in found.bits] == [("D", "Q", None)]

    # The clear arc from RESET_B is passed over
    assert found.bits[0].delays == {("Q", "rise"): pytest.approx(0.195), ("Q", "fall"): pytest.approx(0.185)}
    assert found.bits[0].setup == {"rise": pytest.approx(0.13), "fall": pytest.approx(0.12)}
    assert found.bits[0].hold == {"rise": pytest.approx(-0.07), "fall": pytest.approx(-0.04)}
    assert (found.pulse_high, found.pulse_low) == (pytest.approx(0.1), pytest.approx(0.13))


def flop_rows() -> dict:
    ours = compare.flop_figures(flop_library(), "DFF2")
    kit = compare.flop_figures(kit_flop_library(), "kit_dff")
    return {label: (value, theirs) for label, value, theirs in compare.flop_rows(ours, kit, 2)}


def test_flop_rows_hand_values():
    rows = flop_rows()
    print(*rows.items(), sep="\n")
    assert rows["Area, the kit's for two cells (um²)"] == (80, 90)
    assert rows["CLK to Q rising (ps)"] == (pytest.approx(195), pytest.approx(195))
    assert rows["CLK to Q falling (ps)"] == (pytest.approx(185), pytest.approx(185))
    assert rows["CLK to QN rising (ps)"] == (pytest.approx(205), None)
    assert rows["CLK to QN falling (ps)"] == (pytest.approx(225), None)
    assert rows["Setup, rising data (ps)"] == (pytest.approx(85), pytest.approx(130))
    assert rows["Setup, falling data (ps)"] == (pytest.approx(75), pytest.approx(120))
    assert rows["Setup, the worse of the two (ps)"] == (pytest.approx(85), pytest.approx(130))
    assert rows["Hold, rising data (ps)"] == (pytest.approx(-15), pytest.approx(-70))
    assert rows["Hold, falling data (ps)"] == (pytest.approx(-5), pytest.approx(-40))
    assert rows["Hold, the worse of the two (ps)"] == (pytest.approx(-5), pytest.approx(-40))
    assert rows["Minimum pulse width, CLK high (ps)"] == (pytest.approx(105), pytest.approx(100))
    assert rows["Minimum pulse width, CLK low (ps)"] == (pytest.approx(115), pytest.approx(130))
    assert rows["Worst leakage per bit (pW)"] == (327.5, 600)


def test_clock_capacitance_is_divided_per_bit():
    # DFF2's 4 fF pin over two bits, the kit cell's 3 fF over its one
    assert flop_rows()["CLK capacitance per bit (fF)"] == (pytest.approx(2), pytest.approx(3))


def flop(bits: list[tuple[dict, dict]], bit_count: int | None = None) -> compare.Flop:
    found = [compare.Bit(f"D{number}", f"Q{number}", None, {("Q", "rise"): 0.1, ("Q", "fall"): 0.1}, setup, hold)
             for number, (setup, hold) in enumerate(bits)]
    return compare.Flop("F", "CLK", 10, found, 0.1, 0.1, 0.002, 100)


@pytest.mark.parametrize("setup, hold, worse", [
    ({"rise": 0.03, "fall": 0.02}, {"rise": -0.01, "fall": -0.02}, (30, -10)),
    ({"rise": 0.02, "fall": 0.03}, {"rise": -0.02, "fall": -0.01}, (30, -10)),
])
def test_worse_data_edge_in_both_orders(setup, hold, worse):
    single = flop([(setup, hold)])
    rows = {label: value for label, value, _ in compare.flop_rows(single, single, 1)}
    assert rows["Setup, the worse of the two (ps)"] == pytest.approx(worse[0])
    assert rows["Hold, the worse of the two (ps)"] == pytest.approx(worse[1])


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_bit_in_both_orders(reverse):
    early = ({"rise": 0.02, "fall": 0.01}, {"rise": 0.004, "fall": -0.03})
    late = ({"rise": 0.01, "fall": 0.05}, {"rise": -0.02, "fall": -0.01})
    bits = [late, early] if reverse else [early, late]
    rows = {label: value for label, value, _ in compare.flop_rows(flop(bits), flop([early]), 2)}
    assert rows["Setup, rising data (ps)"] == pytest.approx(20)
    assert rows["Setup, falling data (ps)"] == pytest.approx(50)
    assert rows["Setup, the worse of the two (ps)"] == pytest.approx(50)
    assert rows["Hold, rising data (ps)"] == pytest.approx(4)
    assert rows["Hold, falling data (ps)"] == pytest.approx(-10)
    assert rows["Hold, the worse of the two (ps)"] == pytest.approx(4)


@pytest.mark.parametrize("reverse", [False, True])
def test_flop_registers_in_both_orders(reverse):
    library = flop_library()
    cell = library.one("cell", "DFF2")
    if reverse:
        cell.groups.reverse()
    found = compare.flop_figures(library, "DFF2")
    rows = {label: value for label, value, _ in compare.flop_rows(found, found, 1)}
    assert rows["CLK to Q rising (ps)"] == pytest.approx(195)
    assert rows["CLK to Q falling (ps)"] == pytest.approx(185)
    assert rows["Hold, rising data (ps)"] == pytest.approx(-15)
    assert rows["Hold, falling data (ps)"] == pytest.approx(-5)
    assert found.leakage == 655


def test_bit_table_shows_every_hold():
    lines = compare.bit_table(compare.flop_figures(flop_library(), "DFF2"))
    print(*lines, sep="\n")
    assert lines[0] == "| Figure | Bit 0 (D0) | Bit 1 (D1) |"
    assert "| Hold, rising data (ps) | -15 | -35 |" in lines
    assert "| Hold, falling data (ps) | -25 | -5 |" in lines


def test_flop_table_leaves_negative_ratios_out():
    entry = compare.KitFlop("kit_dff", 2, "")
    found = compare.FlopComparison("typ_test", compare.flop_figures(flop_library(), "DFF2"),
                                   compare.flop_figures(kit_flop_library(), "kit_dff"), "9.9")
    lines = compare.flop_table("DFF2", entry, found)
    print(*lines, sep="\n")
    assert "| Area, the kit's for two cells (um²) | 80 | 90 | 0.89 |" in lines
    assert "| CLK to QN rising (ps) | 205 | n/a | n/a |" in lines
    assert "| Hold, rising data (ps) | -15 | -70 | n/a |" in lines
    assert "| CLK capacitance per bit (fF) | 2 | 3 | 0.67 |" in lines


def drop_timing(library, pin: str, kind: str):
    group = library.one("cell", "DFF2").one("pin", pin)
    group.groups = [arc for arc in group.groups if arc.attributes.get("timing_type") != kind]
    return library


@pytest.mark.parametrize("pin, kind", [("D1", "setup_rising"), ("D0", "hold_rising"), ("Q1", "rising_edge"),
                                       ("QN0", "rising_edge"), ("CLK", "min_pulse_width")])
def test_flop_lacking_a_timing_group_fails(pin, kind):
    with pytest.raises(compare.CompareError, match=f"{pin} has 0 {kind} groups related to CLK"):
        compare.flop_figures(drop_timing(flop_library(), pin, kind), "DFF2")


def test_kit_flop_lacking_a_hold_group_fails():
    library = kit_flop_library()
    data = library.one("cell", "kit_dff").one("pin", "D")
    data.groups = [arc for arc in data.groups if arc.attributes.get("timing_type") != "hold_rising"]
    with pytest.raises(compare.CompareError, match="D has 0 hold_rising groups related to CLK"):
        compare.flop_figures(library, "kit_dff")


def test_constraint_lacking_a_table_fails():
    library = flop_library()
    setup = compare.clock_arc(library.one("cell", "DFF2"), library.one("cell", "DFF2").one("pin", "D0"), "CLK",
                              "setup_rising")
    setup.groups = [table for table in setup.groups if table.kind != "fall_constraint"]
    with pytest.raises(LibertyError, match="0 fall_constraint"):
        compare.flop_figures(library, "DFF2")


SWAPPED_CONSTRAINT = ("    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                      "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")


def test_constraint_template_in_the_wrong_order_fails():
    text = FLOP.read_text()
    assert SWAPPED_CONSTRAINT[0] in text
    with pytest.raises(compare.CompareError, match="expected constrained_pin_transition .data slew. then"):
        compare.flop_figures(flop_library(text.replace(*SWAPPED_CONSTRAINT)), "DFF2")


def test_kit_constraint_template_in_the_wrong_order_fails():
    text = KIT_FLOP.read_text()
    assert SWAPPED_CONSTRAINT[0] in text
    with pytest.raises(compare.CompareError, match="CONSTRAINT_2x2.*expected constrained_pin_transition"):
        compare.flop_figures(kit_flop_library(text.replace(*SWAPPED_CONSTRAINT)), "kit_dff")


def test_constraint_template_with_a_load_axis_fails():
    text = FLOP.read_text().replace("    variable_2 : related_pin_transition;",
                                    "    variable_2 : total_output_net_capacitance;")
    with pytest.raises(compare.CompareError, match="has variables constrained_pin_transition,"
                                                   " total_output_net_capacitance"):
        compare.flop_figures(flop_library(text), "DFF2")


@pytest.mark.parametrize("index, change, axis", [
    ("index_1", ("0.02, 0.1, 0.4", "0.051, 0.1, 0.4"), "data slew"),
    ("index_2", ("0.01, 0.06, 0.3", "0.051, 0.06, 0.3"), "clock slew"),
])
def test_constraint_point_just_outside_the_table_fails(index, change, axis):
    old, new = (f'{index} ("{text}")' for text in change)
    text = FLOP.read_text().replace(old, new)
    with pytest.raises(LibertyError, match=f"{axis} 0.05 lies outside"):
        compare.flop_figures(flop_library(text), "DFF2")


def test_scalar_constraint():
    library = flop_library()
    cell = library.one("cell", "DFF2")
    table = compare.clock_arc(cell, cell.one("pin", "D0"), "CLK", "setup_rising").one("rise_constraint")
    table.names, table.attributes = ["scalar"], {"values": [["0.04"]]}
    assert compare.flop_figures(library, "DFF2").bits[0].setup["rise"] == 0.04


def test_scalar_pulse_widths():
    library = flop_library()
    clock = library.one("cell", "DFF2").one("pin", "CLK")
    for table, value in (("rise_constraint", "0.2"), ("fall_constraint", "0.3")):
        group = clock.one("timing").one(table)
        group.names, group.attributes = ["scalar"], {"values": [[value]]}
    found = compare.flop_figures(library, "DFF2")
    assert (found.pulse_high, found.pulse_low) == (0.2, 0.3)


def test_pulse_width_over_the_load_fails():
    text = FLOP.read_text().replace("  lu_table_template (pulse_3_1) {\n    variable_1 : related_pin_transition;",
                                    "  lu_table_template (pulse_3_1) {\n    variable_1 : total_output_net_capacitance;")
    with pytest.raises(compare.CompareError, match="pulse_3_1.*expected one transition of the clock pin"):
        compare.flop_figures(flop_library(text), "DFF2")


@pytest.mark.parametrize("kind, message", [("ff", "DFF2 has no ff group"), ("leakage_power", "no leakage_power")])
def test_flop_without_a_group_fails(kind, message):
    library = flop_library()
    cell = library.one("cell", "DFF2")
    cell.groups = [group for group in cell.groups if group.kind != kind]
    with pytest.raises(compare.CompareError, match=message):
        compare.flop_figures(library, "DFF2")


def test_register_with_an_unknown_data_pin_fails():
    text = FLOP.read_text().replace('next_state : "D1";', 'next_state : "D2";')
    with pytest.raises(compare.CompareError, match="next_state 'D2', which is no input pin"):
        compare.flop_figures(flop_library(text), "DFF2")


@pytest.mark.parametrize("function, message", [("IQX", "0 outputs of IQ1"), ("IQ0", "2 outputs of IQ0")])
def test_register_without_one_output_fails(function, message):
    text = FLOP.read_text().replace('function : "IQ1";', f'function : "{function}";')
    with pytest.raises(compare.CompareError, match=message):
        compare.flop_figures(flop_library(text), "DFF2")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_leakage_in_both_orders(reverse):
    library = kit_flop_library()
    cell = library.one("cell", "kit_dff")
    if reverse:
        cell.groups.reverse()
    assert compare.flop_figures(library, "kit_dff").leakage == 600


def test_missing_kit_flop_fails():
    with pytest.raises(LibertyError, match="0 cell .nokit_dff. groups"):
        compare.flop_figures(kit_flop_library(), "nokit_dff")


def test_bit_count_against_the_kit_is_checked(monkeypatch):
    monkeypatch.setitem(compare.FLOPS, "DFF2", compare.KitFlop("kit_dff", 3, ""))
    corner = corners.pick(corners.LIBERTY[:1])[0]
    with pytest.raises(compare.CompareError, match="DFF2 holds 2 bits, but 3 kit_dff hold 3"):
        compare.flop_measure("DFF2", flop_library(), kit_flop_library(), corner)


@pytest.fixture
def flop_libraries(tmp_path):
    return corner_libraries(FLOP, tmp_path)


def test_flop_page_at_every_corner(flop_libraries, tmp_path, monkeypatch):
    assert run(monkeypatch, tmp_path, "DFF2", "--lib", str(flop_libraries)) == 0
    text = (tmp_path / "doc" / "DFF2.md").read_text()
    print(text)
    kit = liberty.read(compare.kit_liberty(corners.LIBERTY[0]))
    assert text.startswith("# DFF2 against two sg13g2_dfrbpq_1\n")
    assert f"(revision {compare.revision(kit)})" in text and "signoff's rebuilt check" in text
    assert "grown by 10%" in text and "does not state how its setup and hold points were found" in text
    assert text.count("| Area, the kit's for two cells (um²) | 80 | 97.98 | 0.82 |") == 3
    for corner in corners.LIBERTY:
        assert f"## {corner}\n" in text
    assert text.count("| Hold, rising data (ps) | -15 | -35 |") == 3

    # Kit figures at typ_1p20V_25C, worked by hand from the kit's 7 by 7 and 4 by 4 tables
    assert "| CLK to Q rising (ps) | 195 | 197.7 | 0.99 |" in text
    assert "| CLK to Q falling (ps) | 185 | 191.4 | 0.97 |" in text
    assert "| CLK to QN rising (ps) | 205 | n/a | n/a |" in text
    assert "| Setup, rising data (ps) | 85 | 118.1 | 0.72 |" in text
    assert "| Setup, falling data (ps) | 75 | 115.8 | 0.65 |" in text
    assert "| Minimum pulse width, CLK high (ps) | 105 | 140.5 | 0.75 |" in text
    assert "| CLK capacitance per bit (fF) | 2 | 2.77 | 0.72 |" in text
    assert "| Worst leakage per bit (pW) | 327.5 | 593.7 | 0.55 |" in text
    assert "Its first entry, at 18.6 ps data slew and 18.6 ps clock slew, is 112.5 ps." in text


def test_flop_page_with_a_missing_kit_cell_fails(flop_libraries, tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(compare.FLOPS, "DFF2", compare.KitFlop("nokit_dff", 2, ""))
    assert run(monkeypatch, tmp_path, "DFF2", "--lib", str(flop_libraries)) == 1
    assert "0 cell (nokit_dff) groups" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "DFF2.md").exists()


def test_flop_page_lacking_a_hold_group_fails(flop_libraries, tmp_path, monkeypatch, capsys):
    path = flop_libraries / "kodyn_fast_1p32V_m40C.lib"
    text = path.read_text()

    # Cut the last timing group of pin D1, its hold_rising group
    hold = text.index("        timing_type : hold_rising;", text.index("    pin (D1)"))
    begin = text.rindex("      timing () {", 0, hold)
    end = text.index("\n    }\n", hold) + 1
    path.write_text(text[:begin] + text[end:])
    assert run(monkeypatch, tmp_path, "DFF2", "--lib", str(flop_libraries)) == 1
    assert "D1 has 0 hold_rising groups related to CLK" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "DFF2.md").exists()


def test_untimed_flop_with_liberty_fails(flop_libraries, tmp_path, monkeypatch, capsys):
    assert run(monkeypatch, tmp_path, "TAP", "--untimed", "DFF2", "--lib", str(flop_libraries)) == 1
    assert "DFF2 has Liberty" in capsys.readouterr().err


def test_untimed_flop_gets_no_page(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "kodyn_typ_1p20V_25C.lib").write_text(OURS.read_text())
    assert run(monkeypatch, tmp_path, "TAP", "--untimed", "DFF2", "--lib", str(folder)) == 0
    assert "DFF2 has no Liberty yet" in capsys.readouterr().out
