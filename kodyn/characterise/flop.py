"""Flop arcs, setup, hold, pulse width, pin capacitance, energy and leakage."""

from dataclasses import dataclass

from kodyn.characterise.cell import Cell
from kodyn.characterise.combinational import (DELAY, NS, PF, SLEW_HIGH, SLEW_LOW, START_NS, TAIL_NS, middle,
                                              ramp, volts)
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import MeasureError, Point, Search, moment, number, replay, source
from kodyn.characterise.logic import condition, states
from kodyn.characterise.model import Arc, Constraint, Flop, InputPin, Leakage, Result

# Largest time step of the arcs and of the idle edges, which agree with 1.7 ps steps to 0.5 ps of delay
# and slew
STEP = 20e-12

# Constraint trials and their references run at a looser relative tolerance, since a trial's delays are only
# compared with a reference taken at the same step and tolerance
SEARCH_STEP = 20e-12
SEARCH_RELTOL = 1e-3

# Phases: edge A clocks in with the fastest slew and a short high phase, and the data of the next capture
# moves with the clock's fall
HIGH_NS = 0.4
LEAD_NS = 0.5
CONSTRAINT_WINDOW_NS = 0.6

# A constraint trial passes when Q and QN of the bit reach the captured level, cross their midpoint once,
# and switch within GROWTH times their delay with the data edge far from the clock edge
GROWTH = 1.1
RAIL_SHARE = 0.1

# Search windows, offsets of the data's midpoint after the clock's in ns; 8 steps over 512 ps resolve 2 ps.
# Both windows move by a fifth of the data ramp less the clock ramp, since on the DFF2 schematic at typ and
# slow, setup grows and hold shrinks by about that much with a slower data edge or a faster clock edge; what
# is left lies between 30 ps and 215 ps for setup and between -70 ps and 60 ps for hold
SEARCH_STEPS = 8
SETUP_PASS_NS = -0.362
SETUP_FAIL_NS = 0.15
HOLD_PASS_NS = 0.262
HOLD_FAIL_NS = -0.25
SHIFT_SHARE = 0.2

# Pulse windows in ns; 8 steps over 512 ps resolve 2 ps
# A scalar pulse width holds at one clock slew only. It is taken at 50 ps, where the Verilog model and
# signoff's check read it; at slower edges the low pulse of DFF2 is shorter than the clock ramp itself.
PULSE_SLEW_NS = 0.05
PULSE_REFERENCE = "reference.pulse"
PULSE_STEPS = 8
PULSE_SPAN_NS = 0.512
PULSE_FAIL_NS = 0.005

# A measure that fails leaves these values, which fail the trial
NEVER = 1.0
NOWHERE = -1.0

# Leakage is read after a long hold, twice, and the two readings must agree
HOLD_NS = 50000.0
HOLD_STEP = 2e-6
SETTLED_SHARE = 0.02
SETTLED_FLOOR = 1e-12


@dataclass
class Cycle:
    """Clock edges of a constraint trial: edge A clocks in the opposite state and edge B captures.

    Edge A uses the fast ramp and a short high phase, and the data far ahead of edge B moves with its fall.
    """

    clock_full: float
    data_full: float
    fast: float
    window: float
    a: float
    a_fall: float
    b: float

    @property
    def b_middle(self) -> float:
        return self.b + self.clock_full / 2

    @property
    def b_end(self) -> float:
        return self.b + self.clock_full + self.window

    def clock(self, vdd: float) -> list[tuple[float, float]]:
        fast = self.fast
        return [(0.0, 0.0), (self.a, 0.0), (self.a + fast, vdd), (self.a_fall, vdd), (self.a_fall + fast, 0.0),
                (self.b, 0.0), (self.b + self.clock_full, vdd)]

    def lead(self) -> tuple[float, float]:
        """The data ramp far ahead of edge B, with the fall of edge A."""
        return self.a_fall, self.a_fall + self.data_full


def cycle(clock_slew: float, data_slew: float, window_ns: float, fast_slew: float, ahead: float = 0.0) -> Cycle:
    """Edge times; ahead is the least time in s from the end of edge A's fall to the middle of edge B."""
    clock_full, data_full, fast = ramp(clock_slew), ramp(data_slew), ramp(fast_slew)
    window = window_ns * NS
    a = START_NS * NS
    a_fall = a + fast + HIGH_NS * NS
    b = a_fall + fast + max(window, data_full + LEAD_NS * NS, ahead - clock_full / 2)
    return Cycle(clock_full, data_full, fast, window, a, a_fall, b)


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

def arc_label(load: int) -> str:
    return f"arc.{load}"


@dataclass
class Capture:
    """One measured capture of an arc transient: the clock rise, its slew and the level every bit takes."""

    number: int
    slew: int
    value: bool
    start: float
    end: float


def arc_captures(cell: Cell) -> tuple[list[Capture], list[tuple[float, float]], list[tuple[float, float]]]:
    """Captures at every slew in turn, with the clock's edges and the data ramps as start and end times.

    Edge A clocks in 0, then each slew captures 1 and captures 0. Edge A, every clock fall and every data
    ramp use the fastest slew, and the data moves with the clock's fall before its capture.
    """
    fast = ramp(cell.slews[0])
    window = cell.window * NS
    a = START_NS * NS
    a_fall = a + fast + HIGH_NS * NS
    clock = [(a, a + fast), (a_fall, a_fall + fast)]
    data = [(a_fall, a_fall + fast)]
    start = a_fall + fast + window
    captures = []
    for slew_number, slew in enumerate(cell.slews):
        full = ramp(slew)
        for value in (True, False):
            end = start + full + window
            captures.append(Capture(len(captures) + 1, slew_number, value, start, end))
            clock += [(start, start + full), (end, end + fast)]
            data.append((end, end + fast))
            start = end + 2 * fast + LEAD_NS * NS
    return captures, clock, data[:-1]


def arc_point(cell: Cell, vdd: float, load: float, label: str) -> Point:
    """Every bit at once with the same load on every output, through the captures at every slew."""
    captures, clock, data = arc_captures(cell)
    waveforms = {pin: data_ramps(vdd, False, data) for pin in cell.bits}
    waveforms[cell.clock] = data_ramps(vdd, False, clock[:-1])
    point = Point(label, waveforms, {output: load * PF for output in cell.outputs},
                  stop=captures[-1].end + TAIL_NS * NS, step=STEP)
    half = number(DELAY * vdd)
    for capture in captures:
        edge, start, end = capture.number, capture.start, capture.end
        for pin in cell.bits:
            tag = search_tag(cell, pin)
            for role, output in roles(cell, pin).items():
                rising = capture.value if role == "q" else not capture.value
                way = "rise" if rising else "fall"
                first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
                name = output.lower()
                point.measures += [
                    f"delay_{tag}{role}{edge} trig v({cell.clock.lower()}) val={half} rise={edge + 1}"
                    f" targ v({name}) val={half} {way}=1 td={number(start)}",
                    f"slew_{tag}{role}{edge} trig v({name}) val={number(first * vdd)} {way}=1 td={number(start)}"
                    f" targ v({name}) val={number(last * vdd)} {way}=1 td={number(start)}",
                    f"level_{tag}{role}{edge} find v({name}) at={number(end)}",
                ]
                point.figures += [f"{kind}_{tag}{role}{edge}" for kind in ("delay", "slew", "level")]
        point.measures += [f"charge{edge} integ i({source('VDD')}) from={number(start)} to={number(end)}",
                           f"settled{edge} find i({source('VDD')}) at={number(end)}"]
        point.figures += [f"charge{edge}", f"settled{edge}"]
    return point


def arc_energy(cell: Cell, values: dict, capture: Capture, vdd: float, load: float, idle: float) -> float:
    """Internal energy in J of one bit capturing while the others hold.

    Every bit captures in the arc transient, so the capture energy beyond the clock's idle energy idle is
    shared out evenly and each bit gets the clock's share whole, as when it captures alone.
    """
    edge = capture.number
    energy = -vdd * (values[f"charge{edge}"] - values[f"settled{edge}"] * (capture.end - capture.start))
    energy -= len(cell.bits) * load * PF * vdd * vdd
    return idle + (energy - idle) / len(cell.bits)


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


def shift(data_full: float, clock_full: float) -> float:
    """How far in s both search windows move towards earlier offsets, from the ramps' lengths."""
    return SHIFT_SHARE * (data_full - clock_full)


def constraint_frame(cell: Cell, data_slew: float, clock_slew: float) -> Cycle:
    """A frame whose earliest search ramp starts LEAD_NS after the data ramp of edge A's fall has ended."""
    data = ramp(data_slew)
    earliest = -min(SETUP_PASS_NS, HOLD_FAIL_NS) * NS + shift(data, ramp(clock_slew)) + data / 2
    return cycle(clock_slew, data_slew, CONSTRAINT_WINDOW_NS, cell.constraint_slews[0],
                 ahead=data + LEAD_NS * NS + earliest)


def reference_point(cell: Cell, vdd: float, pairing: str, data_slew: float, clock_slew: float, label: str) -> Point:
    """Every bit captures with its data edge far ahead of the clock; the delays are kept for the searches."""
    frame = constraint_frame(cell, data_slew, clock_slew)
    waveforms = {cell.clock: frame.clock(vdd)}
    end = frame.b_end
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=end + TAIL_NS * NS, step=SEARCH_STEP, reltol=SEARCH_RELTOL)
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
    moved = shift(data, frame.clock_full)
    tag = search_tag(cell, pin)
    return Search(pin, frame.b_middle - data / 2, data, volts(not value, vdd), volts(value, vdd),
                  SETUP_PASS_NS * NS - moved, SETUP_FAIL_NS * NS - moved, SEARCH_STEPS, "pass", 0.5,
                  name=f"{tag}_", defaults=defaults(tag),
                  verdict=verdict_lines(tag, reference_tag(cell, pin), value, vdd), extras=capture_names(tag))


def hold_search(cell: Cell, vdd: float, pin: str, value: bool, frame: Cycle) -> Search:
    """Offsets of the data's return after the clock; the earliest passing one is the hold."""
    data = frame.data_full
    moved = shift(data, frame.clock_full)
    tag = search_tag(cell, pin)
    start, end = frame.lead()
    lead = [(0.0, volts(not value, vdd)), (start, volts(not value, vdd)), (end, volts(value, vdd))]
    return Search(pin, frame.b_middle - data / 2, data, volts(value, vdd), volts(not value, vdd),
                  HOLD_PASS_NS * NS - moved, HOLD_FAIL_NS * NS - moved, SEARCH_STEPS, "pass", 0.5,
                  name=f"{tag}_", lead=lead, defaults=defaults(tag),
                  verdict=verdict_lines(tag, reference_tag(cell, pin), value, vdd), extras=capture_names(tag))


SEARCHES = {"setup": setup_search, "hold": hold_search}


def constraint_point(cell: Cell, vdd: float, kind: str, pairing: str, data_slew: float, clock_slew: float,
                     label: str) -> Point:
    """Every bit searches at once, each with its own bracket, neighbouring bits on opposite edges."""
    frame = constraint_frame(cell, data_slew, clock_slew)
    end = frame.b_end
    point = Point(label, {cell.clock: frame.clock(vdd)},
                  {output: cell.loads[0] * PF for output in cell.outputs}, stop=end + TAIL_NS * NS,
                  step=SEARCH_STEP, reltol=SEARCH_RELTOL)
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
    frame = constraint_frame(cell, PULSE_SLEW_NS, PULSE_SLEW_NS)
    full = frame.clock_full
    window = frame.window

    # Keep the failing end a little longer than the ramp, so that the second edge starts after the first ends
    failing = full + PULSE_FAIL_NS * NS
    passing = failing + PULSE_SPAN_NS * NS
    waveforms = {}
    if kind == "high":
        lead = frame.clock(vdd)
        start, before, after = frame.b, vdd, 0.0
        ahead = frame.b
        end = frame.b + passing + full + 2 * window
        for pin in cell.bits:
            waveforms[pin] = data_ramps(vdd, not captured(cell, pin, "rise"), [frame.lead()])
    else:
        lead = [(0.0, 0.0), (frame.a, 0.0), (frame.a + frame.fast, vdd), (frame.b, vdd), (frame.b + full, 0.0)]
        start, before, after = frame.b, 0.0, vdd
        ahead = frame.b
        end = frame.b + passing + full + 2 * window
        for pin in cell.bits:
            waveforms[pin] = data_ramps(vdd, not captured(cell, pin, "rise"), [frame.lead()])
    tags = [search_tag(cell, pin) for pin in cell.bits]
    verdict = []
    for pin, tag in zip(cell.bits, tags):
        verdict += verdict_lines(tag, reference_tag(cell, pin), captured(cell, pin, "rise"), vdd)
    verdict.append("let pulse_pass = " + " * ".join(f"{tag}_pass" for tag in tags))
    search = Search(cell.clock, start, full, before, after, passing, failing, PULSE_STEPS,
                    "pass", 0.5,
                    name="pulse_", lead=lead, defaults=[line for tag in tags for line in defaults(tag)],
                    verdict=verdict,
                    extras=[name for tag in tags for name in capture_names(tag)])
    point = Point(pulse_label(kind), waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=end + TAIL_NS * NS, step=SEARCH_STEP, searches=[search], reltol=SEARCH_RELTOL)
    for pin, tag in zip(cell.bits, tags):
        point.measures += capture_measures(cell, vdd, tag, pin, captured(cell, pin, "rise"), 2, ahead, end)
    return point


# Edges that move no output: the clock with every D equal to its Q, and each D while the clock is high

def idle_label(slew: int) -> str:
    return f"idle.{slew}"


def watch(cell: Cell, number_: int, start: float, end: float) -> tuple[list[str], list[str]]:
    measures, figures = [], []
    for output in cell.outputs:
        name = output.lower()
        measures += [f"least_{name}{number_} min v({name}) from={number(start)} to={number(end)}",
                     f"most_{name}{number_} max v({name}) from={number(start)} to={number(end)}"]
        figures += [f"least_{name}{number_}", f"most_{name}{number_}"]
    return measures, figures


def idle_edges(cell: Cell, slew: float) -> list[tuple[str, str, float, float]]:
    """The measured edges as pin, way, start and end, after a fast first rise of the clock clocks in 0.

    Each D rises and falls while the clock is high, then the clock falls and rises with every D equal to its Q.
    """
    full, fast = ramp(slew), ramp(cell.slews[0])
    span = full + cell.window / 2 * NS
    time = START_NS * NS + fast + cell.window / 2 * NS
    edges = []
    for pin in (*cell.bits, cell.clock):
        for way in (("fall", "rise") if pin == cell.clock else ("rise", "fall")):
            edges.append((pin, way, time, time + span))
            time += span
    return edges


def idle_point(cell: Cell, vdd: float, slew: float, label: str) -> Point:
    full, fast = ramp(slew), ramp(cell.slews[0])
    edges = idle_edges(cell, slew)
    waveforms = {pin: data_ramps(vdd, False, [(start, start + full) for moving, _, start, _ in edges if moving == pin])
                 for pin in cell.bits}
    clock = [(start, start + full) for moving, _, start, _ in edges if moving == cell.clock]
    waveforms[cell.clock] = data_ramps(vdd, False, [(START_NS * NS, START_NS * NS + fast), *clock])
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs},
                  stop=edges[-1][3] + TAIL_NS * NS, step=STEP)
    for number_, (pin, _, start, end) in enumerate(edges, 1):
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


def leakage_groups(cell: Cell) -> list[list[int]]:
    """The leakage states, by number, that share their stored bits, clock low first, in visiting order."""
    stored = [cell.bits[pin][0] for pin in cell.bits]
    found = leakage_states(cell)
    groups: dict[tuple[bool, ...], list[int]] = {}
    for number_, state in enumerate(found):
        groups.setdefault(tuple(state[q] for q in stored), []).append(number_)
    return [sorted(members, key=lambda number_: found[number_][cell.clock]) for members in groups.values()]


def leakage_slots(cell: Cell, count: int) -> list[tuple[float, float]]:
    """Start and end in s of each state's hold, after edge A clocks the stored bits in and the clock falls."""
    slew = middle(cell.slews)
    frame = cycle(slew, slew, cell.window, slew)
    first = frame.a_fall + frame.clock_full + frame.window / 2
    return [(first + index * HOLD_NS * NS, first + (index + 1) * HOLD_NS * NS) for index in range(count)]


def leakage_point(cell: Cell, vdd: float, members: list[int], label: str) -> Point:
    """Clock the stored bits in, then hold each state of the clock and the data for HOLD_NS in turn.

    The clock only rises with every D equal to its stored Q, so the stored bits stay put throughout.
    """
    found = leakage_states(cell)
    slew = middle(cell.slews)
    full = ramp(slew)
    frame = cycle(slew, slew, cell.window, slew)
    stored = found[members[0]]
    levels = {cell.clock: False, **{pin: stored[q] for pin, (q, _) in cell.bits.items()}}
    waveforms = {pin: [(0.0, volts(level, vdd))] for pin, level in levels.items()}
    waveforms[cell.clock] += [(frame.a, 0.0), (frame.a + full, vdd), (frame.a_fall, vdd), (frame.a_fall + full, 0.0)]

    def move(pin: str, value: bool, time: float):
        if levels[pin] != value:
            waveforms[pin] += [(time, volts(levels[pin], vdd)), (time + full, volts(value, vdd))]
            levels[pin] = value

    slots = leakage_slots(cell, len(members))
    for (start, _), number_ in zip(slots, members):
        state = found[number_]
        if state[cell.clock] != levels[cell.clock]:
            for pin, (q, _) in cell.bits.items():
                move(pin, state[q], start)
            move(cell.clock, state[cell.clock], start + 2 * full)
        for pin in cell.bits:
            move(pin, state[pin], start + 4 * full)
    stop = slots[-1][1]
    point = Point(label, waveforms, {output: cell.loads[0] * PF for output in cell.outputs}, stop=stop,
                  step=HOLD_STEP)
    for index, (start, end) in enumerate(slots):
        for reading, at in (("middle", (start + end) / 2), ("end", end)):
            for pin in ("VDD", *cell.driven):
                point.measures.append(f"i_{pin.lower()}_{reading}{index} find i({source(pin)}) at={moment(at)}")
                point.figures.append(f"i_{pin.lower()}_{reading}{index}")
        for output in cell.outputs:
            point.measures.append(f"v_{output.lower()}{index} find v({output.lower()}) at={moment(end)}")
            point.figures.append(f"v_{output.lower()}{index}")
    return point


# Plan

def plan(cell: Cell, corner: Corner) -> list[Point]:
    vdd = corner.vdd
    points = []
    for load_number, load in enumerate(cell.loads):
        points.append(arc_point(cell, vdd, load, arc_label(load_number)))

    # Each reference runs just before the searches that read its kept delays
    for pairing in PAIRINGS:
        for data_number, data_slew in enumerate(cell.constraint_slews):
            for clock_number, clock_slew in enumerate(cell.constraint_slews):
                points.append(reference_point(cell, vdd, pairing, data_slew, clock_slew,
                                              reference_label(pairing, data_number, clock_number)))
                for kind in SEARCHES:
                    points.append(constraint_point(cell, vdd, kind, pairing, data_slew, clock_slew,
                                                   constraint_label(kind, pairing, data_number, clock_number)))

    points.append(reference_point(cell, vdd, "rise", PULSE_SLEW_NS, PULSE_SLEW_NS, PULSE_REFERENCE))
    points += [pulse_point(cell, vdd, kind) for kind in PULSES]

    for slew_number, slew in enumerate(cell.slews):
        points.append(idle_point(cell, vdd, slew, idle_label(slew_number)))
    for number_, members in enumerate(leakage_groups(cell)):
        points.append(leakage_point(cell, vdd, members, leakage_label(number_)))
    return points


# Reduce

def table(rows: int, columns: int) -> list[list[float]]:
    return [[0.0] * columns for _ in range(rows)]


def check_level(values: dict, name: str, target: float, vdd: float, label: str):
    if not abs(values[name] - target) <= RAIL_SHARE * vdd:
        raise MeasureError(f"{label}: {name} at {values[name]:.3f} V, expected {target:.3f} V")


def arcs(cell: Cell, vdd: float, pin: str, figures: dict, idle: list[float]) -> list[Arc]:
    """Clock to Q and QN of one bit; idle holds the clock's rise energy with no output moving, per slew."""
    tag = search_tag(cell, pin)
    found = {}
    for role, output in roles(cell, pin).items():
        arc = Arc(output, cell.clock, "non_unate", timing_type="rising_edge", slews=list(cell.slews),
                  loads=list(cell.loads))
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc.tables[name] = table(len(cell.slews), len(cell.loads))
        for name in ("rise_power", "fall_power"):
            arc.energy[name] = table(len(cell.slews), len(cell.loads))
        found[role] = arc
    captures = arc_captures(cell)[0]
    for load_number, load in enumerate(cell.loads):
        label = arc_label(load_number)
        values = figures[label]
        for capture in captures:
            edge, slew_number = capture.number, capture.slew
            energy = arc_energy(cell, values, capture, vdd, load, idle[slew_number])
            for role, arc in found.items():
                rising = capture.value if role == "q" else not capture.value
                way = "rise" if rising else "fall"
                check_level(values, f"level_{tag}{role}{edge}", volts(rising, vdd), vdd, label)
                arc.tables[f"cell_{way}"][slew_number][load_number] = values[f"delay_{tag}{role}{edge}"] / NS
                arc.tables[f"{way}_transition"][slew_number][load_number] = values[f"slew_{tag}{role}{edge}"] / NS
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
    reference = figures[PULSE_REFERENCE]
    for pin in cell.bits:
        check_reference(cell, reference, pin, captured(cell, pin, "rise"), vdd, PULSE_REFERENCE)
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
        label = idle_label(slew_number)
        values = figures[label]
        for number_, (pin, way, start, end) in enumerate(idle_edges(cell, slew), 1):
            for output in cell.outputs:
                name = output.lower()
                swing = values[f"most_{name}{number_}"] - values[f"least_{name}{number_}"]
                if not swing <= RAIL_SHARE * vdd:
                    raise MeasureError(f"{label}: {output} moved by {swing:.3f} V on an edge of {pin}"
                                       " that should move no output")
            energy = -vdd * (values[f"charge{number_}"] - values[f"settled{number_}"] * (end - start))
            pins[pin].hidden[f"{way}_power"].append(energy)
            if slew_number == len(cell.slews) // 2:
                setattr(pins[pin], f"{way}_capacitance", abs(values[f"input{number_}"]) / vdd / PF)
    return pins


def leakage(cell: Cell, vdd: float, figures: dict) -> list[Leakage]:
    states = leakage_states(cell)
    found = {}
    for group, members in enumerate(leakage_groups(cell)):
        label = leakage_label(group)
        values = figures[label]
        for index, number_ in enumerate(members):
            state = states[number_]
            where = f"{label} state {condition(state)}"
            for pin, (q, qn) in cell.bits.items():
                check_level(values, f"v_{q.lower()}{index}", volts(state[q], vdd), vdd, where)
                check_level(values, f"v_{qn.lower()}{index}", volts(not state[q], vdd), vdd, where)
            powers = {}
            for reading in ("middle", "end"):
                power = -vdd * values[f"i_vdd_{reading}{index}"]
                power -= sum(volts(state[pin], vdd) * values[f"i_{pin.lower()}_{reading}{index}"]
                             for pin in cell.driven)
                powers[reading] = power
            drift = abs(powers["end"] - powers["middle"])
            if drift > max(SETTLED_SHARE * abs(powers["end"]), SETTLED_FLOOR * vdd):
                raise MeasureError(f"{where}: leakage moved from {powers['middle']:.4g} W to {powers['end']:.4g} W"
                                   " over the second half of the hold, so it has not settled")
            found[number_] = Leakage(condition(state), powers["end"])
    return [found[number_] for number_ in range(len(states))]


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
        result.arcs += arcs(cell, vdd, pin, figures, pins[cell.clock].hidden["rise_power"])
    result.outputs = {output: result.outputs[output] for output in cell.outputs}
    result.leakage = leakage(cell, vdd, figures)
    return result
