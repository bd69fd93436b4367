"""Flop arcs, setup, hold, pulse width, pin capacitance, energy and leakage."""

from dataclasses import dataclass

from kodyn.characterise.cell import Cell
from kodyn.characterise.combinational import DELAY, NS, PF, SLEW_HIGH, SLEW_LOW, START_NS, TAIL_NS, ramp
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError, Point, Search, number, replay, source
from kodyn.characterise.logic import condition, states
from kodyn.characterise.model import Arc, Constraint, Flop, InputPin, Leakage, Result

# Largest time step of the arcs, and of the constraint trials, whose delays are only compared with a
# reference taken at the same step
STEP = 5e-12
SEARCH_STEP = 20e-12

# Phases of the constraint trials, which drive the smallest load
CONSTRAINT_WINDOW_NS = 1.0

# A constraint trial passes when Q and QN of the bit reach the captured level, cross their midpoint once,
# and switch within GROWTH times their delay with the data edge far from the clock edge
GROWTH = 1.1
RAIL_SHARE = 0.1
SEARCH_STEPS = 10

# Search windows, in ns beyond the data ramp; the reference data edge ends LEAD_NS before the clock
SETUP_PASS_NS = 0.5
SETUP_FAIL_NS = 0.3
HOLD_PASS_NS = 0.5
HOLD_FAIL_NS = 0.3
LEAD_NS = 1.0

# A measure that fails leaves these values, which fail the trial
NEVER = 1.0
NOWHERE = -1.0

# Leakage is read after a long hold, twice, and the two readings must agree
HOLD_NS = 50000.0
HOLD_STEP = 200e-9
SETTLED_SHARE = 0.02
SETTLED_FLOOR = 1e-12


def volts(value: bool, vdd: float) -> float:
    return vdd if value else 0.0


def middle(values: list[float]) -> float:
    return values[len(values) // 2]


def flat(value: float) -> list[tuple[float, float]]:
    return [(0.0, value), (1.0, value)]


@dataclass
class Cycle:
    """Clock edges of a capture: edge A clocks in the opposite state, edge B captures, edge C captures back."""

    clock_full: float
    data_full: float
    window: float
    a: float
    a_fall: float
    b: float
    b_fall: float
    c: float

    @property
    def b_middle(self) -> float:
        return self.b + self.clock_full / 2

    @property
    def b_end(self) -> float:
        return self.b + self.clock_full + self.window

    @property
    def c_end(self) -> float:
        return self.c + self.clock_full + self.window

    def clock(self, vdd: float, edges: int = 3) -> list[tuple[float, float]]:
        full = self.clock_full
        points = [(0.0, 0.0), (self.a, 0.0), (self.a + full, vdd), (self.a_fall, vdd), (self.a_fall + full, 0.0),
                  (self.b, 0.0), (self.b + full, vdd)]
        if edges == 3:
            points += [(self.b_fall, vdd), (self.b_fall + full, 0.0), (self.c, 0.0), (self.c + full, vdd)]
        return points

    def lead(self) -> tuple[float, float]:
        """The data ramp far ahead of edge B."""
        end = self.b_middle - LEAD_NS * NS - self.data_full
        return end - self.data_full, end


def cycle(clock_slew: float, data_slew: float, window_ns: float) -> Cycle:
    clock_full, data_full = ramp(clock_slew), ramp(data_slew)
    window = window_ns * NS
    a = START_NS * NS
    a_fall = a + clock_full + window
    b = a_fall + clock_full + window + 2 * data_full + LEAD_NS * NS
    b_fall = b + clock_full + window
    c = b_fall + clock_full + window + 2 * data_full + LEAD_NS * NS
    return Cycle(clock_full, data_full, window, a, a_fall, b, b_fall, c)


def data_ramps(vdd: float, first: bool, ramps: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """A data waveform that starts at first and toggles on each ramp."""
    value = first
    points = [(0.0, volts(value, vdd))]
    for start, end in ramps:
        points += [(start, volts(value, vdd)), (end, volts(not value, vdd))]
        value = not value
    return points


def bit_number(cell: Cell, pin: str) -> int:
    return list(cell.bits).index(pin)


def roles(cell: Cell, pin: str) -> dict[str, str]:
    q, qn = cell.bits[pin]
    return {"q": q, "qn": qn}


# Measures of one capture, named per bit and output role

def capture_measures(cell: Cell, vdd: float, tag: str, pin: str, value: bool, rise: int, after: float,
                     end: float) -> list[str]:
    """Delay from the clock's rise number rise to each output's first and last midpoint crossing, and levels."""
    half = number(DELAY * vdd)
    lines = []
    for role, output in roles(cell, pin).items():
        rising = value if role == "q" else not value
        way = "rise" if rising else "fall"
        trig = f"trig v({cell.clock.lower()}) val={half} rise={rise}"
        lines += [
            f"{tag}_delay_{role} {trig} targ v({output.lower()}) val={half} {way}=1 td={number(after)}",
            f"{tag}_last_{role} {trig} targ v({output.lower()}) val={half} cross=last td={number(after)}",
            f"{tag}_level_{role} find v({output.lower()}) at={number(end)}",
        ]
    return lines


def capture_names(tag: str) -> list[str]:
    return [f"{tag}_{kind}_{role}" for kind in ("delay", "last", "level") for role in ("q", "qn")]


def defaults(tag: str) -> list[str]:
    """Values that a failed measure leaves behind."""
    return [f"let {tag}_delay_{role} = {number(NEVER)}" for role in ("q", "qn")] + \
           [f"let {tag}_last_{role} = {number(NOWHERE)}" for role in ("q", "qn")] + \
           [f"let {tag}_level_{role} = {number(-1.0)}" for role in ("q", "qn")]


def verdict_lines(tag: str, reference: str, value: bool, vdd: float) -> list[str]:
    """ngspice's verdict on a capture against the reference delays kept as variables."""
    terms = []
    for role in ("q", "qn"):
        level = volts(value if role == "q" else not value, vdd)
        delay = f"{tag}_delay_{role}"
        terms += [f"({delay} gt 0)", f"({delay} le {number(GROWTH)} * ${reference}_delay_{role})",
                  f"(abs({tag}_last_{role} - {delay}) lt 1e-13)",
                  f"(abs({tag}_level_{role} - {number(level)}) le {number(RAIL_SHARE * vdd)})"]
    return [f"let {tag}_pass = " + " * ".join(terms)]


def passes(values: dict, tag: str, trial: int | str, reference: dict, reference_tag: str, value: bool,
           vdd: float) -> bool:
    """The reader's verdict on one capture, by the same rule."""
    for role in ("q", "qn"):
        level = volts(value if role == "q" else not value, vdd)
        delay = values[f"{tag}_delay_{role}{trial}"]
        last = values[f"{tag}_last_{role}{trial}"]
        found = values[f"{tag}_level_{role}{trial}"]
        if not (0 < delay <= GROWTH * reference[f"{reference_tag}_delay_{role}"]):
            return False
        if abs(last - delay) >= 1e-13 or abs(found - level) > RAIL_SHARE * vdd:
            return False
    return True


# Clock to Q and QN

def arc_label(pin: str, slew: int, load: int) -> str:
    return f"arc.{pin}.{slew}.{load}"


def arc_point(cell: Cell, vdd: float, pin: str, slew: float, load: float, label: str) -> Point:
    """Edge A clocks in 0, edge B captures 1 and edge C captures 0; the other bits hold 0."""
    frame = cycle(slew, middle(cell.slews), cell.window)
    data = frame.data_full
    ramps = [(frame.b - frame.window / 2 - data, frame.b - frame.window / 2),
             (frame.c - frame.window / 2 - data, frame.c - frame.window / 2)]
    waveforms = {other: flat(0.0) for other in cell.bits}
    waveforms[pin] = data_ramps(vdd, False, ramps)
    waveforms[cell.clock] = frame.clock(vdd)
    loads = {output: cell.loads[0] * PF for output in cell.outputs}
    loads.update({output: load * PF for output in cell.bits[pin]})
    point = Point(label, waveforms, loads, stop=frame.c_end + TAIL_NS * NS, step=STEP)
    half = number(DELAY * vdd)
    for number_, (start, end, value) in enumerate(((frame.b, frame.b_end, True), (frame.c, frame.c_end, False)), 1):
        for role, output in roles(cell, pin).items():
            rising = value if role == "q" else not value
            way = "rise" if rising else "fall"
            first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
            name = output.lower()
            point.measures += [
                f"delay_{role}{number_} trig v({cell.clock.lower()}) val={half} rise={number_ + 1}"
                f" targ v({name}) val={half} {way}=1 td={number(start)}",
                f"slew_{role}{number_} trig v({name}) val={number(first * vdd)} {way}=1 td={number(start)}"
                f" targ v({name}) val={number(last * vdd)} {way}=1 td={number(start)}",
                f"level_{role}{number_} find v({name}) at={number(end)}",
            ]
            point.figures += [f"{kind}_{role}{number_}" for kind in ("delay", "slew", "level")]
        point.measures += [f"charge{number_} integ i({source('VDD')}) from={number(start)} to={number(end)}",
                           f"settled{number_} find i({source('VDD')}) at={number(end)}"]
        point.figures += [f"charge{number_}", f"settled{number_}"]
    return point


def arc_energy(values: dict, edge: int, frame: Cycle, vdd: float, load: float) -> float:
    """Internal energy of one capture in J; one output of the bit rises and charges its load."""
    start, end = (frame.b, frame.b_end) if edge == 1 else (frame.c, frame.c_end)
    energy = -vdd * (values[f"charge{edge}"] - values[f"settled{edge}"] * (end - start))
    return energy - load * PF * vdd * vdd


# Setup and hold

PAIRINGS = ("rise", "fall")


def captured(cell: Cell, pin: str, pairing: str) -> bool:
    """The level a bit captures in a pairing; neighbouring bits capture opposite levels."""
    first = pairing == "rise"
    return first if bit_number(cell, pin) % 2 == 0 else not first


def reference_label(pairing: str, data: int, clock: int) -> str:
    return f"reference.{pairing}.{data}.{clock}"


def constraint_label(kind: str, pairing: str, data: int, clock: int) -> str:
    return f"{kind}.{pairing}.{data}.{clock}"


def reference_tag(cell: Cell, pin: str) -> str:
    return f"r{bit_number(cell, pin)}"


def search_tag(cell: Cell, pin: str) -> str:
    return f"b{bit_number(cell, pin)}"


def constraint_frame(cell: Cell, data_slew: float, clock_slew: float) -> Cycle:
    return cycle(clock_slew, data_slew, CONSTRAINT_WINDOW_NS)


def reference_point(cell: Cell, vdd: float, pairing: str, data_slew: float, clock_slew: float, label: str) -> Point:
    """Every bit captures with its data edge far ahead of the clock; the delays are kept for the searches."""
    frame = constraint_frame(cell, data_slew, clock_slew)
    waveforms = {cell.clock: frame.clock(vdd, edges=2)}
    end = frame.b_end
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=end + TAIL_NS * NS, step=SEARCH_STEP)
    for pin in cell.bits:
        value = captured(cell, pin, pairing)
        waveforms[pin] = data_ramps(vdd, not value, [frame.lead()])
        tag = reference_tag(cell, pin)
        point.measures += capture_measures(cell, vdd, tag, pin, value, 2, frame.b, end)
        point.figures += capture_names(tag)
        point.keep += [f"{tag}_delay_q", f"{tag}_delay_qn"]
    return point


def setup_search(cell: Cell, vdd: float, pin: str, value: bool, frame: Cycle) -> Search:
    """Offsets of the data's midpoint after the clock's; the latest passing one is minus the setup."""
    data = frame.data_full
    tag = search_tag(cell, pin)
    return Search(pin, frame.b_middle - data / 2, data, volts(not value, vdd), volts(value, vdd),
                  -SETUP_PASS_NS * NS - data / 2, SETUP_FAIL_NS * NS + data / 2, SEARCH_STEPS, "pass", 0.5,
                  name=f"{tag}_", defaults=defaults(tag),
                  verdict=verdict_lines(tag, reference_tag(cell, pin), value, vdd), extras=capture_names(tag))


def hold_search(cell: Cell, vdd: float, pin: str, value: bool, frame: Cycle) -> Search:
    """Offsets of the data's return after the clock; the earliest passing one is the hold."""
    data = frame.data_full
    tag = search_tag(cell, pin)
    start, end = frame.lead()
    lead = [(0.0, volts(not value, vdd)), (start, volts(not value, vdd)), (end, volts(value, vdd))]
    return Search(pin, frame.b_middle - data / 2, data, volts(value, vdd), volts(not value, vdd),
                  HOLD_PASS_NS * NS + data / 2, -HOLD_FAIL_NS * NS - data / 2, SEARCH_STEPS, "pass", 0.5,
                  name=f"{tag}_", lead=lead, defaults=defaults(tag),
                  verdict=verdict_lines(tag, reference_tag(cell, pin), value, vdd), extras=capture_names(tag))


SEARCHES = {"setup": setup_search, "hold": hold_search}


def constraint_point(cell: Cell, vdd: float, kind: str, pairing: str, data_slew: float, clock_slew: float,
                     label: str) -> Point:
    """Every bit searches at once, each with its own bracket, neighbouring bits on opposite edges."""
    frame = constraint_frame(cell, data_slew, clock_slew)
    end = frame.b_end
    point = Point(label, {cell.clock: frame.clock(vdd, edges=2)},
                  {output: cell.loads[0] * PF for output in cell.outputs}, stop=end + TAIL_NS * NS,
                  step=SEARCH_STEP)
    for pin in cell.bits:
        value = captured(cell, pin, pairing)
        tag = search_tag(cell, pin)
        point.searches.append(SEARCHES[kind](cell, vdd, pin, value, frame))
        point.measures += capture_measures(cell, vdd, tag, pin, value, 2, frame.b, end)
    return point


# Minimum pulse width of the clock, high and low, with every bit capturing

PULSES = ("high", "low")


def pulse_label(kind: str) -> str:
    return f"pulse.{kind}"


def pulse_point(cell: Cell, vdd: float, kind: str) -> Point:
    """A high pulse ends edge B early; a low pulse starts edge B late after the clock falls from a long high."""
    slew = cell.constraint_slews[0]
    frame = constraint_frame(cell, slew, slew)
    full = frame.clock_full
    window = frame.window
    waveforms = {}
    if kind == "high":
        lead = frame.clock(vdd, edges=2)
        start, before, after = frame.b, vdd, 0.0
        ahead = frame.b
        end = frame.b_end + window
        for pin in cell.bits:
            waveforms[pin] = data_ramps(vdd, not captured(cell, pin, "rise"), [frame.lead()])
    else:
        lead = [(0.0, 0.0), (frame.a, 0.0), (frame.a + full, vdd), (frame.b, vdd), (frame.b + full, 0.0)]
        start, before, after = frame.b, 0.0, vdd
        ahead = frame.b
        end = frame.b + full + 2 * window
        data_start = frame.a + full + window / 2
        for pin in cell.bits:
            waveforms[pin] = data_ramps(vdd, not captured(cell, pin, "rise"),
                                        [(data_start, data_start + frame.data_full)])
    tags = [search_tag(cell, pin) for pin in cell.bits]
    verdict = []
    for pin, tag in zip(cell.bits, tags):
        verdict += verdict_lines(tag, reference_tag(cell, pin), captured(cell, pin, "rise"), vdd)
    verdict.append("let pulse_pass = " + " * ".join(f"{tag}_pass" for tag in tags))
    search = Search(cell.clock, start, full, before, after, window, full * 1.05, SEARCH_STEPS, "pass", 0.5,
                    name="pulse_", lead=lead, defaults=[line for tag in tags for line in defaults(tag)],
                    verdict=verdict,
                    extras=[name for tag in tags for name in capture_names(tag)])
    point = Point(pulse_label(kind), waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=end + TAIL_NS * NS, step=SEARCH_STEP, searches=[search])
    for pin, tag in zip(cell.bits, tags):
        point.measures += capture_measures(cell, vdd, tag, pin, captured(cell, pin, "rise"), 2, ahead, end)
    return point


# Edges that move no output: the clock with every D equal to its Q, and each D while the clock is high

def idle_label(pin: str, slew: int) -> str:
    return f"idle.{pin}.{slew}"


def watch(cell: Cell, number_: int, start: float, end: float) -> tuple[list[str], list[str]]:
    measures, figures = [], []
    for output in cell.outputs:
        name = output.lower()
        measures += [f"least_{name}{number_} min v({name}) from={number(start)} to={number(end)}",
                     f"most_{name}{number_} max v({name}) from={number(start)} to={number(end)}"]
        figures += [f"least_{name}{number_}", f"most_{name}{number_}"]
    return measures, figures


def idle_windows(cell: Cell, slew: float) -> tuple[Cycle, list[tuple[str, float, float]]]:
    """The measured edges as pin, start and end; the clock's first rise clocks in 0."""
    frame = cycle(slew, slew, cell.window)
    full = ramp(slew)
    window = frame.window
    edges = [(cell.clock, frame.b, frame.b_fall), (cell.clock, frame.b_fall, frame.b_fall + full + window)]
    time = frame.a + full + window / 2
    for pin in cell.bits:
        for _ in range(2):
            edges.append((pin, time, time + full + window / 2))
            time += full + window / 2
    return frame, edges


def idle_point(cell: Cell, vdd: float, slew: float, label: str, clock: bool) -> Point:
    frame, edges = idle_windows(cell, slew)
    full = ramp(slew)
    waveforms = {pin: flat(0.0) for pin in cell.bits}
    if clock:
        edges = edges[:2]
        waveforms[cell.clock] = frame.clock(vdd, edges=2) + [(frame.b_fall, vdd), (frame.b_fall + full, 0.0)]
    else:
        edges = edges[2:]
        waveforms[cell.clock] = [(0.0, 0.0), (frame.a, 0.0), (frame.a + full, vdd)]
        for pin in cell.bits:
            ramps = [(start, start + full) for moving, start, _ in edges if moving == pin]
            waveforms[pin] = data_ramps(vdd, False, ramps)
    stop = edges[-1][2]
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=stop + TAIL_NS * NS, step=STEP)
    for number_, (pin, start, end) in enumerate(edges, 1):
        point.measures += [f"charge{number_} integ i({source('VDD')}) from={number(start)} to={number(end)}",
                           f"input{number_} integ i({source(pin)}) from={number(start)} to={number(end)}",
                           f"settled{number_} find i({source('VDD')}) at={number(end)}"]
        point.figures += [f"charge{number_}", f"input{number_}", f"settled{number_}"]
        measures, figures = watch(cell, number_, start, end)
        point.measures += measures
        point.figures += figures
    return point


# Leakage per state of the clock, the data and the stored bits

def leakage_states(cell: Cell) -> list[dict[str, bool]]:
    """States over the clock, each D and each stored Q, named by the pins that hold them."""
    stored = [cell.bits[pin][0] for pin in cell.bits]
    return list(states([cell.clock, *cell.bits, *stored]))


def leakage_label(number_: int) -> str:
    return f"leak.{number_}"


def leakage_point(cell: Cell, vdd: float, state: dict[str, bool], label: str) -> Point:
    """Clock the stored bits in, set the clock and the data, and hold them for HOLD_NS."""
    slew = middle(cell.slews)
    full = ramp(slew)
    frame = cycle(slew, slew, cell.window)
    clock = [(0.0, 0.0), (frame.a, 0.0), (frame.a + full, vdd)]
    settle = frame.a + full + frame.window / 2
    if not state[cell.clock]:
        clock += [(frame.a_fall, vdd), (frame.a_fall + full, 0.0)]
        settle = frame.a_fall + full + frame.window / 2
    waveforms = {cell.clock: clock}
    for pin, (q, _) in cell.bits.items():
        waveforms[pin] = data_ramps(vdd, state[q], [(settle, settle + full)] if state[pin] != state[q] else [])
    stop = HOLD_NS * NS
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs}, stop=stop,
                  step=HOLD_STEP)
    for end, at in (("middle", stop / 2), ("end", stop)):
        for pin in ("VDD", *cell.driven):
            point.measures.append(f"i_{pin.lower()}_{end} find i({source(pin)}) at={number(at)}")
            point.figures.append(f"i_{pin.lower()}_{end}")
    for output in cell.outputs:
        point.measures.append(f"v_{output.lower()} find v({output.lower()}) at={number(stop)}")
        point.figures.append(f"v_{output.lower()}")
    return point


# Plan

def plan(cell: Cell, corner: Corner) -> list[Point]:
    vdd = corner.vdd
    points = []
    for pin in cell.bits:
        for slew_number, slew in enumerate(cell.slews):
            for load_number, load in enumerate(cell.loads):
                points.append(arc_point(cell, vdd, pin, slew, load, arc_label(pin, slew_number, load_number)))

    # Each reference runs just before the searches that read its kept delays
    for pairing in PAIRINGS:
        for data_number, data_slew in enumerate(cell.constraint_slews):
            for clock_number, clock_slew in enumerate(cell.constraint_slews):
                points.append(reference_point(cell, vdd, pairing, data_slew, clock_slew,
                                              reference_label(pairing, data_number, clock_number)))
                for kind in SEARCHES:
                    points.append(constraint_point(cell, vdd, kind, pairing, data_slew, clock_slew,
                                                   constraint_label(kind, pairing, data_number, clock_number)))
                if (pairing, data_number, clock_number) == ("rise", 0, 0):
                    points += [pulse_point(cell, vdd, kind) for kind in PULSES]

    for slew_number, slew in enumerate(cell.slews):
        points.append(idle_point(cell, vdd, slew, idle_label(cell.clock, slew_number), clock=True))
        points.append(idle_point(cell, vdd, slew, idle_label("data", slew_number), clock=False))
    for number_, state in enumerate(leakage_states(cell)):
        points.append(leakage_point(cell, vdd, state, leakage_label(number_)))
    return points


# Reduce

def table(rows: int, columns: int) -> list[list[float]]:
    return [[0.0] * columns for _ in range(rows)]


def check_level(values: dict, name: str, target: float, vdd: float, label: str):
    if not abs(values[name] - target) <= RAIL_SHARE * vdd:
        raise MeasureError(f"{label}: {name} at {values[name]:.3f} V, expected {target:.3f} V")


def arcs(cell: Cell, vdd: float, pin: str, figures: dict) -> list[Arc]:
    found = {}
    for role, output in roles(cell, pin).items():
        arc = Arc(output, cell.clock, "non_unate", timing_type="rising_edge", slews=list(cell.slews),
                  loads=list(cell.loads))
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc.tables[name] = table(len(cell.slews), len(cell.loads))
        for name in ("rise_power", "fall_power"):
            arc.energy[name] = table(len(cell.slews), len(cell.loads))
        found[role] = arc
    for slew_number, slew in enumerate(cell.slews):
        frame = cycle(slew, middle(cell.slews), cell.window)
        for load_number, load in enumerate(cell.loads):
            label = arc_label(pin, slew_number, load_number)
            values = figures[label]
            for edge, value in ((1, True), (2, False)):
                energy = arc_energy(values, edge, frame, vdd, load)
                for role, arc in found.items():
                    rising = value if role == "q" else not value
                    way = "rise" if rising else "fall"
                    check_level(values, f"level_{role}{edge}", volts(rising, vdd), vdd, label)
                    arc.tables[f"cell_{way}"][slew_number][load_number] = values[f"delay_{role}{edge}"] / NS
                    arc.tables[f"{way}_transition"][slew_number][load_number] = values[f"slew_{role}{edge}"] / NS
                    arc.energy[f"{way}_power"][slew_number][load_number] = energy
    return [found["q"], found["qn"]]


def check_reference(cell: Cell, values: dict, pin: str, value: bool, vdd: float, label: str):
    tag = reference_tag(cell, pin)
    for role in ("q", "qn"):
        level = volts(value if role == "q" else not value, vdd)
        check_level(values, f"{tag}_level_{role}", level, vdd, label)
        delay = values[f"{tag}_delay_{role}"]
        if not 0 < delay < NEVER or abs(values[f"{tag}_last_{role}"] - delay) >= 1e-13:
            raise MeasureError(f"{label}: {pin} did not capture cleanly with its data edge far from the clock")


def settle(cell: Cell, vdd: float, values: dict, search: Search, reference: dict, pins: list[str], value_of,
           label: str) -> float:
    """Replay one bisection with the reader's verdict over the bits that it judges."""
    def verdict(trial: int) -> bool:
        return all(passes(values, search_tag(cell, pin), trial, reference, reference_tag(cell, pin), value_of(pin), vdd)
                   for pin in pins)
    return replay(values, search, label, verdict)


def constraints(cell: Cell, vdd: float, figures: dict) -> dict[str, list[Constraint]]:
    """Setup and hold tables of every data pin, in ns, data slew by clock slew."""
    size = len(cell.constraint_slews)
    tables = {pin: {(kind, way): table(size, size) for kind in SEARCHES for way in ("rise", "fall")}
              for pin in cell.bits}
    for pairing in PAIRINGS:
        for data_number, data_slew in enumerate(cell.constraint_slews):
            for clock_number, clock_slew in enumerate(cell.constraint_slews):
                frame = constraint_frame(cell, data_slew, clock_slew)
                label = reference_label(pairing, data_number, clock_number)
                reference = figures[label]
                for pin in cell.bits:
                    check_reference(cell, reference, pin, captured(cell, pin, pairing), vdd, label)
                for kind, make in SEARCHES.items():
                    label = constraint_label(kind, pairing, data_number, clock_number)
                    for pin in cell.bits:
                        value = captured(cell, pin, pairing)
                        search = make(cell, vdd, pin, value, frame)
                        offset = settle(cell, vdd, figures[label], search, reference, [pin],
                                        lambda _, value=value: value, f"{label} {pin}")
                        # Setup is named by the data edge before the clock, hold by the return after it
                        if kind == "setup":
                            way, figure = ("rise" if value else "fall"), -offset
                        else:
                            way, figure = ("fall" if value else "rise"), offset
                        tables[pin][(kind, way)][data_number][clock_number] = figure / NS
    found = {}
    for pin in cell.bits:
        found[pin] = [Constraint(cell.clock, f"{kind}_rising", f"{way}_constraint",
                                 slews=list(cell.constraint_slews), related_slews=list(cell.constraint_slews),
                                 values=tables[pin][(kind, way)])
                      for kind in SEARCHES for way in ("rise", "fall")]
    return found


def pulses(cell: Cell, vdd: float, figures: dict) -> list[Constraint]:
    reference = figures[reference_label("rise", 0, 0)]
    found = []
    for kind, way in zip(PULSES, ("rise", "fall")):
        label = pulse_label(kind)
        search = pulse_point(cell, vdd, kind).searches[0]
        width = settle(cell, vdd, figures[label], search, reference, list(cell.bits),
                       lambda pin: captured(cell, pin, "rise"), label)
        found.append(Constraint(cell.clock, "min_pulse_width", f"{way}_constraint", width / NS))
    return found


def hidden(cell: Cell, vdd: float, figures: dict) -> dict[str, InputPin]:
    """Energy and capacitance of the edges that move no output."""
    pins = {pin: InputPin(pin, 0.0, 0.0, cell.slews[-1], slews=list(cell.slews),
                          hidden={"rise_power": [], "fall_power": []}) for pin in (cell.clock, *cell.bits)}
    pins[cell.clock].clock = True
    for slew_number, slew in enumerate(cell.slews):
        frame, edges = idle_windows(cell, slew)
        for clock, chosen in ((True, edges[:2]), (False, edges[2:])):
            label = idle_label(cell.clock if clock else "data", slew_number)
            values = figures[label]
            for number_, (pin, start, end) in enumerate(chosen, 1):
                for output in cell.outputs:
                    name = output.lower()
                    swing = values[f"most_{name}{number_}"] - values[f"least_{name}{number_}"]
                    if not swing <= RAIL_SHARE * vdd:
                        raise MeasureError(f"{label}: {output} moved by {swing:.3f} V on an edge of {pin}"
                                           " that should move no output")
                way = "rise" if number_ % 2 == 1 else "fall"
                energy = -vdd * (values[f"charge{number_}"] - values[f"settled{number_}"] * (end - start))
                pins[pin].hidden[f"{way}_power"].append(energy)
                if slew_number == len(cell.slews) // 2:
                    setattr(pins[pin], f"{way}_capacitance", abs(values[f"input{number_}"]) / vdd / PF)
    return pins


def leakage(cell: Cell, vdd: float, figures: dict) -> list[Leakage]:
    found = []
    for number_, state in enumerate(leakage_states(cell)):
        label = leakage_label(number_)
        values = figures[label]
        for pin, (q, qn) in cell.bits.items():
            check_level(values, f"v_{q.lower()}", volts(state[q], vdd), vdd, label)
            check_level(values, f"v_{qn.lower()}", volts(not state[q], vdd), vdd, label)
        powers = {}
        for end in ("middle", "end"):
            power = -vdd * values[f"i_vdd_{end}"]
            power -= sum(volts(state[pin], vdd) * values[f"i_{pin.lower()}_{end}"] for pin in cell.driven)
            powers[end] = power
        drift = abs(powers["end"] - powers["middle"])
        if drift > max(SETTLED_SHARE * abs(powers["end"]), SETTLED_FLOOR * vdd):
            raise MeasureError(f"{label}: leakage moved from {powers['middle']:.4g} W to {powers['end']:.4g} W"
                               " over the second half of the hold, so it has not settled")
        found.append(Leakage(condition(state), powers["end"]))
    return found


def reduce(cell: Cell, corner: Corner, figures: dict[str, dict[str, float]]) -> Result:
    vdd = corner.vdd
    result = Result(cell.name, cell.kind, cell.area, corner.name)
    pins = hidden(cell, vdd, figures)
    checks = constraints(cell, vdd, figures)
    for pin in cell.bits:
        pins[pin].constraints = checks[pin]
        pins[pin].data = True
    pins[cell.clock].constraints = pulses(cell, vdd, figures)
    result.inputs = [pins[pin] for pin in cell.inputs]
    for bit, (pin, (q, qn)) in enumerate(cell.bits.items()):
        state, inverse = f"IQ{bit}", f"IQN{bit}"
        result.flops.append(Flop(state, inverse, cell.clock, pin))
        result.outputs[q] = state
        result.outputs[qn] = inverse
        result.max_capacitance[q] = result.max_capacitance[qn] = cell.loads[-1]
        result.arcs += arcs(cell, vdd, pin, figures)
    result.outputs = {output: result.outputs[output] for output in cell.outputs}
    result.leakage = leakage(cell, vdd, figures)
    return result
