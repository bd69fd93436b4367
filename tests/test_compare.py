"""Kit comparison tests."""

import pytest

from conftest import CASES
from kodyn import compare
from kodyn.characterise import liberty
from kodyn.characterise.liberty import LibertyError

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
