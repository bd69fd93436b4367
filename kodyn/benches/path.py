"""Path bench of the central-five block."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kodyn import sta, timing
from kodyn.benches import keeper, netlist, wrdata
from kodyn.benches.netlist import NetlistError
from kodyn.characterise import corners
from kodyn.characterise.corners import LIBERTY, CornerError
from kodyn.characterise.run import errors
from kodyn.sta import Point, StaError
from kodyn.timing import CheckPath, CornerTiming, TimingError

ROOT = Path(__file__).resolve().parents[2]
CELL = "central_five"
SCRIPT = ROOT / "flow" / "timing.tcl"
BLOCK = Path("build") / "block"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
AGREEMENT = "path_agreement"
INSTANCE = "xblock"
BITS = 16
BYTE = 8
PARKED = (1 << BITS) - 1

# Shape the stimulus in ns
PERIOD_NS = 10.0
# flow/timing.tcl drives every input with 50 ps from 20% to 80%, so each ramp runs 50 ps / 0.6 from rail to rail.
SLEW_NS = 0.05
RAMP_NS = SLEW_NS / 0.6
PARK_NS = 10.0
AVERAGE_NS = 2.0

# The print step also caps ngspice's time step.
STEP_PS = 20
TIMEOUT_S = 1800

# Bound each segment's error
SHARE = 0.05
FLOOR_PS = 2.0

DECK = "path.sp"
LOG = "path.log"
TABLE = "path.txt"
CLOCK_VECTOR = "v(clk)"
SUPPLY_VECTOR = "i(vdd)"
SUPPLY = "vdd"

LOADS = "loads.tcl"
CELLS = ROOT / "build" / "extracted"
SUPPLIES = {"vdd", "vss", "vref"}

MISSING = re.compile(r"is not available or has zero length")
DRIVER = re.compile(r"QN(\d+)")
INPUT = re.compile(r"D(\d+)")
GATE_INPUT = re.compile(r"A\d+")
BIT = re.compile(r"d\[(\d+)\]")


class PathError(RuntimeError):
    pass


# Map pins to nets

def connections(text: str, module: str = CELL) -> dict[str, dict[str, str]]:
    """Each instance's connected pins and their nets."""
    return {name: pins for name, (_, pins) in instances(text, module).items()}


def masters(text: str, module: str = CELL) -> dict[str, str]:
    """Each instance's cell."""
    return {name: master for name, (master, _) in instances(text, module).items()}


def instances(text: str, module: str = CELL) -> dict[str, tuple[str, dict[str, str]]]:
    """Each instance's cell, connected pins and their nets."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if match is None:
        raise PathError(f"the Verilog has no module {module}")
    found: dict[str, tuple[str, dict[str, str]]] = {}
    for statement in match.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire"):
            continue
        instance = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if instance is None:
            raise PathError(f"unreadable Verilog statement {statement[:80]!r}")
        master, name, body = instance.groups()
        if name in found:
            raise PathError(f"the Verilog names instance {name} twice")
        pins = {}
        remainder = body.strip()
        while remainder:
            pin = re.match(r"\.(\w+) ?\( ?([^()\s]*) ?\) ?(?:, ?|$)", remainder)
            if pin is None:
                raise PathError(f"{name}: unreadable connection {remainder[:60]!r}")
            if pin.group(2):
                pins[pin.group(1)] = pin.group(2)
            remainder = remainder[pin.end():]
        found[name] = (master, pins)
    if not found:
        raise PathError(f"module {module} holds no instance")
    return found


def pin_net(found: dict[str, dict[str, str]], pin: str) -> str:
    """The net of an instance pin written instance/PIN."""
    if "/" not in pin:
        raise PathError(f"{pin} is no instance pin")
    instance, name = pin.rsplit("/", 1)
    if instance not in found:
        raise PathError(f"the Verilog has no instance {instance}")
    if name not in found[instance]:
        raise PathError(f"{instance} has nothing on pin {name}")
    return found[instance][name]


def point_net(found: dict[str, dict[str, str]], point: Point) -> str:
    return point.pin if point.cell in ("in", "out") else pin_net(found, point.pin)


def bit_of(found: dict[str, dict[str, str]], net: str) -> int:
    """The bit of d behind a QN net, found through the flop pin QNi that drives it and that flop's Di."""
    sources = [(instance, DRIVER.fullmatch(pin)) for instance, pins in found.items()
               for pin, other in pins.items() if other == net and DRIVER.fullmatch(pin)]
    if len(sources) != 1:
        raise PathError(f"net {net} has {len(sources)} QN drivers, not one")
    instance, driver = sources[0]
    data = found[instance].get(f"D{driver.group(1)}")
    bit = BIT.fullmatch(data or "")
    if bit is None:
        raise PathError(f"{instance}/D{driver.group(1)} takes {data}, not a bit of d")
    return int(bit.group(1))


def gate_bits(found: dict[str, dict[str, str]], gate: str) -> dict[str, int]:
    """The bit of d behind each input of a CCD gate."""
    if gate not in found:
        raise PathError(f"the Verilog has no instance {gate}")
    pins = {pin: bit_of(found, net) for pin, net in found[gate].items() if GATE_INPUT.fullmatch(pin)}
    if not pins:
        raise PathError(f"{gate} has no inputs A0, A1, ...")
    return pins


# Load each routed net as signoff extracted it

def capacitors(text: str, name: str) -> list[tuple[str, str, float]]:
    """The capacitors of a flat subcircuit as their two nodes and farads."""
    found = []
    for element in netlist.read(text, name).elements:
        if isinstance(element, str) and element[0] in "cC":
            words = element.split()
            if len(words) < 4:
                raise PathError(f"{name}: unreadable capacitor {element[:60]!r}")
            found.append((words[1].lower(), words[2].lower(), netlist.value(words[3])))
    if not found:
        raise PathError(f"{name} holds no capacitor, so it is no extracted netlist")
    return found


def net_capacitance(found: list[tuple[str, str, float]], net: str) -> float:
    """Every capacitor on a net, with a coupling capacitor counted as if its other node were still."""
    net = net.lower()
    return sum(value for one, other, value in found if net in (one, other) and one != other)


def wiring_loads(block: str, cells: dict[str, str], wiring: dict[str, dict[str, str]],
                 placed: dict[str, str]) -> dict[str, float]:
    """The capacitance in F that each routed net adds to the extracted pin nets of its cells.

    The Liberty tables were characterised on the extracted cells, whose pin nets carry their own wiring inside the
    cell, so that part is taken off the block's figure for the net.
    """
    total = capacitors(block, CELL)
    pins: dict[str, list[tuple[str, str]]] = {}
    for instance, connected in wiring.items():
        for pin, net in connected.items():
            pins.setdefault(net, []).append((instance, pin))
    own_caps: dict[str, list[tuple[str, str, float]]] = {}
    loads = {}
    for net, found in sorted(pins.items()):
        if net.lower() in SUPPLIES:
            continue
        own = 0.0
        for instance, pin in found:
            master = placed.get(instance)
            if master not in cells:
                raise PathError(f"no extracted netlist of {master or 'the cell'} of instance {instance}")
            if master not in own_caps:
                own_caps[master] = capacitors(cells[master], master)
            own += net_capacitance(own_caps[master], pin)
        added = net_capacitance(total, net) - own
        if added < 0:
            raise PathError(f"net {net} has {(added + own) * 1e15:.4g} fF in the block, less than the {own * 1e15:.4g}"
                            " fF of its cells' own pin nets")
        loads[net] = added
    if not loads:
        raise PathError("the routed Verilog connects no signal net")
    return loads


def cell_netlists(placed: dict[str, str], folder: Path) -> dict[str, str]:
    """The extracted netlist of every cell that has signal pins in the block."""
    found = {}
    for master in sorted(set(placed.values())):
        path = folder / f"{master}.spice"
        if path.is_file():
            found[master] = path.read_text()
    return found


def loads_script(loads: dict[str, float]) -> str:
    """set_load of each net's wire capacitance in pF, refusing a name that matches no net or several."""
    lines = [
        "# Wire capacitance of each routed net, from the flat extracted block less the cells' own pin nets",
        "proc wire_load {name capacitance} {",
        "  set found [get_nets -quiet $name]",
        "  if {[llength $found] != 1} {",
        '    error "loads: $name matches [llength $found] nets"',
        "  }",
        "  set_load $capacitance $found",
        "  incr ::loaded_nets",
        "  lappend ::loaded_names [get_full_name $found]",
        "}",
        "set loaded_nets 0",
        "set loaded_names {}",
    ]
    lines += [f"wire_load {{{net}}} {value * 1e12:.6g}" for net, value in sorted(loads.items())]
    return "\n".join(lines) + "\n"


# Check OpenSTA's segments

@dataclass(frozen=True)
class Segment:
    name: str
    points: tuple[Point, ...]
    gate: str  # the CCDOR8 instance on the segment
    end: Point

    @property
    def start(self) -> Point:
        return self.points[0]

    @property
    def arrival_ps(self) -> float:
        return (self.end.time - self.start.time) * 1000

    def describe(self) -> str:
        marks = {"rise": "^", "fall": "v"}
        return " ".join(f"{found.pin} {marks[found.edge]}" for found in self.points)


def clock_start(found: CheckPath, edge: str, name: str) -> Point:
    first = found.points[0]
    if first.pin != "clk" or first.cell != "in" or first.edge != edge or found.edge != edge:
        raise PathError(f"the {name} segment starts at {first.pin} ({first.cell}) {first.edge}, launched on the"
                        f" {found.edge} edge of {found.clock}, not at port clk on its {edge} edge")
    return first


def drivers(found: CheckPath, cell: str) -> list[tuple[int, Point]]:
    return [(index, point) for index, point in enumerate(found.points)
            if point.cell == cell and point.capacitance is not None]


def clock_segment(found: CheckPath) -> Segment:
    """Falling clk through INV_X4 and a CCDOR8 to a DFF2 D pin."""
    clock_start(found, "fall", "clock")
    inverters, gates = drivers(found, "INV_X4"), drivers(found, "CCDOR8")
    end = found.points[-1]
    if len(gates) != 1:
        raise PathError(f"the clock segment passes {len(gates)} CCDOR8 outputs, not one")
    if not inverters or inverters[0][0] > gates[0][0]:
        raise PathError("the clock segment passes no INV_X4 output before its CCDOR8")
    if end.cell != "DFF2" or not INPUT.fullmatch(end.port):
        raise PathError(f"the clock segment ends at {end.pin} ({end.cell}), not at a DFF2 D pin")
    return Segment("clock", found.points, gates[0][1].instance, end)


def launch_segment(found: CheckPath) -> Segment:
    """Rising clk through a DFF2 from CLK to QN to a CCDOR8 A pin."""
    clock_start(found, "rise", "launch")
    clocks = [index for index, point in enumerate(found.points)
              if point.cell == "DFF2" and point.port == "CLK" and point.capacitance is None]
    outputs = drivers(found, "DFF2")
    end = found.points[-1]
    if len(clocks) != 1 or len(outputs) != 1:
        raise PathError(f"the launch segment passes {len(clocks)} DFF2 clock pins and {len(outputs)} DFF2"
                        " outputs, not one of each")
    index, output = outputs[0]
    if not DRIVER.fullmatch(output.port) or index < clocks[0]:
        raise PathError(f"the launch segment leaves its flop at {output.pin}, not at a QN pin after CLK")
    if found.points[clocks[0]].instance != output.instance:
        raise PathError(f"the launch segment enters {found.points[clocks[0]].pin} and leaves {output.pin}")
    if end.cell != "CCDOR8" or not GATE_INPUT.fullmatch(end.port):
        raise PathError(f"the launch segment ends at {end.pin} ({end.cell}), not at a CCDOR8 A pin")
    return Segment("launch", found.points, end.instance, end)


def end_net(found: dict[str, dict[str, str]], segment: Segment) -> str:
    """The net at the segment's end, which its last driving pin must reach."""
    net = point_net(found, segment.end)
    driving = [point for point in segment.points if point.capacitance is not None]
    source = point_net(found, driving[-1])
    if source != net:
        raise PathError(f"the {segment.name} segment reaches {segment.end.pin} on {net} from {driving[-1].pin}"
                        f" on {source}")
    return net


# Drive the block

def one_hot(position: int) -> int:
    return (1 << position) | (1 << (position + BYTE))


def timed_sequence(bit: int) -> list[int]:
    """Values launched at the rising edges of clk, one per cycle, with the parked value last.

    The first zero sets every QN high, so that every QN falls and rises at a known edge. The one-hot values end with
    the launch bit's position, and the value after them clears the launch bit alone, so that its QN rises while no other
    QN moves. OpenSTA has no crosstalk analysis, and a neighbour moving the other way would add its coupling twice.
    """
    if not 0 <= bit < BITS:
        raise PathError(f"d has no bit {bit}")
    position, byte = bit % BYTE, bit // BYTE
    order = [(position + 1 + step) % BYTE for step in range(BYTE)]
    partner = 1 << (position + BYTE * (1 - byte))
    return [0, *(one_hot(place) for place in order), partner, 0, PARKED]


def parked_sequence() -> list[int]:
    """Zero, then the parked value, which leaves the block as the end of the timed sequence does."""
    return [0, PARKED]


def launch_ns(number: int) -> float:
    """The rising edge that launches the value at this place of the sequence."""
    return (number + 1) * PERIOD_NS


def stop_ns(values: list[int]) -> float:
    return launch_ns(len(values) - 1) + PARK_NS


def pwl(start: float, changes: list[tuple[float, float]]) -> str:
    """Straight ramps of RAMP_NS centred on each change of level."""
    points = [(0.0, start)]
    level = start
    for centre, new in changes:
        if new == level:
            continue
        if centre - RAMP_NS / 2 <= points[-1][0]:
            raise PathError(f"a ramp at {centre} ns overlaps the one before it")
        points += [(centre - RAMP_NS / 2, level), (centre + RAMP_NS / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{when:.6f}n {value:.6g}" for when, value in points) + ")"


def clock_wave(values: list[int], vdd: float) -> str:
    """clk high from the start, low for the second half of each cycle up to the last launch."""
    changes = []
    for number in range(len(values)):
        changes += [(launch_ns(number) - PERIOD_NS / 2, 0.0), (launch_ns(number), vdd)]
    return pwl(vdd, changes)


def data_wave(values: list[int], bit: int, vdd: float) -> str:
    """d[bit] from 0, changing in the middle of the low phase before each launch."""
    changes = [(launch_ns(number) - PERIOD_NS / 4, vdd * (value >> bit & 1)) for number, value in enumerate(values)]
    return pwl(0.0, changes)


def evaluations(values: list[int], bits: dict[str, int]) -> list[tuple[str, float]]:
    """The first cycle with each input of the gate low alone, as the pin and the falling edge of clk that evaluates."""
    found = []
    for number, value in enumerate(values[:-1]):
        low = [pin for pin, bit in bits.items() if value >> bit & 1]
        if len(low) == 1 and low[0] not in (pin for pin, _ in found):
            found.append((low[0], launch_ns(number) + PERIOD_NS / 2))
    seen = [pin for pin, _ in found]
    if sorted(seen) != sorted(bits):
        missing = sorted(set(bits) - set(seen))
        raise PathError(f"the sequence holds the gate's inputs low alone as {seen}, missing {missing}")
    return found


def moves(values: list[int], bit: int, edge: str) -> float:
    """The rising edge of clk at which QN of a bit moves in the given direction, before the parked launch."""
    wanted = (1, 0) if edge == "rise" else (0, 1)
    edges = [launch_ns(number) for number in range(1, len(values) - 1)
             if (values[number - 1] >> bit & 1, values[number] >> bit & 1) == wanted]
    if len(edges) != 1:
        raise PathError(f"QN of d[{bit}] makes {len(edges)} {edge} moves in the sequence, not one")
    return edges[0]


def quiet(values: list[int], bit: int, when: float) -> None:
    """Refuse a launch edge at which any other bit moves as well."""
    number = round(when / PERIOD_NS) - 1
    if not 0 < number < len(values) or abs(launch_ns(number) - when) > 1e-9:
        raise PathError(f"no value of the sequence is launched at {when:g} ns")
    moved = values[number] ^ values[number - 1]
    if moved != 1 << bit:
        others = [other for other in range(BITS) if moved >> other & 1 and other != bit]
        raise PathError(f"d[{', '.join(map(str, others))}] also move at the launch edge of d[{bit}] at {when:g} ns")


# Read the waveforms

@dataclass(frozen=True)
class Waves:
    times: list[float]  # ns
    columns: dict[str, list[float]]

    def column(self, name: str) -> list[float]:
        if name.lower() not in self.columns:
            raise PathError(f"ngspice wrote no vector {name}")
        return self.columns[name.lower()]


def read_waves(path: Path, stop: float) -> Waves:
    """The table that wrdata wrote, which must run from 0 to the stop time in rising steps."""
    try:
        table = wrdata.read(path)
    except wrdata.TableError as error:
        raise PathError(str(error)) from None
    if "time" not in table:
        raise PathError(f"{path.name} has no time column")
    times = [value * 1e9 for value in table.pop("time")]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PathError(f"the time in {path.name} does not rise in every row")
    if abs(times[0]) > 1e-6 or abs(times[-1] - stop) > 1e-3:
        raise PathError(f"{path.name} runs from {times[0]:.6g} to {times[-1]:.6g} ns, not from 0 to {stop:g} ns")
    return Waves(times, table)


def crossings(times: list[float], values: list[float], level: float, edge: str) -> list[float]:
    """Where a wave crosses a level in one direction, interpolated between points."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        rising = before < level <= after
        falling = before > level >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = (level - before) / (after - before)
            found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def level_at(times: list[float], values: list[float], when: float) -> float:
    for index in range(len(times) - 1):
        if times[index] <= when <= times[index + 1]:
            share = (when - times[index]) / (times[index + 1] - times[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise PathError(f"no point at {when:g} ns")


def delay_ps(waves: Waves, net: str, clock_edge: str, edge: str, nominal: float, vdd: float) -> float:
    """From clk crossing VDD/2 at an edge to the net's first crossing in its direction, before clk turns again."""
    half = vdd / 2
    clock = waves.column(CLOCK_VECTOR)
    starts = [when for when in crossings(waves.times, clock, half, clock_edge)
              if abs(when - nominal) < PERIOD_NS / 4]
    if len(starts) != 1:
        raise PathError(f"clk crosses VDD/2 in its {clock_edge} edge {len(starts)} times near {nominal:g} ns")
    start = starts[0]
    wave = waves.column(net)
    before = level_at(waves.times, wave, start)
    if (before > half) != (edge == "fall"):
        raise PathError(f"{net} is already at {before:.4g} V when clk crosses VDD/2 at {start:.4f} ns")
    ends = [when for when in crossings(waves.times, wave, half, edge) if start < when < nominal + PERIOD_NS / 2]
    if not ends:
        raise PathError(f"{net} never crosses VDD/2 in its {edge} edge after clk at {start:.4f} ns")
    return (ends[0] - start) * 1000


def clock_delays(waves: Waves, net: str, edge: str, cycles: list[tuple[str, float]], vdd: float) -> dict[str, float]:
    """Segment 1 in every cycle, by the input that was low."""
    return {pin: delay_ps(waves, net, "fall", edge, nominal, vdd) for pin, nominal in cycles}


def slowest(delays: dict[str, float]) -> tuple[str, float]:
    if not delays:
        raise PathError("no cycle of the clock segment was measured")
    pin = max(delays, key=delays.get)
    return pin, delays[pin]


def mean_current(waves: Waves, name: str, start: float, stop: float) -> float:
    """The mean of a current over a window, by the trapezoid rule over the whole time steps inside it.

    ngspice's trapezoid integration leaves the supply current ringing from one step to the next, at typ by about 150
    times the parked current. Each whole step averages the ringing out, and a part of a step would not.
    """
    values = waves.column(name)
    points = [(when, value) for when, value in zip(waves.times, values) if start <= when <= stop]
    if stop <= start or len(points) < 2 or points[-1][0] - points[0][0] < 0.9 * (stop - start):
        raise PathError(f"the run covers {waves.times[0]:g} to {waves.times[-1]:g} ns, which leaves too few"
                        f" points in the window {start:g} to {stop:g} ns")
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def parked_ma(waves: Waves, stop: float) -> float:
    """VDD supply current, which ngspice gives as negative into its source, in mA."""
    drawn = -mean_current(waves, SUPPLY_VECTOR, stop - AVERAGE_NS, stop) * 1e3
    if not math.isfinite(drawn) or drawn <= 0:
        raise PathError(f"the parked supply current reads {drawn:.6g} mA, which no block draws")
    return drawn


# Compare with OpenSTA

def bound_ps(spice: float) -> float:
    if not math.isfinite(spice) or spice <= 0:
        raise PathError(f"an ngspice arrival of {spice} ps has no bound")
    return max(SHARE * spice, FLOOR_PS)


@dataclass(frozen=True)
class Comparison:
    name: str
    sta_ps: float
    spice_ps: float

    @property
    def error_ps(self) -> float:
        return abs(self.spice_ps - self.sta_ps)

    @property
    def bound_ps(self) -> float:
        return bound_ps(self.spice_ps)

    @property
    def ratio(self) -> float:
        return self.error_ps / self.bound_ps


def worst(comparisons: list[Comparison]) -> Comparison:
    if not comparisons:
        raise PathError("no segment was compared")
    for found in comparisons:
        if not (math.isfinite(found.sta_ps) and found.sta_ps > 0):
            raise PathError(f"the OpenSTA arrival of the {found.name} segment is {found.sta_ps} ps")
    return max(comparisons, key=lambda found: found.ratio)


# Plan the run

@dataclass(frozen=True)
class Plan:
    """Both segments and where the run measures them."""

    clock: Segment
    launch: Segment
    clock_net: str
    launch_net: str
    cycles: list[tuple[str, float]]  # input pin held low alone, and the falling edge of clk in ns
    launch_edge: float  # ns
    values: list[int]


def read_segments(report: Path, corner: str) -> tuple[CornerTiming, Segment, Segment]:
    found = timing.read(report, corner)
    return found, clock_segment(found.setup), launch_segment(found.domino)


def plan(clock: Segment, launch: Segment, wiring: dict[str, dict[str, str]]) -> Plan:
    clock_net, launch_net = end_net(wiring, clock), end_net(wiring, launch)
    bit = bit_of(wiring, launch_net)
    values = timed_sequence(bit)
    cycles = evaluations(values, gate_bits(wiring, clock.gate))
    edge = moves(values, bit, launch.end.edge)
    quiet(values, bit, edge)
    return Plan(clock, launch, clock_net, launch_net, cycles, edge, values)


@dataclass(frozen=True)
class Block:
    """The extracted block with its bus bits renamed."""

    text: str
    ports: list[str]

    def probe(self, net: str) -> str:
        flat = netlist.bus_name(net).lower()
        if flat in (port.lower() for port in self.ports):
            return f"v({flat})"
        if flat not in {word.lower() for word in self.text.split()}:
            raise PathError(f"the extracted netlist has no net {net}")
        return f"v({INSTANCE}.{flat})"


def read_block(path: Path) -> Block:
    if not path.is_file():
        raise PathError(f"no netlist {path}")
    text = netlist.bus_names(path.read_text())
    heads = [line for line in netlist.logical_lines(text) if re.match(rf"\.subckt\s+{CELL}(\s|$)", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise PathError(f"the netlist has {len(heads)} .subckt {CELL}, not one")
    return Block(text, heads[0].split()[2:])


def port_nodes(ports: list[str]) -> list[str]:
    """The deck's node for each port of the renamed block."""
    known = {"clk": "clk", "hit_lo_n": "hit_lo_n", "hit_hi_n": "hit_hi_n", "vdd": SUPPLY, "vss": "0"}
    known |= {netlist.bus_name(f"d[{bit}]"): netlist.bus_name(f"d[{bit}]") for bit in range(BITS)}
    nodes = []
    for port in ports:
        if port.lower() not in known:
            raise PathError(f"{CELL} has a port {port} that the bench does not know")
        nodes.append(known.pop(port.lower()))
    if known:
        raise PathError(f"{CELL} has no port {', '.join(sorted(known))}")
    return nodes


# Measure both segments

def compare(waves: Waves, found: Plan, block: Block, vdd: float) -> tuple[list[Comparison], dict[str, float]]:
    """Both segments in ngspice against OpenSTA, with segment 1 in every cycle by the input held low."""
    delays = clock_delays(waves, block.probe(found.clock_net), found.clock.end.edge, found.cycles, vdd)
    _, clock = slowest(delays)
    launch = delay_ps(waves, block.probe(found.launch_net), "rise", found.launch.end.edge, found.launch_edge, vdd)
    comparisons = [Comparison("clock", found.clock.arrival_ps, clock),
                   Comparison("launch", found.launch.arrival_ps, launch)]
    return comparisons, delays


@dataclass
class Results:
    figures: dict[str, float] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    def add(self, name: str, number: float) -> None:
        if not math.isfinite(number):
            raise PathError(f"{name} is {number}")
        self.figures[name] = number

    def lines(self) -> list[str]:
        return [f"{name} = {number:.10g}" for name, number in self.figures.items()]


def compared_corners(specification: Path = corners.SPECIFICATION) -> list[str]:
    """The corners at which the specification's agreement row compares the segments."""
    try:
        table = tomllib.loads(specification.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"cannot read the specification {specification} ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == AGREEMENT]
    if len(rows) != 1 or not rows[0].get("corners"):
        raise PathError(f"{specification} has no single row {AGREEMENT} that names its corners")
    return list(rows[0]["corners"])


def figures(found: CornerTiming | None, comparisons: list[Comparison], parked: float) -> Results:
    """Timing and both segments where Liberty exists, and the parked current at every corner."""
    results = Results()
    if found is not None:
        results.add("min_period_ns", found.shortest_period)
        results.add("hold_slack_ps", found.hold_slack * 1000)
        for comparison in comparisons:
            results.add(f"{comparison.name}_sta_ps", comparison.sta_ps)
            results.add(f"{comparison.name}_spice_ps", comparison.spice_ps)
            results.add(f"{comparison.name}_error_ps", comparison.error_ps)
            results.add(f"{comparison.name}_bound_ps", comparison.bound_ps)
    if comparisons:
        larger = worst(comparisons)
        results.add("error_over_bound", larger.ratio)
        results.notes.append(f"the {larger.name} segment is the further from OpenSTA against its bound")
    results.add("parked_high_ma", parked)
    return results


# Run OpenSTA and ngspice

@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    netlist: Path
    header: Path
    block: Path
    cells: Path = CELLS

    @property
    def timed(self) -> bool:
        return self.corner in LIBERTY


def opensta(setup: Setup, loads: Path, report=print) -> tuple[CornerTiming, Segment, Segment]:
    """Time the routed block at the corner with the given net loads, with the report in the run folder."""
    reports = setup.folder / "timing"
    settings = {"CORNER": setup.corner, "BLOCK_DIR": str(setup.block), "REPORT_DIR": str(reports),
                "LOADS": str(loads)}
    start = time.monotonic()
    sta.run(SCRIPT, setup.folder, settings, cwd=ROOT)
    found = read_segments(reports / f"{setup.corner}.rpt", setup.corner)
    report(f"path: {setup.corner}: OpenSTA took {time.monotonic() - start:.1f} s")
    return found


def deck(setup: Setup, copy: Path, ports: list[str], values: list[int], vectors: list[str]) -> str:
    lines = [
        f"* {CELL} path bench at {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{copy}"',
        f"{SUPPLY} {SUPPLY} 0 {setup.vdd:.10g}",
        f"vclk clk 0 {clock_wave(values, setup.vdd)}",
        *(f"vd{bit} {netlist.bus_name(f'd[{bit}]')} 0 {data_wave(values, bit, setup.vdd)}" for bit in range(BITS)),
        f"{INSTANCE} {' '.join(port_nodes(ports))} {CELL}",
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {STEP_PS}p {stop_ns(values):g}n",
        f"wrdata {TABLE} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_run(log: str, code: int) -> None:
    """Fail on any ngspice error, and on a vector it could not find, which it only warns about."""
    found = errors(log) + [line.strip() for line in log.splitlines() if MISSING.search(line)]
    if found:
        raise PathError(f"ngspice failed: {found[0]}")
    if code != 0:
        raise PathError(f"ngspice exited with {code}")


def simulate(setup: Setup, block: Block, values: list[int], probes: list[str], report=print) -> Waves:
    """Write the renamed block and the deck, run ngspice once and read its table."""
    vectors = [CLOCK_VECTOR, *dict.fromkeys(probes), SUPPLY_VECTOR]
    setup.folder.mkdir(parents=True, exist_ok=True)
    for name in (TABLE, LOG):
        (setup.folder / name).unlink(missing_ok=True)
    copy = setup.folder / f"{CELL}.flat.spice"
    copy.write_text(block.text)
    (setup.folder / DECK).write_text(deck(setup, copy, block.ports, values, vectors))
    (setup.folder / ".spiceinit").write_text(corners.spiceinit())

    stop = stop_ns(values)
    report(f"path: {setup.corner}: ngspice runs {stop:g} ns of the block")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    start = time.monotonic()
    with open(setup.folder / LOG, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=setup.folder, env=environment, text=True,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise PathError(f"ngspice took longer than {TIMEOUT_S} s") from None
    report(f"path: {setup.corner}: ngspice took {time.monotonic() - start:.1f} s")
    check_run((setup.folder / LOG).read_text(errors="replace"), done.returncode)
    return read_waves(setup.folder / TABLE, stop)


def measure(setup: Setup, report=print) -> Results:
    block = read_block(setup.netlist)
    if not setup.timed:
        report(f"path: {setup.corner} has no Liberty, so neither timing nor the path comparison ran there")
        values = parked_sequence()
        waves = simulate(setup, block, values, [], report)
        return figures(None, [], parked_ma(waves, stop_ns(values)))

    # Load the routed nets as signoff extracted them
    verilog = setup.block / "6_final.v"
    if not verilog.is_file():
        raise PathError(f"no routed Verilog {verilog}")
    text = verilog.read_text()
    wiring, placed = connections(text), masters(text)
    loads = wiring_loads(setup.netlist.read_text(), cell_netlists(placed, setup.cells), wiring, placed)
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / LOADS).write_text(loads_script(loads))
    report(f"path: {setup.corner}: {len(loads)} nets carry {sum(loads.values()) * 1e15:.1f} fF of wiring")

    # Time the block and place both segments on the extracted nets
    found, clock, launch = opensta(setup, setup.folder / LOADS, report)
    report(f"path: {setup.corner}: clock segment {clock.describe()}")
    report(f"path: {setup.corner}: launch segment {launch.describe()}")
    if setup.corner not in compared_corners():
        report(f"path: {setup.corner}: the specification compares the segments at {' and '.join(compared_corners())}"
               " only, so ngspice runs the parked state alone here")
        values = parked_sequence()
        waves = simulate(setup, block, values, [], report)
        return figures(found, [], parked_ma(waves, stop_ns(values)))
    chosen = plan(clock, launch, wiring)
    values = chosen.values

    # Simulate both segments and the parked state in one run
    waves = simulate(setup, block, values, [block.probe(chosen.clock_net), block.probe(chosen.launch_net)], report)
    comparisons, delays = compare(waves, chosen, block, setup.vdd)
    listing = ", ".join(f"{pin} {delay:.1f}" for pin, delay in delays.items())
    report(f"path: {setup.corner}: clock segment in ps with each input of {clock.gate} low: {listing}")
    results = figures(found, comparisons, parked_ma(waves, stop_ns(values)))
    low, _ = slowest(delays)
    results.notes[:0] = [f"the clock segment is slowest with {clock.gate}/{low} low",
                         f"the launch segment was measured on {chosen.launch_net} at the rising edge of clk at"
                         f" {chosen.launch_edge:g} ns"]
    return results


def setup_from(arguments) -> Setup:
    """Take the run from signoff's environment, or outside signoff from the options."""
    block = arguments.block or BLOCK
    if os.environ.get("SIGNOFF_NETLIST") and not arguments.corner:
        try:
            return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                         Path(os.environ["SIGNOFF_HEADER"]).resolve(), (ROOT / block).resolve())
        except (KeyError, ValueError) as error:
            raise PathError(f"signoff's environment is incomplete ({error})") from None
    if not arguments.corner:
        raise PathError("no corner: run under signoff, or give --corner")
    corner = corners.pick([arguments.corner])[0]
    folder = (arguments.folder or ROOT / "build" / "path" / corner.name).resolve()
    header = keeper.own_header(corner, folder).resolve()
    return Setup(corner.name, corner.vdd, folder, (arguments.netlist or NETLIST).resolve(), header,
                 (ROOT / block).resolve())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kodyn.benches.path", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--netlist", type=Path, help=f"flat extracted netlist of {CELL} (default: {NETLIST})")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    parser.add_argument("--block", type=Path, help=f"folder of the routed block (default: {BLOCK})")
    arguments = parser.parse_args(argv)

    def say(text: str) -> None:
        print(text, flush=True)

    try:
        setup = setup_from(arguments)
        say(f"path: {setup.corner}: VDD {setup.vdd:g} V, running in {setup.folder}")
        results = measure(setup, say)
    except (PathError, NetlistError, CornerError, StaError, TimingError, OSError) as error:
        print(f"path: {error}", file=sys.stderr, flush=True)
        return 1
    for note in results.notes:
        print(f"path: {setup.corner}: {note}")
    for line in results.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
