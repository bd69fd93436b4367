"""Characteriser logic and reduction tests."""

from pathlib import Path

import pytest

from kodyn.characterise import combinational, logic
from kodyn.characterise.cell import Cell
from kodyn.characterise.combinational import Edge
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError
from kodyn.characterise.logic import Function, FunctionError

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd


def table(function: Function, pins: list[str]) -> list[bool]:
    return [function(state) for state in logic.states(pins)]


def expected(rule, pins: list[str]) -> list[bool]:
    return [bool(rule(*state.values())) for state in logic.states(pins)]


# Functions

@pytest.mark.parametrize("text, rule", [
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    ("A ^ B & C", lambda a, b, c: a != (b and c)),
    ("A & B ^ C", lambda a, b, c: (a and b) != c),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("A ^ B | C", lambda a, b, c: (a != b) or c),
    ("A + B * C", lambda a, b, c: a or (b and c)),
    ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ("!A & B | C", lambda a, b, c: ((not a) and b) or c),
    ("!(A & B) | C", lambda a, b, c: (not (a and b)) or c),
], ids=["or-and", "and-or", "xor-and", "and-xor", "or-xor", "xor-or", "plus-star", "brackets", "not", "not-brackets"])
def test_precedence(text, rule):
    assert table(Function(text), ["A", "B", "C"]) == expected(rule, ["A", "B", "C"])


def test_precedence_tree():
    assert Function("A | B ^ C & D").tree == (
        "|", ("pin", "A"), ("^", ("pin", "B"), ("&", ("pin", "C"), ("pin", "D"))))


@pytest.mark.parametrize("text, rule", [
    ("A'", lambda a, b: not a),
    ("A''", lambda a, b: a),
    ("(A & B)'", lambda a, b: not (a and b)),
    ("A' & B", lambda a, b: (not a) and b),
    ("A & 1", lambda a, b: a),
    ("A | 1", lambda a, b: True),
    ("A & 0", lambda a, b: False),
    ("B | 0", lambda a, b: b),
], ids=["postfix", "postfix-twice", "postfix-brackets", "postfix-binds-first",
        "and-one", "or-one", "and-zero", "or-zero"])
def test_postfix_and_constants(text, rule):
    assert table(Function(text), ["A", "B"]) == expected(rule, ["A", "B"])


def test_constant_functions():
    assert Function("0")({}) is False
    assert Function("1")({}) is True
    assert Function("!0")({}) is True
    assert Function("1").pins == []


def test_pins_in_first_order():
    assert Function("B & A | !B & C").pins == ["B", "A", "C"]
    assert Function("A_1 & _b").pins == ["A_1", "_b"]


@pytest.mark.parametrize("text, expect", [
    ("", "empty function"),
    ("   ", "empty function"),
    ("A $ B", r"unexpected '\$'"),
    ("A - B", "unexpected '-'"),
    ("2", "unexpected '2'"),
    ("A && B", "unexpected '&'"),
    ("A B", "trailing 'B'"),
    ("10", "trailing '0'"),
    ("A &", "ends early"),
    ("(A & B", "ends early"),
    ("((A)", "ends early"),
    ("A & B)", r"trailing '\)'"),
    ("(A B)", "unbalanced brackets"),
    (")A(", r"unexpected '\)'"),
    ("()", r"unexpected '\)'"),
], ids=["empty", "blank", "dollar", "minus", "digit", "double-and", "juxtaposed", "ten", "open-end",
        "open-bracket", "open-nested", "close-bracket", "bracket-juxtaposed", "reversed", "empty-brackets"])
def test_bad_function(text, expect):
    with pytest.raises(FunctionError, match=expect):
        Function(text)


def test_missing_pin_value():
    with pytest.raises(FunctionError, match="no value for pin B"):
        Function("A & B")({"A": True})


# States and sensitising

def test_states_first_pin_most_significant():
    assert list(logic.states(["A", "B"])) == [
        {"A": False, "B": False}, {"A": False, "B": True}, {"A": True, "B": False}, {"A": True, "B": True}]
    assert list(logic.states([])) == [{}]


def test_sensitising_inverter():
    assert logic.sensitising(Function("!A"), ["A"], "A") == [({}, "negative_unate")]


def test_sensitising_and():
    function = Function("A & B")
    assert logic.sensitising(function, ["A", "B"], "A") == [({"B": True}, "positive_unate")]
    assert logic.sensitising(function, ["A", "B"], "B") == [({"A": True}, "positive_unate")]


def test_sensitising_xor():
    found = logic.sensitising(Function("A ^ B"), ["A", "B"], "A")
    assert found == [({"B": False}, "positive_unate"), ({"B": True}, "negative_unate")]


def test_sensitising_masked_pin():
    assert logic.sensitising(Function("A | 1"), ["A"], "A") == []


def test_condition():
    assert logic.condition({"A": True, "B": False}) == "A & !B"
    assert logic.condition({}) == ""


# Choice of the slowest side state

@pytest.mark.parametrize("candidates, chosen", [
    ([(3.0, "first"), (1.0, "middle"), (2.0, "last")], "first"),
    ([(1.0, "first"), (2.0, "middle"), (3.0, "last")], "last"),
    ([(2.0, "first"), (1.0, "middle"), (2.0, "last")], "first"),
    ([(1.0, "only")], "only"),
], ids=["largest-first", "largest-last", "tie", "single"])
def test_slowest(candidates, chosen):
    assert combinational.slowest(candidates) == chosen


def test_slowest_empty():
    with pytest.raises(ValueError, match="no side state"):
        combinational.slowest([])


# Settle level

MARGIN = 0.1 * VDD


@pytest.mark.parametrize("rises, level, passes", [
    (False, MARGIN * (1 - 1e-6), True),
    (False, MARGIN * (1 + 1e-6), False),
    (False, -MARGIN * (1 - 1e-6), True),
    (False, -MARGIN * (1 + 1e-6), False),
    (True, VDD - MARGIN * (1 - 1e-6), True),
    (True, VDD - MARGIN * (1 + 1e-6), False),
    (True, VDD + MARGIN * (1 - 1e-6), True),
    (True, VDD + MARGIN * (1 + 1e-6), False),
], ids=["low-inside", "low-outside", "under-inside", "under-outside",
        "high-inside", "high-outside", "over-inside", "over-outside"])
def test_check_level(rises, level, passes):
    edge = Edge(1, not rises, rises, 0.0, 1e-9)
    if passes:
        combinational.check_level({"level1": level}, edge, VDD, "Y.A.0.0.0")
    else:
        with pytest.raises(MeasureError, match="Y.A.0.0.0: output at .* after edge 1"):
            combinational.check_level({"level1": level}, edge, VDD, "Y.A.0.0.0")


def test_check_level_nan():
    with pytest.raises(MeasureError):
        combinational.check_level({"level1": float("nan")}, Edge(1, True, True, 0.0, 1e-9), VDD, "Y.A.0.0.0")


# Edges and energy

def test_edges_negative_unate():
    first, second = combinational.edges(0.12, 1.0, "negative_unate")
    assert (first.input_rises, first.output_rises) == (True, False)
    assert (second.input_rises, second.output_rises) == (False, True)
    assert first.start == pytest.approx(0.1e-9)
    assert first.end == second.start == pytest.approx(0.1e-9 + 0.2e-9 + 1e-9)
    assert second.end == pytest.approx(0.1e-9 + 2 * (0.2e-9 + 1e-9))


def test_edge_energy():
    figures = {"charge1": -5e-14, "settled1": -1e-5}
    rising = Edge(1, False, True, 0.0, 1e-9)
    falling = Edge(1, True, False, 0.0, 1e-9)
    assert combinational.edge_energy(figures, falling, VDD, 0.01) == pytest.approx(1.2 * 4e-14)
    assert combinational.edge_energy(figures, rising, VDD, 0.01) == pytest.approx(1.2 * 4e-14 - 0.01e-12 * 1.44)


# Reduction of figures

SLEWS = [0.1, 0.2]
LOADS = [0.01, 0.02]


def split_cell() -> Cell:
    """One input driving a follower Y and an inverter Z."""
    return Cell("SPLIT", "combinational", ["A", "Y", "Z", "VDD", "VSS"], ["A"], ["Y", "Z"], Path("SPLIT.spice"),
                1.0, {"Y": Function("A"), "Z": Function("!A")}, list(SLEWS), list(LOADS), 1.0)


def delay(output: str, edge: int, slew: int, load: int) -> float:
    return (10 + 5 * (output == "Z") + 2 * edge + 3 * slew + load) * 1e-12


def split_figures(rising_input: dict, falling_input: dict) -> dict:
    """Figures for SPLIT; the input charges are given at the capacitance point only."""
    figures = {}
    for output in ("Y", "Z"):
        follows = output == "Y"
        for slew in range(len(SLEWS)):
            for load in range(len(LOADS)):
                point = slew == len(SLEWS) // 2 and load == 0
                figures[f"{output}.A.0.{slew}.{load}"] = {
                    "delay1": delay(output, 1, slew, load), "delay2": delay(output, 2, slew, load),
                    "slew1": delay(output, 1, slew, load) / 2, "slew2": delay(output, 2, slew, load) / 2,
                    "charge1": -5e-14, "charge2": -2e-14, "settled1": 0.0, "settled2": 0.0,
                    "input1": rising_input[output] if point else -9e-14,
                    "input2": falling_input[output] if point else 9e-14,
                    "level1": VDD if follows else 0.0, "level2": 0.0 if follows else VDD,
                }
    figures["leak.0"] = {"i(v_vdd)": -1e-10, "i(v_a)": 0.0}
    figures["leak.1"] = {"i(v_vdd)": -2e-10, "i(v_a)": -1e-11}
    return figures


CHARGES = [
    ({"Y": -3e-15, "Z": 2e-15}, {"Y": 1e-15, "Z": -4e-15}),
    ({"Y": 2e-15, "Z": -3e-15}, {"Y": -4e-15, "Z": 1e-15}),
]


@pytest.mark.parametrize("rising_input, falling_input", CHARGES, ids=["rise-first", "rise-last"])
def test_reduce_pin_capacitance(rising_input, falling_input):
    result = combinational.reduce(split_cell(), TYPICAL, split_figures(rising_input, falling_input))
    [pin] = result.inputs
    assert pin.name == "A"
    assert pin.rise_capacitance == pytest.approx(3e-15 / VDD / 1e-12)
    assert pin.fall_capacitance == pytest.approx(4e-15 / VDD / 1e-12)
    assert pin.max_transition == SLEWS[-1]


def test_reduce_tables():
    result = combinational.reduce(split_cell(), TYPICAL, split_figures(*CHARGES[0]))
    assert result.outputs == {"Y": "A", "Z": "!A"}
    assert result.max_capacitance == {"Y": LOADS[-1], "Z": LOADS[-1]}
    follower, inverter = result.arcs
    assert (follower.pin, follower.related, follower.sense) == ("Y", "A", "positive_unate")
    assert (inverter.pin, inverter.related, inverter.sense) == ("Z", "A", "negative_unate")
    for arc, rise_edge in ((follower, 1), (inverter, 2)):
        fall_edge = 3 - rise_edge
        for slew in range(len(SLEWS)):
            for load in range(len(LOADS)):
                rise = delay(arc.pin, rise_edge, slew, load) / 1e-9
                fall = delay(arc.pin, fall_edge, slew, load) / 1e-9
                assert arc.tables["cell_rise"][slew][load] == pytest.approx(rise)
                assert arc.tables["cell_fall"][slew][load] == pytest.approx(fall)
                assert arc.tables["rise_transition"][slew][load] == pytest.approx(rise / 2)
                assert arc.tables["fall_transition"][slew][load] == pytest.approx(fall / 2)


def test_reduce_energy():
    result = combinational.reduce(split_cell(), TYPICAL, split_figures(*CHARGES[0]))
    follower, inverter = result.arcs
    load = LOADS[1] * 1e-12 * VDD * VDD
    assert follower.energy["rise_power"][0][1] == pytest.approx(VDD * 5e-14 - load)
    assert follower.energy["fall_power"][0][1] == pytest.approx(VDD * 2e-14)
    assert inverter.energy["fall_power"][0][1] == pytest.approx(VDD * 5e-14)
    assert inverter.energy["rise_power"][0][1] == pytest.approx(VDD * 2e-14 - load)


def test_reduce_leakage():
    result = combinational.reduce(split_cell(), TYPICAL, split_figures(*CHARGES[0]))
    assert [state.when for state in result.leakage] == ["!A", "A"]
    assert result.leakage[0].power == pytest.approx(1.2e-10)
    assert result.leakage[1].power == pytest.approx(2.4e-10 + 1.2e-11)


def test_reduce_level_off_rail():
    figures = split_figures(*CHARGES[0])
    figures["Z.A.0.1.1"]["level2"] = 0.5
    with pytest.raises(MeasureError, match="Z.A.0.1.1: output at 0.500 V after edge 2"):
        combinational.reduce(split_cell(), TYPICAL, figures)


def test_reduce_input_drives_nothing():
    described = split_cell()
    described.inputs = ["A", "B"]
    described.ports = ["A", "B", "Y", "Z", "VDD", "VSS"]
    with pytest.raises(MeasureError, match="input B drives no output"):
        combinational.reduce(described, TYPICAL, split_figures(*CHARGES[0]))


# Planning

def test_plan_points():
    points = combinational.plan(split_cell(), TYPICAL)
    labels = [point.label for point in points]
    assert labels == [f"{output}.A.0.{slew}.{load}" for output in ("Y", "Z")
                      for slew in range(len(SLEWS)) for load in range(len(LOADS))] + ["leak.0", "leak.1"]


def test_plan_refuses_non_unate():
    described = Cell("XOR", "combinational", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"], Path("XOR.spice"),
                     1.0, {"Y": Function("A ^ B")}, list(SLEWS), list(LOADS), 1.0)
    with pytest.raises(MeasureError, match="A to Y is not unate"):
        combinational.plan(described, TYPICAL)
