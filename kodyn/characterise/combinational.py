"""Combinational arcs, pin capacitance, energy and leakage."""

from dataclasses import dataclass

from kodyn.characterise.cell import Cell
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError, Point, number, source
from kodyn.characterise.logic import condition, sensitising, states
from kodyn.characterise.model import Arc, InputPin, Leakage, Result

NS = 1e-9
PF = 1e-12

# Thresholds as shares of VDD
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Input edge starts after this settle time, and the run ends a little after the last window
START_NS = 0.1
TAIL_NS = 0.01

# Time steps per input ramp, and the largest step
STEPS_PER_RAMP = 20
STEP_MAX = 5e-12


@dataclass
class Edge:
    """One input edge of a transient point and what it makes the output do."""

    number: int
    input_rises: bool
    output_rises: bool
    start: float
    end: float


def ramp(slew_ns: float) -> float:
    """Full 0 to 100% time of a straight ramp with this 20 to 80% slew, in s."""
    return slew_ns * NS / (SLEW_HIGH - SLEW_LOW)


def edges(slew_ns: float, window_ns: float, sense: str) -> list[Edge]:
    full = ramp(slew_ns)
    start = START_NS * NS
    second = start + full + window_ns * NS
    end = second + full + window_ns * NS
    negative = sense == "negative_unate"
    return [
        Edge(1, True, not negative, start, second),
        Edge(2, False, negative, second, end),
    ]


def crossing(direction: bool) -> str:
    return "rise" if direction else "fall"


def measures(pin: str, output: str, vdd: float, edge: Edge) -> list[str]:
    k = edge.number
    pin, output = pin.lower(), output.lower()
    way_in, way_out = crossing(edge.input_rises), crossing(edge.output_rises)
    first, last = (SLEW_LOW, SLEW_HIGH) if edge.output_rises else (SLEW_HIGH, SLEW_LOW)
    start, end = number(edge.start), number(edge.end)
    middle = number(DELAY * vdd)
    return [
        f"delay{k} trig v({pin}) val={middle} {way_in}=1 td={start} targ v({output}) val={middle} {way_out}=1 td={start}",
        f"slew{k} trig v({output}) val={number(first * vdd)} {way_out}=1 td={start}"
        f" targ v({output}) val={number(last * vdd)} {way_out}=1 td={start}",
        f"charge{k} integ i({source('VDD')}) from={start} to={end}",
        f"input{k} integ i({source(pin)}) from={start} to={end}",
        f"settled{k} find i({source('VDD')}) at={end}",
        f"level{k} find v({output}) at={end}",
    ]


FIGURES = ("delay", "slew", "charge", "input", "settled", "level")


def volts(value: bool, vdd: float) -> float:
    return vdd if value else 0.0


def middle(values: list[float]) -> float:
    return values[len(values) // 2]


def level(value: bool, vdd: float) -> list[tuple[float, float]]:
    volts = vdd if value else 0.0
    return [(0.0, volts), (1.0, volts)]


def transient(cell: Cell, vdd: float, output: str, pin: str, side: dict, sense: str,
              slew: float, load: float, label: str) -> Point:
    steps = edges(slew, cell.window, sense)
    full = ramp(slew)
    waveform = [(0.0, 0.0), (steps[0].start, 0.0), (steps[0].start + full, vdd),
                (steps[1].start, vdd), (steps[1].start + full, 0.0)]
    waveforms = {pin: waveform, **{name: level(value, vdd) for name, value in side.items()}}
    loads = {name: cell.loads[0] * PF for name in cell.outputs}
    loads[output] = load * PF
    step = min(full / STEPS_PER_RAMP, STEP_MAX)
    point = Point(label, waveforms, loads, stop=steps[1].end + TAIL_NS * NS, step=step)
    for edge in steps:
        point.measures += measures(pin, output, vdd, edge)
        point.figures += [f"{name}{edge.number}" for name in FIGURES]
    return point


def leakage_points(cell: Cell, vdd: float) -> list[Point]:
    points = []
    for number, state in enumerate(states(cell.inputs)):
        waveforms = {name: level(value, vdd) for name, value in state.items()}
        figures = [f"i({source(port)})" for port in ("VDD", *cell.inputs)]
        points.append(Point(f"leak.{number}", waveforms, figures=figures))
    return points


def arc_label(output: str, pin: str, side: int, slew: int, load: int) -> str:
    return f"{output}.{pin}.{side}.{slew}.{load}"


def side_states(cell: Cell, output: str, pin: str) -> list[tuple[dict[str, bool], str]]:
    """Side states in which the output follows the pin, all of one sense."""
    function = cell.functions[output]
    found = sensitising(function, [name for name in cell.inputs if name in function.pins], pin)
    if len({sense for _, sense in found}) != 1:
        raise MeasureError(f"{cell.name}: {pin} to {output} is not unate; no planner for it yet")
    return found


def plan(cell: Cell, corner: Corner) -> list[Point]:
    points = []
    for output, function in cell.functions.items():
        for pin in function.pins:
            found = side_states(cell, output, pin)
            for side_number, (side, sense) in enumerate(found):
                for slew_number, slew in enumerate(cell.slews):
                    for load_number, load in enumerate(cell.loads):
                        label = arc_label(output, pin, side_number, slew_number, load_number)
                        points.append(transient(cell, corner.vdd, output, pin, side, sense, slew, load, label))
    return points + leakage_points(cell, corner.vdd)


def slowest(candidates: list[tuple[float, object]]):
    """The payload of the largest delay; the first one on a tie."""
    if not candidates:
        raise ValueError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best[1]


def edge_energy(figures: dict, edge: Edge, vdd: float, load: float) -> float:
    """Internal energy of one edge in J: supply energy less leakage and the load's CV2."""
    number = edge.number
    duration = edge.end - edge.start
    energy = -vdd * (figures[f"charge{number}"] - figures[f"settled{number}"] * duration)
    if edge.output_rises:
        energy -= load * PF * vdd * vdd
    return energy


def check_level(figures: dict, edge: Edge, vdd: float, label: str):
    """The output must settle within 10% of the rail that the function gives."""
    value = figures[f"level{edge.number}"]
    target = vdd if edge.output_rises else 0.0
    if not abs(value - target) <= 0.1 * vdd:
        raise MeasureError(f"{label}: output at {value:.3f} V after edge {edge.number}, expected {target:.3f} V")


def reduce(cell: Cell, corner: Corner, figures: dict[str, dict[str, float]]) -> Result:
    vdd = corner.vdd
    result = Result(cell.name, cell.kind, cell.area, corner.name)
    rise_charge: dict[str, list[float]] = {pin: [] for pin in cell.inputs}
    fall_charge: dict[str, list[float]] = {pin: [] for pin in cell.inputs}

    for output, function in cell.functions.items():
        result.outputs[output] = function.text
        result.max_capacitance[output] = cell.loads[-1]
        for pin in function.pins:
            found = side_states(cell, output, pin)
            sense = found[0][1]
            arc = Arc(output, pin, sense, slews=list(cell.slews), loads=list(cell.loads))
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                arc.tables[name] = [[0.0] * len(cell.loads) for _ in cell.slews]
            for name in ("rise_power", "fall_power"):
                arc.energy[name] = [[0.0] * len(cell.loads) for _ in cell.slews]

            for slew_number, slew in enumerate(cell.slews):
                for load_number, load in enumerate(cell.loads):
                    steps = edges(slew, cell.window, sense)
                    for edge in steps:
                        candidates = []
                        for side_number in range(len(found)):
                            label = arc_label(output, pin, side_number, slew_number, load_number)
                            values = figures[label]
                            check_level(values, edge, vdd, label)
                            candidates.append((values[f"delay{edge.number}"], values))
                        values = slowest(candidates)
                        way = "rise" if edge.output_rises else "fall"
                        arc.tables[f"cell_{way}"][slew_number][load_number] = values[f"delay{edge.number}"] / NS
                        arc.tables[f"{way}_transition"][slew_number][load_number] = values[f"slew{edge.number}"] / NS
                        arc.energy[f"{way}_power"][slew_number][load_number] = edge_energy(values, edge, vdd, load)
                        if slew_number == len(cell.slews) // 2 and load_number == 0:
                            charges = rise_charge if edge.input_rises else fall_charge
                            charges[pin].append(abs(values[f"input{edge.number}"]))
            result.arcs.append(arc)

    # Pin capacitance as charge over swing
    for pin in cell.inputs:
        if not rise_charge[pin] or not fall_charge[pin]:
            raise MeasureError(f"{cell.name}: input {pin} drives no output, so no capacitance was measured")
        result.inputs.append(InputPin(pin, max(rise_charge[pin]) / vdd / PF, max(fall_charge[pin]) / vdd / PF,
                                      cell.slews[-1]))

    # Leakage per input state, every source's power
    for number, state in enumerate(states(cell.inputs)):
        values = figures[f"leak.{number}"]
        power = -vdd * values[f"i({source('VDD')})"]
        power -= sum((vdd if state[pin] else 0.0) * values[f"i({source(pin)})"] for pin in cell.inputs)
        result.leakage.append(Leakage(condition(state), power))
    return result
