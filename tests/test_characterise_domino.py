"""Domino planner tests on made-up figures."""

import re

import pytest

from conftest import CASES
from kodyn import verilog
from kodyn.characterise import bias, cell, domino, liberty
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import PROBE, MeasureError, Point, deck, read_figures
from kodyn.characterise.logic import Function

FOLDER = CASES / "characterise"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd
BOUNDARY = 0.3e-9


def load(name="DOM2"):
    return cell.load(name, FOLDER / "cells", FOLDER / "extracted", FOLDER / "lef")


def trace(search, boundary: float) -> dict:
    """A bisection as ngspice runs it, passing at or before the boundary."""
    found = {}
    low, high = search.passing, search.failing
    for trial in range(search.trials):
        offset = {0: search.passing, 1: search.failing}.get(trial, (low + high) / 2)
        passes = offset <= boundary
        if trial > 1:
            low, high = (offset, high) if passes else (low, offset)
        found[f"offset{trial}"] = offset
        found[f"{search.figure}{trial}"] = VDD if passes else 0.0
    return found


def fake(dut, delays=None) -> dict:
    """Figures for every point of the plan: a working gate with delays that can be set per label."""
    delays = delays or {}
    figures = {}
    for point in domino.plan(dut, TYPICAL):
        values = {}
        label = point.label
        if point.searches:
            values = trace(point.searches[0], BOUNDARY)
        elif label.startswith("leak."):
            for name in point.figures:
                values[name] = -1e-10
            for end, clock in domino.ENDS.items():
                state = domino.leakage_states(domino.Roles(dut, "Y"))
                side = dict(state)[label.removeprefix("leak.")]
                values[f"v_y_{end}"] = VDD if dut.functions["Y"]({**side, "CLK": clock}) else 0.0
        else:
            for name in point.figures:
                kind, number = re.fullmatch(r"([a-z]+)(\d)", name).groups()
                values[name] = {"delay": 0.5e-9, "slew": 0.1e-9, "charge": -2e-14, "input": 2.4e-15,
                                "settled": -1e-9, "least": VDD}[kind] if kind != "level" else 0.0
            if "level2" in values:
                values["level2"] = VDD
            values["delay1"] = delays.get(label, values.get("delay1"))
        figures[label] = {name: value for name, value in values.items() if value is not None}
    return figures


def clock_label(side: str) -> str:
    return domino.clock_label("Y", side, 1, 1)


# Plan

def test_plan_covers_every_arc_and_check():
    points = domino.plan(load(), TYPICAL)
    labels = [point.label for point in points]
    assert sum(label.startswith("Y.clock.") for label in labels) == 3 * 9
    assert sum(re.fullmatch(r"Y\.A\d\.\d\.\d", label) is not None for label in labels) == 2 * 9
    assert labels.count("setup.Y.A0") == 1 and labels.count("setup.Y.A1") == 1
    assert sum(label.startswith("leak.") for label in labels) == 4
    assert labels[-1] == "bias.VREF" and points[-1].probe


def test_clock_states_are_each_input_alone_and_all():
    roles = domino.Roles(load(), "Y")
    assert roles.rest is True and roles.precharged is True
    assert roles.evaluating() == [("A0", {"A0": False, "A1": True}), ("A1", {"A0": True, "A1": False}),
                                  ("all", {"A0": False, "A1": False})]


@pytest.mark.parametrize("function, message", [
    ("A0 & A1", "moves while CLK is low"),
    ("!CLK | (A0 ^ A1)", "no single rest state"),
    ("CLK & (A0 | A1)", "low in pre-charge"),
])
def test_outputs_that_are_no_domino_fail(function, message):
    dut = load()
    dut.functions["Y"] = Function(function)
    with pytest.raises(MeasureError, match=message):
        domino.plan(dut, TYPICAL)


# Reduce

def test_reduce_writes_arcs_setup_and_leakage():
    dut = load()
    result = domino.reduce(dut, TYPICAL, fake(dut))
    clock, first, second = result.arcs
    assert (clock.related, clock.sense, clock.timing_type) == ("CLK", "negative_unate", "combinational")
    assert (first.related, first.sense, first.timing_type) == ("A0", "positive_unate", "combinational_fall")
    assert set(first.tables) == {"cell_fall", "fall_transition"} and set(first.energy) == {"fall_power"}
    assert clock.tables["cell_fall"][1][1] == pytest.approx(0.5)

    # Setup within one bisection step of the made-up boundary
    pins = {pin.name: pin for pin in result.inputs}
    resolution = (domino.SEARCH_STEPS and (dut.window + 1.0) / 2 ** domino.SEARCH_STEPS)
    (check,) = pins["A0"].constraints
    assert (check.related, check.timing_type, check.table) == ("CLK", "setup_rising", "rise_constraint")
    assert check.value == pytest.approx(-BOUNDARY * 1e9, abs=resolution)
    assert check.value >= -BOUNDARY * 1e9
    assert pins["CLK"].clock and set(pins["CLK"].hidden) == {"rise_power", "fall_power"}
    assert [pin.name for pin in result.inputs] == ["A0", "A1", "CLK", "VREF"]
    assert pins["VREF"].rise_capacitance == pytest.approx(2.4e-15 / VDD / 1e-12)
    assert len(result.leakage) == 8
    assert result.leakage[1].when == "CLK & A0 & A1"


@pytest.mark.parametrize("slow, fast", [("A0", "A1"), ("A1", "A0"), ("all", "A0"), ("A1", "all")])
def test_clock_arc_takes_the_slowest_side_state(slow, fast):
    dut = load()
    figures = fake(dut, {clock_label(slow): 0.9e-9, clock_label(fast): 0.7e-9})
    result = domino.reduce(dut, TYPICAL, figures)
    assert result.arcs[0].tables["cell_fall"][1][1] == pytest.approx(0.9)


def test_unsettled_output_fails():
    dut = load()
    figures = fake(dut)
    figures[clock_label("A1")]["level1"] = 0.3 * VDD
    with pytest.raises(MeasureError, match="expected 0.000 V"):
        domino.reduce(dut, TYPICAL, figures)


def test_flipped_hold_state_fails():
    dut = load()
    figures = fake(dut)
    figures["leak.rest"]["v_y_high"] = 0.05
    with pytest.raises(MeasureError, match="leak.rest at CLK high"):
        domino.reduce(dut, TYPICAL, figures)


def test_idle_cycle_that_evaluates_fails():
    dut = load()
    figures = fake(dut)
    figures["idle.Y.2"]["least1"] = 0.85 * VDD
    with pytest.raises(MeasureError, match="fell to 1.020 V with every input at rest"):
        domino.reduce(dut, TYPICAL, figures)


# Setup bisection

def search():
    dut = load()
    return domino.setup_point(dut, VDD, domino.Roles(dut, "Y"), "Y", "A0").searches[0]


def test_bisection_that_never_fails_fails():
    values = trace(search(), 1.0)
    with pytest.raises(MeasureError, match="found no failing point"):
        domino.settle(values, search(), "setup.Y.A0")


def test_bisection_failing_at_the_early_end_fails():
    values = trace(search(), -2e-9)
    with pytest.raises(MeasureError, match="no passing point"):
        domino.settle(values, search(), "setup.Y.A0")


def test_bisection_just_past_the_threshold_fails_its_trial():
    found = search()
    values = trace(found, BOUNDARY)
    assert domino.settle(values, found, "setup.Y.A0") <= BOUNDARY

    # A figure just under the threshold at the early end is a failure
    values["least0"] = found.threshold - 1e-6
    with pytest.raises(MeasureError, match="no passing point"):
        domino.settle(values, found, "setup.Y.A0")


def test_bisection_off_its_midpoint_fails():
    found = search()
    values = trace(found, BOUNDARY)
    values["offset4"] += 0.2 * (found.failing - found.passing) / 4
    with pytest.raises(MeasureError, match="trial 4 ran at"):
        domino.settle(values, found, "setup.Y.A0")


def test_missing_trial_fails():
    found = search()
    point = Point("setup.Y.A0", {}, searches=[found])
    lines = [f"kodyn: setup.Y.A0 {name} = {value}" for name, value in trace(found, BOUNDARY).items()
             if name != "least7"]
    with pytest.raises(MeasureError, match="no value for least7"):
        read_figures("\n".join(lines), [point])


# Deck

def test_deck_loads_the_probe_after_the_main_points(tmp_path):
    dut = load()
    points = domino.plan(dut, TYPICAL)
    text = deck(dut, TYPICAL, points, pdk_root=FOLDER / "kits" / "typical")
    assert "xref vref vdd_fixture vss REF2" in text
    assert text.count(f"source {PROBE}") == 1
    assert text.index(f"source {PROBE}") > text.rindex("leak.all")
    assert text.count("let offset = ($low + $high) / 2") == 2 * domino.SEARCH_STEPS
    with pytest.raises(MeasureError, match="follows the bias points"):
        deck(dut, TYPICAL, points + points[:1], pdk_root=FOLDER / "kits" / "typical")


# Liberty and Verilog

def test_liberty_and_specify_of_a_domino_cell():
    dut = load()
    result = domino.reduce(dut, TYPICAL, fake(dut))
    library = liberty.parse(liberty.Writer(TYPICAL).write([result]))
    group = library.one("cell", "DOM2")
    assert group.one("pin", "CLK").attributes["clock"] == "true"
    setup = group.one("pin", "A0").one("timing")
    assert setup.attributes["timing_type"] == "setup_rising"
    assert liberty.scalar(setup.one("rise_constraint")) == pytest.approx(result.inputs[0].constraints[0].value, abs=1e-5)

    lines = verilog.specify(library, "DOM2")
    assert lines[0].startswith("    (CLK => Y) = (")
    assert "    (negedge A0 => (Y : A0)) = 0.500;" in lines
    assert any(re.fullmatch(r"    \$setup\(posedge A1, posedge CLK, -0\.\d{3}\);", line) for line in lines)


def test_bias_cell_output_has_no_function():
    dut = load("REF2")
    result = bias.reduce(dut, TYPICAL, {"leak.0": {"i(v_vdd)": -1e-9}})
    group = liberty.parse(liberty.Writer(TYPICAL).write([result])).one("cell", "REF2")
    pin = group.one("pin", "VREF")
    assert pin.attributes["direction"] == "output" and "function" not in pin.attributes
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(1200.0)
