"""Domino arcs, input setup, pin capacitance, energy and leakage."""

from kodyn.characterise.cell import Cell
from kodyn.characterise.combinational import (FIGURES, NS, PF, START_NS, TAIL_NS, Edge,
                                              check_level, edge_energy, edges, level, measures, middle, ramp, slowest,
                                              volts)
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError, Point, Search, number, probe_pin, replay, source
from kodyn.characterise.logic import condition, states
from kodyn.characterise.model import Arc, Constraint, InputPin, Leakage, Result

# Settle time after an edge that moves no output
SETTLE_NS = 1.0

# Largest time step; against 1.7 ps steps it moved a CLK to Y delay by 0.3 ps and a slew by 1%
STEP = 20e-12

# Input setup: the latest input edge, against the clock's 50% point, at which the output stays within
# 10% of its pre-charged rail through an evaluate phase of EVALUATE_NS, found by a fixed count of bisection
# steps. A leg that turns off late leaves node A low, and M2 mirrors its slow recovery into DYN for tens of
# nanoseconds, so a short evaluate would pass an input that makes a longer one fail. Near the boundary the
# time at which Y switches moves by tens of nanoseconds with small changes in the run, so each trial
# watches Y for twice the stated phase. Only the output's lowest level matters, so the step is coarse.
EARLY_NS = -1.0
EVALUATE_NS = 100.0
WATCH_NS = 2 * EVALUATE_NS
SEARCH_STEPS = 12
SEARCH_STEP = 1e-9
RAIL_SHARE = 0.1

# Leakage states are reached by a sweep of the clock, because the hold state is bistable
SWEEP_STEPS = 60


class Roles:
    """The clock, the rest state of the data inputs and the states that evaluate."""

    def __init__(self, cell: Cell, output: str):
        function = cell.functions[output]
        clock = cell.clock
        data = cell.data

        # Require a constant output during pre-charge
        precharged = {function({**state, clock: False}) for state in states(data)}
        if len(precharged) != 1:
            raise MeasureError(f"{cell.name}: {output} moves while {clock} is low, so it is no domino output")
        self.precharged = precharged.pop()
        if not self.precharged:
            raise MeasureError(f"{cell.name}: {output} is low in pre-charge; no planner for that domino form yet")

        # Find the one corner state in which evaluate moves nothing
        rests = [value for value in (True, False)
                 if function({**{pin: value for pin in data}, clock: True}) == self.precharged]
        if len(rests) != 1:
            raise MeasureError(f"{cell.name}: {output} has no single rest state of its inputs")
        self.rest = rests[0]
        self.clock = clock
        self.data = data
        self.function = function

    def state(self, active: list[str]) -> dict[str, bool]:
        return {pin: (not self.rest) if pin in active else self.rest for pin in self.data}

    def evaluating(self) -> list[tuple[str, dict[str, bool]]]:
        """Each input active alone, then every input active, named for labels."""
        found = [(pin, self.state([pin])) for pin in self.data] + [("all", self.state(self.data))]
        for name, state in found:
            if self.function({**state, self.clock: True}) == self.precharged:
                raise MeasureError(f"state {name} of {', '.join(self.data)} does not evaluate")
        return found


# Clock arcs

def clock_label(output: str, side: str, slew: int, load: int) -> str:
    return f"{output}.clock.{side}.{slew}.{load}"


def clock_point(cell: Cell, vdd: float, output: str, state: dict, slew: float, load: float, label: str) -> Point:
    steps = edges(slew, cell.window, "negative_unate")
    full = ramp(slew)
    waveforms = {pin: level(value, vdd) for pin, value in state.items()}
    waveforms[cell.clock] = [(0.0, 0.0), (steps[0].start, 0.0), (steps[0].start + full, vdd),
                             (steps[1].start, vdd), (steps[1].start + full, 0.0)]
    point = Point(label, waveforms, {output: load * PF}, stop=steps[1].end + TAIL_NS * NS, step=STEP)
    for edge in steps:
        point.measures += measures(cell.clock, output, vdd, edge)
        point.figures += [f"{name}{edge.number}" for name in FIGURES]
    return point


# Input arcs

def input_label(output: str, pin: str, slew: int, load: int) -> str:
    return f"{output}.{pin}.{slew}.{load}"


def input_edges(cell: Cell, roles: Roles, slew: float) -> tuple[float, Edge, Edge]:
    """Evaluate starts first; the input then turns its leg on, and turns it off again in pre-charge."""
    clock_full = ramp(middle(cell.slews))
    full = ramp(slew)
    start = START_NS * NS + clock_full + SETTLE_NS * NS
    active = Edge(1, not roles.rest, not roles.precharged, start, start + full + cell.window * NS)
    again = active.end + clock_full + cell.window * NS
    rest = Edge(2, roles.rest, roles.precharged, again, again + full + SETTLE_NS * NS)
    return clock_full, active, rest


def input_point(cell: Cell, vdd: float, roles: Roles, output: str, pin: str, slew: float, load: float,
                label: str, capacitance: bool) -> Point:
    clock_full, active, rest = input_edges(cell, roles, slew)
    full = ramp(slew)
    side = {name: level(value, vdd) for name, value in roles.state([]).items()}
    clock = [(0.0, 0.0), (START_NS * NS, 0.0), (START_NS * NS + clock_full, vdd)]
    moving = [(0.0, volts(roles.rest, vdd)), (active.start, volts(roles.rest, vdd)),
              (active.start + full, volts(not roles.rest, vdd))]
    stop = active.end
    if capacitance:
        clock += [(active.end, vdd), (active.end + clock_full, 0.0)]
        moving += [(rest.start, volts(not roles.rest, vdd)), (rest.start + full, volts(roles.rest, vdd))]
        stop = rest.end
    point = Point(label, {**side, cell.clock: clock, pin: moving}, {output: load * PF},
                  stop=stop + TAIL_NS * NS, step=STEP)
    point.measures += measures(pin, output, vdd, active)
    point.figures += [f"{name}1" for name in FIGURES]
    if capacitance:
        point.measures += [f"input2 integ i({source(pin)}) from={number(rest.start)} to={number(rest.end)}",
                           f"level2 find v({output.lower()}) at={number(rest.end)}"]
        point.figures += ["input2", "level2"]
    return point


# Clock edges that move no output

def idle_edges(slew: float) -> list[Edge]:
    full = ramp(slew)
    start = START_NS * NS
    second = start + full + SETTLE_NS * NS
    return [Edge(1, True, False, start, second), Edge(2, False, False, second, second + full + SETTLE_NS * NS)]


def idle_point(cell: Cell, vdd: float, roles: Roles, output: str, slew: float, label: str) -> Point:
    steps = idle_edges(slew)
    full = ramp(slew)
    waveforms = {pin: level(value, vdd) for pin, value in roles.state([]).items()}
    waveforms[cell.clock] = [(0.0, 0.0), (steps[0].start, 0.0), (steps[0].start + full, vdd),
                             (steps[1].start, vdd), (steps[1].start + full, 0.0)]
    point = Point(label, waveforms, {output: cell.loads[0] * PF}, stop=steps[1].end + TAIL_NS * NS,
                  step=STEP)
    for edge in steps:
        start, end = number(edge.start), number(edge.end)
        point.measures += [
            f"charge{edge.number} integ i({source('VDD')}) from={start} to={end}",
            f"input{edge.number} integ i({source(cell.clock)}) from={start} to={end}",
            f"settled{edge.number} find i({source('VDD')}) at={end}",
            f"least{edge.number} min v({output.lower()}) from={start} to={end}",
        ]
        point.figures += [f"{name}{edge.number}" for name in ("charge", "input", "settled", "least")]
    return point


# Bias pin capacitance, on the probe copy

def bias_point(cell: Cell, vdd: float, pin: str) -> Point:
    steps = idle_edges(middle(cell.slews))
    full = ramp(middle(cell.slews))
    name = probe_pin(pin)
    waveform = [(0.0, 0.0), (steps[0].start, 0.0), (steps[0].start + full, vdd),
                (steps[1].start, vdd), (steps[1].start + full, 0.0)]
    point = Point(f"bias.{pin}", {name: waveform}, stop=steps[1].end + TAIL_NS * NS, step=STEP, probe=True)
    for edge in steps:
        point.measures.append(f"input{edge.number} integ i({source(name)}) from={number(edge.start)}"
                              f" to={number(edge.end)}")
        point.figures.append(f"input{edge.number}")
    return point


# Input setup against the evaluate edge

def setup_label(output: str, pin: str) -> str:
    return f"setup.{output}.{pin}"


def setup_search(cell: Cell, vdd: float, roles: Roles, pin: str) -> Search:
    """The bisection of one input, whose zero offset puts its 50% point on the clock's."""
    full = ramp(middle(cell.slews))
    clock_start = START_NS * NS + full - EARLY_NS * NS
    before, after = volts(not roles.rest, vdd), volts(roles.rest, vdd)
    return Search(pin, clock_start, full, before, after, EARLY_NS * NS, cell.window * NS, SEARCH_STEPS, "least",
                  (1 - RAIL_SHARE) * vdd)


def setup_point(cell: Cell, vdd: float, roles: Roles, output: str, pin: str) -> Point:
    search = setup_search(cell, vdd, roles, pin)
    clock_start = search.start
    stop = clock_start + search.full / 2 + WATCH_NS * NS
    waveforms = {name: level(value, vdd) for name, value in roles.state([]).items()}
    waveforms[cell.clock] = [(0.0, 0.0), (clock_start, 0.0), (clock_start + search.full, vdd)]
    point = Point(setup_label(output, pin), waveforms, {output: cell.loads[0] * PF}, stop=stop, step=SEARCH_STEP,
                  searches=[search])
    point.measures = [f"least min v({output.lower()}) from={number(clock_start)} to={number(stop)}"]
    return point


def settle(values: dict, search: Search, label: str) -> float:
    """Replay the bisection that ngspice ran; the latest passing offset in s."""
    return replay(values, search, label, lambda trial: values[f"{search.figure}{trial}"] >= search.threshold)


# Leakage

def leakage_label(name: str) -> str:
    return f"leak.{name}"


ENDS = {"low": False, "high": True}


def leakage_point(cell: Cell, vdd: float, output: str, name: str, state: dict) -> Point:
    step = vdd / SWEEP_STEPS
    point = Point(leakage_label(name), {pin: level(value, vdd) for pin, value in state.items()},
                  sweep=f"{source(cell.clock)} 0 {number(vdd + step / 2)} {number(step)}")
    for end, value in ENDS.items():
        at = number(volts(value, vdd))
        for pin in ("VDD", *cell.driven):
            point.measures.append(f"i_{pin.lower()}_{end} find i({source(pin)}) at={at}")
            point.figures.append(f"i_{pin.lower()}_{end}")
        point.measures.append(f"v_{output.lower()}_{end} find v({output.lower()}) at={at}")
        point.figures.append(f"v_{output.lower()}_{end}")
    return point


def leakage_states(roles: Roles) -> list[tuple[str, dict]]:
    return [("rest", roles.state([]))] + roles.evaluating()


# Plan and reduce

def plan(cell: Cell, corner: Corner) -> list[Point]:
    vdd = corner.vdd
    points = []
    for output in cell.outputs:
        roles = Roles(cell, output)
        for side, state in roles.evaluating():
            for slew_number, slew in enumerate(cell.slews):
                for load_number, load in enumerate(cell.loads):
                    label = clock_label(output, side, slew_number, load_number)
                    points.append(clock_point(cell, vdd, output, state, slew, load, label))
        for pin in cell.data:
            for slew_number, slew in enumerate(cell.slews):
                for load_number, load in enumerate(cell.loads):
                    capacitance = slew_number == len(cell.slews) // 2 and load_number == 0
                    label = input_label(output, pin, slew_number, load_number)
                    points.append(input_point(cell, vdd, roles, output, pin, slew, load, label, capacitance))
            points.append(setup_point(cell, vdd, roles, output, pin))
        for slew_number, slew in enumerate(cell.slews):
            points.append(idle_point(cell, vdd, roles, output, slew, f"idle.{output}.{slew_number}"))
        for name, state in leakage_states(roles):
            points.append(leakage_point(cell, vdd, output, name, state))
    points += [bias_point(cell, vdd, pin) for pin in cell.bias]
    return points


def table(cell: Cell) -> list[list[float]]:
    return [[0.0] * len(cell.loads) for _ in cell.slews]


def check_rest(values: dict, name: str, rest: float, vdd: float, label: str):
    if not abs(values[name] - rest) <= 0.1 * vdd:
        raise MeasureError(f"{label}: output at {values[name]:.3f} V, expected it to stay at {rest:.3f} V")


def clock_arc(cell: Cell, vdd: float, roles: Roles, output: str, figures: dict) -> Arc:
    arc = Arc(output, cell.clock, "negative_unate", slews=list(cell.slews), loads=list(cell.loads))
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc.tables[name] = table(cell)
    for name in ("rise_power", "fall_power"):
        arc.energy[name] = table(cell)
    for slew_number, slew in enumerate(cell.slews):
        for load_number, load in enumerate(cell.loads):
            for edge in edges(slew, cell.window, "negative_unate"):
                candidates = []
                for side, _ in roles.evaluating():
                    label = clock_label(output, side, slew_number, load_number)
                    check_level(figures[label], edge, vdd, label)
                    candidates.append((figures[label][f"delay{edge.number}"], figures[label]))
                values = slowest(candidates)
                way = "rise" if edge.output_rises else "fall"
                arc.tables[f"cell_{way}"][slew_number][load_number] = values[f"delay{edge.number}"] / NS
                arc.tables[f"{way}_transition"][slew_number][load_number] = values[f"slew{edge.number}"] / NS
                arc.energy[f"{way}_power"][slew_number][load_number] = edge_energy(values, edge, vdd, load)
    return arc


def input_arc(cell: Cell, vdd: float, roles: Roles, output: str, pin: str, figures: dict) -> tuple[Arc, float, float]:
    """The arc of one input, with the charge it draws turning its leg on and off."""
    arc = Arc(output, pin, "positive_unate" if roles.rest else "negative_unate", timing_type="combinational_fall",
              slews=list(cell.slews), loads=list(cell.loads))
    arc.tables = {"cell_fall": table(cell), "fall_transition": table(cell)}
    arc.energy = {"fall_power": table(cell)}
    charges = (0.0, 0.0)
    for slew_number, slew in enumerate(cell.slews):
        for load_number, load in enumerate(cell.loads):
            label = input_label(output, pin, slew_number, load_number)
            values = figures[label]
            _, active, _ = input_edges(cell, roles, slew)
            check_level(values, active, vdd, label)
            arc.tables["cell_fall"][slew_number][load_number] = values["delay1"] / NS
            arc.tables["fall_transition"][slew_number][load_number] = values["slew1"] / NS
            arc.energy["fall_power"][slew_number][load_number] = edge_energy(values, active, vdd, load)
            if "input2" in values and slew_number == len(cell.slews) // 2 and load_number == 0:
                check_rest(values, "level2", volts(roles.precharged, vdd), vdd, label)
                charges = (abs(values["input1"]), abs(values["input2"]))
    if charges == (0.0, 0.0):
        raise MeasureError(f"{cell.name}: no capacitance point for input {pin}")
    return arc, *charges


def reduce(cell: Cell, corner: Corner, figures: dict[str, dict[str, float]]) -> Result:
    vdd = corner.vdd
    result = Result(cell.name, cell.kind, cell.area, corner.name)
    pins = {}
    for output in cell.outputs:
        roles = Roles(cell, output)
        result.outputs[output] = cell.functions[output].text
        result.max_capacitance[output] = cell.loads[-1]
        result.arcs.append(clock_arc(cell, vdd, roles, output, figures))

        # Input arcs, capacitance and setup
        for pin in cell.data:
            arc, active_charge, rest_charge = input_arc(cell, vdd, roles, output, pin, figures)
            result.arcs.append(arc)
            rise, fall = (rest_charge, active_charge) if roles.rest else (active_charge, rest_charge)
            found = InputPin(pin, rise / vdd / PF, fall / vdd / PF, cell.slews[-1])
            label = setup_label(output, pin)
            offset = settle(figures[label], setup_search(cell, vdd, roles, pin), label)
            timing = "rise" if roles.rest else "fall"
            found.constraints.append(Constraint(cell.clock, "setup_rising", f"{timing}_constraint", -offset / NS))
            pins[pin] = found

        # Clock capacitance and the energy of edges that move no output
        clock = InputPin(cell.clock, 0.0, 0.0, cell.slews[-1], clock=True, slews=list(cell.slews))
        clock.hidden = {"rise_power": [], "fall_power": []}
        for slew_number, slew in enumerate(cell.slews):
            label = f"idle.{output}.{slew_number}"
            values = figures[label]
            for edge in idle_edges(slew):
                if not values[f"least{edge.number}"] >= (1 - RAIL_SHARE) * vdd:
                    raise MeasureError(f"{label}: {output} fell to {values[f'least{edge.number}']:.3f} V with every"
                                       " input at rest")
                way = "rise" if edge.input_rises else "fall"
                clock.hidden[f"{way}_power"].append(edge_energy(values, edge, vdd, 0.0))
            if slew_number == len(cell.slews) // 2:
                clock.rise_capacitance = abs(values["input1"]) / vdd / PF
                clock.fall_capacitance = abs(values["input2"]) / vdd / PF
        pins[cell.clock] = clock

        # Leakage along the clock sweep
        for name, state in leakage_states(roles):
            values = figures[leakage_label(name)]
            for end, clock_value in ENDS.items():
                label = f"{leakage_label(name)} at {cell.clock} {end}"
                expected = volts(roles.function({**state, cell.clock: clock_value}), vdd)
                check_rest(values, f"v_{output.lower()}_{end}", expected, vdd, label)
                levels = {**state, cell.clock: clock_value}
                power = -vdd * values[f"i_vdd_{end}"]
                power -= sum(volts(levels[pin], vdd) * values[f"i_{pin.lower()}_{end}"] for pin in cell.driven)
                result.leakage.append(Leakage(condition({cell.clock: clock_value, **state}), power))

    # Bias pins, on the probe copy
    for pin in cell.bias:
        values = figures[f"bias.{pin}"]
        pins[pin] = InputPin(pin, abs(values["input1"]) / vdd / PF, abs(values["input2"]) / vdd / PF, cell.slews[-1])
    result.inputs = [pins[pin] for pin in cell.inputs]
    return result
