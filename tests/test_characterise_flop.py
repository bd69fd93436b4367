"""Flop planner tests on made-up figures."""

import pytest

from conftest import CASES
from kodyn import verilog
from kodyn.characterise import cell, flop, liberty
from kodyn.characterise.combinational import ramp
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError, deck, moment
from kodyn.characterise.model import Arc, Constraint, Flop, InputPin, Leakage, Result

FOLDER = CASES / "characterise"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd
REFERENCE = {"r0_delay_q": 250e-12, "r0_delay_qn": 220e-12}


def load():
    return cell.load("DFF2", FOLDER / "cells", FOLDER / "extracted", FOLDER / "lef")


def search(kind: str):
    dut = load()
    frame = flop.constraint_frame(dut, 0.15, 0.15)
    return flop.SEARCHES[kind](dut, VDD, "D0", True, frame)


def capture(values: dict, trial, growth: float, level: bool = True):
    """A capture of 1 by bit 0 whose delays have grown by growth over the reference."""
    for role in ("q", "qn"):
        delay = REFERENCE[f"r0_delay_{role}"] * (1 + growth)
        values[f"b0_delay_{role}{trial}"] = delay
        values[f"b0_last_{role}{trial}"] = delay
        rising = level if role == "q" else not level
        values[f"b0_level_{role}{trial}"] = VDD if rising else 0.0


def trace(found, growth_at) -> dict:
    """A bisection as ngspice runs it, with the delay growth that growth_at gives for each offset."""
    values = {}
    low, high = found.passing, found.failing
    for trial in range(found.trials):
        offset = {0: found.passing, 1: found.failing}.get(trial, (low + high) / 2)
        growth = growth_at(offset)
        capture(values, trial, growth)
        passes = growth <= 0.1
        if trial > 1:
            low, high = (offset, high) if passes else (low, offset)
        values[f"b0_offset{trial}"] = offset
        values[f"b0_pass{trial}"] = 1.0 if passes else 0.0
    return values


def settle(found, values):
    dut = load()
    return flop.settle(dut, VDD, values, found, REFERENCE, ["D0"], lambda _: True, "test")


# Setup: growth rises as the data edge comes later; hold: as the return comes earlier

SETUP_EDGE = -61e-12
HOLD_EDGE = 21e-12


def setup_growth(offset):
    return 0.0 if offset < SETUP_EDGE - 100e-12 else 0.1 * (offset - SETUP_EDGE + 100e-12) / 100e-12


def hold_growth(offset):
    return 0.0 if offset > HOLD_EDGE + 100e-12 else 0.1 * (HOLD_EDGE + 100e-12 - offset) / 100e-12


@pytest.mark.parametrize("kind, growth, edge", [("setup", setup_growth, SETUP_EDGE), ("hold", hold_growth, HOLD_EDGE)])
def test_bisection_finds_ten_percent_growth(kind, growth, edge):
    found = search(kind)
    offset = settle(found, trace(found, growth))
    resolution = abs(found.failing - found.passing) / 2 ** found.steps
    assert offset == pytest.approx(edge, abs=resolution)

    # The figure is always on the passing side of the edge
    assert (offset <= edge) if kind == "setup" else (offset >= edge)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_that_never_fails_fails(kind):
    found = search(kind)
    with pytest.raises(MeasureError, match="found no failing point"):
        settle(found, trace(found, lambda offset: 0.0))


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_end_trial_failing_on_the_passing_side_fails(kind):
    found = search(kind)
    with pytest.raises(MeasureError, match="no passing point"):
        settle(found, trace(found, lambda offset: 0.5))


def test_trial_off_its_midpoint_fails():
    found = search("setup")
    values = trace(found, setup_growth)
    values["b0_offset5"] += 0.2 * abs(found.failing - found.passing) / 2 ** 3
    with pytest.raises(MeasureError, match="trial 5 ran at"):
        settle(found, values)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("growth, verdict", [(0.1 * (1 - 1e-4), True), (0.1 * (1 + 1e-3) + 1e-4, False)])
def test_pass_rule_at_ten_percent(kind, growth, verdict):
    values = {}
    capture(values, 3, growth)
    assert flop.passes(values, "b0", 3, REFERENCE, "r0", True, VDD) is verdict

    # The replay refuses a trace whose verdict ngspice decided the other way
    found = search(kind)
    traced = trace(found, setup_growth if kind == "setup" else hold_growth)
    capture(traced, 4, growth)
    traced["b0_pass4"] = 0.0 if verdict else 1.0
    with pytest.raises(MeasureError, match="ngspice decided trial 4"):
        settle(found, traced)


def test_wrong_final_level_fails():
    values = {}
    capture(values, 2, 0.0, level=False)
    assert not flop.passes(values, "b0", 2, REFERENCE, "r0", True, VDD)


def test_second_crossing_fails():
    values = {}
    capture(values, 2, 0.0)
    values["b0_last_qn2"] += 50e-12
    assert not flop.passes(values, "b0", 2, REFERENCE, "r0", True, VDD)


def test_failed_measure_fails():
    values = {}
    capture(values, 2, 0.0)
    values["b0_delay_q2"] = flop.NEVER
    assert not flop.passes(values, "b0", 2, REFERENCE, "r0", True, VDD)


# Plan

def test_plan_holds_every_point_once():
    dut = load()
    labels = [point.label for point in flop.plan(dut, TYPICAL)]
    assert len(labels) == len(set(labels))
    assert sum(label.startswith("arc.") for label in labels) == 5
    assert sum(label.startswith("idle.") for label in labels) == 5
    assert sum(label.startswith(("setup.", "hold.")) for label in labels) == 2 * 2 * 9
    assert sum(label.startswith("reference.") for label in labels) == 2 * 9 + 1
    assert sum(label.startswith("leak.") for label in labels) == 4
    assert labels.index("pulse.high") == labels.index(flop.PULSE_REFERENCE) + 1
    assert labels.index("pulse.low") == labels.index(flop.PULSE_REFERENCE) + 2

    # Each search reads the reference planned just before it
    for index, label in enumerate(labels):
        if label.startswith(("setup.", "hold.")):
            parts = label.split(".", 1)[1]
            before = [earlier for earlier in labels[:index] if earlier.startswith("reference.")]
            assert before[-1] == f"reference.{parts}"


@pytest.mark.parametrize("kind", flop.PULSES)
def test_pulse_search_at_its_slew(kind):
    dut = load()
    point = flop.pulse_point(dut, TYPICAL.vdd, kind)
    search = point.searches[0]
    full = ramp(flop.PULSE_SLEW_NS)
    print(f"pulse {kind}: ramp {full * 1e12:.0f} ps, search from {search.passing * 1e12:.0f} to {search.failing * 1e12:.0f} ps")
    assert search.full == pytest.approx(full)
    assert full < search.failing < search.passing
    assert search.passing - search.failing == pytest.approx(flop.PULSE_SPAN_NS * 1e-9)

    # Watch the capture after the longest pulse for a whole window
    assert point.stop > search.start + search.passing + full + flop.CONSTRAINT_WINDOW_NS * 1e-9


def test_leakage_states_cover_clock_data_and_stored_bits():
    found = flop.leakage_states(load())
    assert len(found) == 32
    assert list(found[5]) == ["CLK", "D0", "D1", "Q0", "Q1"]


# Liberty and Verilog

SLEWS = [0.02, 0.15, 1.0]
LOADS = [0.001, 0.03, 0.3]
GRID = [0.02, 0.15, 0.6]


def grid(base: float) -> list[list[float]]:
    return [[base + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)]


def result() -> Result:
    arcs = []
    for output in ("Q0", "QN0"):
        arc = Arc(output, "CLK", "non_unate", timing_type="rising_edge", slews=SLEWS, loads=LOADS)
        for name, base in (("cell_rise", 0.25), ("cell_fall", 0.22), ("rise_transition", 0.05),
                           ("fall_transition", 0.04)):
            arc.tables[name] = [[base + 0.1 * row + column for column in range(3)] for row in range(3)]
        arc.energy = {name: [[1e-14] * 3 for _ in range(3)] for name in ("rise_power", "fall_power")}
        arcs.append(arc)
    constraints = [Constraint("CLK", f"{kind}_rising", f"{way}_constraint", slews=GRID, related_slews=GRID,
                              values=grid(base))
                   for kind, way, base in (("setup", "rise", 0.05), ("setup", "fall", 0.07),
                                           ("hold", "rise", -0.02), ("hold", "fall", 0.01))]
    clock = InputPin("CLK", 0.002, 0.002, 1.0, clock=True, slews=SLEWS,
                     hidden={"rise_power": [1e-14] * 3, "fall_power": [1e-14] * 3},
                     constraints=[Constraint("CLK", "min_pulse_width", "rise_constraint", 0.12),
                                  Constraint("CLK", "min_pulse_width", "fall_constraint", 0.09)])
    data = InputPin("D0", 0.001, 0.001, 1.0, data=True, constraints=constraints)
    return Result("FF1", "flop", 20.0, TYPICAL.name, inputs=[clock, data], outputs={"Q0": "IQ0", "QN0": "IQN0"},
                  max_capacitance={"Q0": 0.3, "QN0": 0.3}, arcs=arcs, flops=[Flop("IQ0", "IQN0", "CLK", "D0")],
                  leakage=[Leakage("CLK & D0 & Q0", 4e-10), Leakage("!CLK & !D0 & !Q0", 3e-10)])


def library() -> liberty.Group:
    return liberty.parse(liberty.Writer(TYPICAL).write([result()]))


def test_liberty_of_a_flop():
    text = liberty.Writer(TYPICAL).write([result()])
    assert "clock to Q has grown by 10%" in text.splitlines()[1]
    group = library().one("cell", "FF1")
    (state,) = group.find("ff")
    assert state.names == ["IQ0", "IQN0"]
    assert state.attributes == {"clocked_on": "CLK", "next_state": "D0"}
    assert group.one("pin", "Q0").attributes["function"] == "IQ0"
    assert group.one("pin", "QN0").attributes["function"] == "IQN0"
    timing = group.one("pin", "Q0").one("timing")
    assert timing.attributes["timing_type"] == "rising_edge" and timing.attributes["timing_sense"] == "non_unate"
    pin = group.one("pin", "D0")
    assert pin.attributes["nextstate_type"] == "data"
    setup, hold = pin.find("timing")
    assert setup.attributes["timing_type"] == "setup_rising" and hold.attributes["timing_type"] == "hold_rising"
    found = liberty.table(setup.one("fall_constraint"))
    assert found.slews == GRID and found.loads == GRID
    assert found.values == [pytest.approx(row) for row in grid(0.07)]
    template = library().one("lu_table_template", setup.one("rise_constraint").names[0])
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"
    width = group.one("pin", "CLK").one("timing")
    assert width.attributes["timing_type"] == "min_pulse_width"
    assert liberty.scalar(width.one("rise_constraint")) == 0.12
    assert liberty.scalar(width.one("fall_constraint")) == 0.09


def test_specify_of_a_flop():
    lines = verilog.specify(library(), "FF1")

    # Delays at 50 ps and 10 fF: 0.25 + 0.1 * 0.03 / 0.13 + (0.01 - 0.001) / 0.029
    rise = 0.25 + 0.1 * 0.03 / 0.13 + 0.009 / 0.029
    fall = rise - 0.03
    assert lines[0] == f"    (posedge CLK => (Q0 +: D0)) = ({rise:.3f}, {fall:.3f});"
    assert lines[1] == f"    (posedge CLK => (QN0 -: D0)) = ({rise:.3f}, {fall:.3f});"

    # Setup and hold at 50 ps data and 50 ps clock slew: base + 0.01 * 0.03 / 0.13 + 0.001 * 0.03 / 0.13
    step = 0.011 * 0.03 / 0.13
    assert lines[2] == f"    $setuphold(posedge CLK, posedge D0, {0.05 + step:.3f}, {-0.02 + step:.3f});"
    assert lines[3] == f"    $setuphold(posedge CLK, negedge D0, {0.07 + step:.3f}, {0.01 + step:.3f});"
    assert lines[4:] == ["    $width(posedge CLK, 0.120);", "    $width(negedge CLK, 0.090);"]


def without(text: str, begin: int) -> str:
    """The Liberty with the group that starts at begin removed."""
    depth, position = 0, text.index("{", begin)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return text[:begin] + text[position:]


@pytest.mark.parametrize("start, message", [
    ("hold_rising", "needs setup_rising and hold_rising"),
    ("fall_constraint (constraint", "holds no fall_constraint"),
])
def test_flop_liberty_with_a_missing_table_fails(start, message):
    text = liberty.Writer(TYPICAL).write([result()])
    if start == "hold_rising":
        begin = text.rindex("timing () {", 0, text.index("timing_type : hold_rising"))
    else:
        begin = text.index(start)
    text = without(text, begin)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.specify(liberty.parse(text), "FF1")


# Leakage and arc energy on made-up figures

def leakage_figures(drift: float = 0.0, level: bool = True) -> dict:
    """Figures of every leakage transient: 1 nA from VDD in every state, with the end reading moved by drift."""
    dut = load()
    states = flop.leakage_states(dut)
    figures = {}
    for group, members in enumerate(flop.leakage_groups(dut)):
        values = figures.setdefault(flop.leakage_label(group), {})
        for index, number_ in enumerate(members):
            state = states[number_]
            for pin in ("VDD", *dut.driven):
                values[f"i_{pin.lower()}_middle{index}"] = -1e-9 if pin == "VDD" else 0.0
                values[f"i_{pin.lower()}_end{index}"] = -1e-9 * (1 + drift) if pin == "VDD" else 0.0
            for pin, (q, qn) in dut.bits.items():
                values[f"v_{q.lower()}{index}"] = VDD if state[q] == level else 0.0
                values[f"v_{qn.lower()}{index}"] = 0.0 if state[q] == level else VDD
    return figures


def test_leakage_of_every_state():
    found = flop.leakage(load(), VDD, leakage_figures())
    assert len(found) == 32
    assert all(item.power == pytest.approx(1.2e-9) for item in found)
    assert found[5].when == flop.condition(flop.leakage_states(load())[5])


@pytest.mark.parametrize("drift, fails", [(0.019, False), (0.021, True)])
def test_leakage_that_has_not_settled_fails(drift, fails):
    figures = leakage_figures(drift)
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            flop.leakage(load(), VDD, figures)
    else:
        flop.leakage(load(), VDD, figures)


def test_leakage_with_a_lost_bit_fails():
    with pytest.raises(MeasureError, match="expected"):
        flop.leakage(load(), VDD, leakage_figures(level=False))


def test_arc_energy_gives_each_bit_the_idle_clock_whole():
    dut = load()
    capture = flop.arc_captures(dut)[0][0]
    span = capture.end - capture.start
    values = {"charge1": -50e-15, "settled1": -1e-9}
    total = -VDD * (-50e-15 + 1e-9 * span) - 2 * 0.01e-12 * VDD * VDD
    idle = 8e-15
    assert flop.arc_energy(dut, values, capture, VDD, 0.01, idle) == pytest.approx(idle + (total - idle) / 2)


def test_search_points_run_at_their_own_tolerance():
    dut = load()
    points = [point for point in flop.plan(dut, TYPICAL)
              if point.label in ("arc.0", "reference.rise.0.0", "setup.rise.0.0", "idle.0")]
    text = deck(dut, TYPICAL, points)
    options = [line for line in text.splitlines() if line.startswith("option reltol")]
    assert options == [f"option reltol={flop.SEARCH_RELTOL:g}", "option reltol=0.0001"]
    assert text.index(options[0]) < text.index("reference.rise.0.0") < text.index(options[1]) < text.index("idle.0")


@pytest.mark.parametrize("time, text", [(2.56666666e-9, "2.56667e-09"), (3.5000325e-4, "0.00035000325")])
def test_long_hold_times_keep_their_picoseconds(time, text):
    assert moment(time) == text
