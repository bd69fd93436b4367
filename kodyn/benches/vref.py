"""VREF disturbance and power-up bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from kodyn.benches import netlist, wrdata
from kodyn.benches.netlist import NetlistError, Subcircuit
from kodyn.characterise import corners
from kodyn.characterise.corners import CornerError
from kodyn.characterise.run import errors

ROOT = Path(__file__).resolve().parents[2]
CELL = "central_five"
BENCH_CELL = "vref_central_five"
NET = "vref"
VERILOG = ROOT / "block" / "central_five.v"
NETLIST = ROOT / "build" / "extracted" / "central_five.spice"
SUPPLIES = {"vdd", "vss", "vref"}
EXTRA = "Cvref_extra"
RUNS = ("disturbance", "power_up")

# Disturbance: clk falls at 5 ns, rises every 10 ns, and d toggles 0.3 ns after each rising edge
PERIOD = 10e-9
CLOCK_FALL = 5e-9
D_RISE = 7.5e-9
D_DELAY = 0.3e-9
EDGES = 4
TAIL = 6e-9
RAMP = 50e-12 / 0.6
# Steps of at most 20 ps. Against 5 ps at ff the peaks moved by at most 0.6 mV, and the run took 47 s instead of 128 s.
DISTURBANCE_STEP = 20e-12

# Power-up: VDD and clk ramp from 0 in 10 ns, and VREF must hold its band over the last fifth of the window
POWER_RAMP = 10e-9
WINDOW = 200e-6
BAND = 10e-3
HELD_SHARE = 0.2
# The ramps have a point every 0.25 ns. With only their two ends, ngspice doubled its step up the ramp and stopped
# at 3.2 ns with timestep too small in a launch flop at ff, both at the default reltol and with gear. Each point is
# a breakpoint that keeps the step short while the flops wake.
RAMP_POINTS = 40
# After the ramp only VREF moves, so the step may grow to a 200th of the window at the default reltol. Over the first
# 20 us at ff VREF stayed within 0.3 mV of a run at reltol 1e-4 with 10 ns steps, and against steps of 0.1 us the
# settling time moved by less than 0.3 us at ff and typ, in 10 s instead of 36 s.
POWER_STEPS = 200
OPTIONS = "klu"

# Bounds beyond which a reading is no circuit's, and a rail's reading in the scenario check
VOLTAGE_MARGIN = 0.5
LEVEL_MARGIN = 0.2
# The power-up's operating point and the disturbance's first point are the same state
SAME_STATE = 1e-3

RUN_SECONDS = 900
PROGRESS_SECONDS = 15
PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")


class VrefError(RuntimeError):
    pass


# Netlist

def routed_nets(source: Path = VERILOG) -> set[str]:
    """The block's inputs, outputs and wires, bit by bit and in lower case, without the supplies and VREF."""
    if not source.is_file():
        raise VrefError(f"no Verilog {source}")
    text = re.sub(r"//.*", "", source.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    nets = set()
    for kind, high, low, names in re.findall(r"\b(input|output|inout|wire)\b\s*(?:\[(\d+):(\d+)\])?([^;]*);", text):
        for name in (word.strip() for word in names.split(",")):
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise VrefError(f"{source}: can't read the {kind} {name!r}")
            if high:
                first, last = sorted((int(high), int(low)))
                nets.update(f"{name}[{index}]" for index in range(first, last + 1))
            else:
                nets.add(name)
    if not nets:
        raise VrefError(f"{source} declares no net")
    return {netlist.bus_name(name).lower() for name in nets if name.lower() not in SUPPLIES}


def capacitor(line: str) -> tuple[str, str, float] | None:
    """Nodes and value of a capacitor line, or None for any other element."""
    words = line.split()
    if words[0][0].lower() != "c":
        return None
    if len(words) < 4:
        raise VrefError(f"can't read the capacitor {line}")
    try:
        return words[1], words[2], netlist.value(words[3])
    except NetlistError:
        raise VrefError(f"can't read the value of the capacitor {line}") from None


def crossings(cell: Subcircuit, routed: set[str]) -> dict[str, float]:
    """Coupling to VREF of each routed signal net, in farads."""
    found = {}
    for element in cell.elements:
        if not isinstance(element, str):
            continue
        parts = capacitor(element)
        if parts is None:
            continue
        one, other, farads = parts
        nodes = {one.lower(), other.lower()}
        if NET in nodes and len(nodes) == 2:
            net = (nodes - {NET}).pop()
            if net in routed:
                found[net] = found.get(net, 0.0) + farads
    return found


def supply(cell: Subcircuit, name: str) -> str:
    ports = [port for port in cell.ports if port.lower() == name.lower()]
    if not ports:
        raise VrefError(f"{cell.name} has no port {name}")
    return ports[0]


def held_still(cell: Subcircuit, routed: set[str] | None = None) -> Subcircuit:
    """A copy with every coupling from VREF to a routed signal net moved to VSS, value kept."""
    routed = routed_nets() if routed is None else routed
    ground = supply(cell, "VSS")
    elements = []
    for element in cell.elements:
        parts = capacitor(element) if isinstance(element, str) else None
        if parts is not None:
            one, other, _ = parts
            words = element.split()
            if one.lower() == NET and other.lower() in routed:
                words[2] = ground
            elif other.lower() == NET and one.lower() in routed:
                words[1] = ground
            element = " ".join(words)
        elements.append(element)
    return Subcircuit(cell.name, list(cell.ports), elements)


def with_capacitance(cell: Subcircuit, farads: float) -> Subcircuit:
    """A copy with a capacitor from VREF to VSS added."""
    if not farads > 0:
        raise VrefError(f"extra capacitance {farads:g} F is not positive")
    names = {element.split()[0].lower() for element in cell.elements if isinstance(element, str)}
    if EXTRA.lower() in names:
        raise VrefError(f"{cell.name} already has an element {EXTRA}")
    line = f"{EXTRA} {NET} {supply(cell, 'VSS')} {farads:.6g}"
    return Subcircuit(cell.name, list(cell.ports), [*cell.elements, line])


def connections(cell: Subcircuit) -> list[str]:
    """Bench nodes for the block's ports: every d bit on one source, the outputs left open."""
    known = {"clk": "clk", "hit_lo_n": "hit_lo_n", "hit_hi_n": "hit_hi_n", "vdd": "vdd", "vss": "0"}
    nodes = []
    for port in cell.ports:
        name = port.lower()
        if re.fullmatch(r"d_\d+_", name):
            nodes.append("d")
        elif name in known:
            nodes.append(known[name])
        else:
            raise VrefError(f"{cell.name} has a port {port} that the bench does not know")
    missing = sorted(set(known) - {port.lower() for port in cell.ports})
    if missing:
        raise VrefError(f"{cell.name} has no port {missing[0]}")
    return nodes


def probes(cell: Subcircuit) -> list[str]:
    """The inner nets that show whether the disturbance ran as planned."""
    nets = [*(f"qn_{index}_" for index in range(16)), "domino_lo_n", "domino_hi_n"]
    missing = [net for net in nets if not cell.has(net)]
    if missing:
        raise VrefError(f"{cell.name} has no net {missing[0]}")
    return nets


def masters(cell: Subcircuit, vdd: float) -> dict[str, float]:
    """The master latch node M of every flop bit, at the level that the settled block holds.

    The operating point leaves each master latch in either state, and at typ, slow, fs and sf it chose QN low, so
    that the first rising edge moved no QN. The disturbance deck therefore holds every master at this level in the
    operating point (.ic), and the latch keeps it once ngspice lets go. With d low each launch flop holds M = !d
    high, and with no hit the capture flop holds M low.
    """
    found = {f"xlaunch{flop}_m{bit}": vdd for flop in range(8) for bit in range(2)}
    found |= {f"xcapture_m{bit}": 0.0 for bit in range(2)}
    missing = [net for net in found if not cell.has(net)]
    if missing:
        raise VrefError(f"{cell.name} has no flop master node {missing[0]}")
    return found


# Stimulus

def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{when:.6g} {level:.6g}" for when, level in points) + ")"


def toggles(start: float, edges: list[float], vdd: float) -> list[tuple[float, float]]:
    """A rail-to-rail wave that swaps level at each edge, its ramp centred on the edge."""
    level = start
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge - RAMP / 2, level), (edge + RAMP / 2, vdd - level)]
        level = vdd - level
    return points


@dataclass
class Disturbance:
    edges: int = EDGES

    @property
    def rising(self) -> list[float]:
        return [PERIOD * (number + 1) for number in range(self.edges)]

    @property
    def end(self) -> float:
        return self.rising[-1] + TAIL

    def clock(self, vdd: float) -> str:
        changes = []
        for edge in self.rising:
            changes += [edge - PERIOD + CLOCK_FALL, edge]
        later = self.rising[-1] + CLOCK_FALL
        return pwl(toggles(vdd, changes + ([later] if later < self.end else []), vdd))

    def data(self, vdd: float) -> str:
        return pwl(toggles(0.0, [D_RISE, *(edge + D_DELAY for edge in self.rising)], vdd))

    def expected(self) -> list[tuple[float, bool, bool]]:
        """Time, level of d and of every QN, and whether the gate outputs are read, at the end of each cycle.

        QN takes the inverse of d at each rising edge and d then toggles to that same value, so the two agree
        when sampled. A gate output is read at the end of a whole evaluate phase, and is low after one whose
        inputs were all low. The last point, after the last rising edge, reads d and QN alone.
        """
        found = [(edge - 1e-9, number % 2 == 0, True) for number, edge in enumerate(self.rising)]
        return found + [(self.end - 0.5e-9, self.edges % 2 == 0, False)]


# Decks

@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    netlist: Path
    header: Path
    held: bool = False
    extra: float = 0.0
    runs: tuple[str, ...] = RUNS
    edges: int = EDGES
    window: float = WINDOW


def block_copy(setup: Setup, report=print) -> tuple[Subcircuit, dict[str, float]]:
    """The renamed block, as built or held still, with any extra capacitance, and its crossings as extracted."""
    if not setup.netlist.is_file():
        raise VrefError(f"no netlist {setup.netlist}")
    cell = netlist.read(netlist.bus_names(setup.netlist.read_text()), CELL)
    if not cell.has(NET):
        raise VrefError(f"{CELL} in {setup.netlist} has no net {NET}")
    routed = routed_nets()
    coupling = crossings(cell, routed)
    if setup.held:
        cell = held_still(cell, routed)
        report(f"vref: {setup.corner}: the coupling of {len(coupling)} crossing nets is moved to VSS")
    if setup.extra:
        cell = with_capacitance(cell, setup.extra)
        report(f"vref: {setup.corner}: {setup.extra * 1e12:g} pF added from VREF to VSS")
    return cell, coupling


def head(title: str, setup: Setup, copy: Path) -> list[str]:
    return [f"* {CELL} {title} at {setup.corner}", f'.include "{setup.header}"', f'.include "{copy}"']


def disturbance_deck(setup: Setup, cell: Subcircuit, copy: Path) -> str:
    plan = Disturbance(setup.edges)
    vectors = [f"v(xblock.{NET})", "v(clk)", "v(d)", *(f"v(xblock.{net})" for net in probes(cell))]
    lines = [
        *head("VREF disturbance", setup, copy),
        f"vvdd vdd 0 {setup.vdd:.10g}",
        f"vclk clk 0 {plan.clock(setup.vdd)}",
        f"vd d 0 {plan.data(setup.vdd)}",
        f"xblock {' '.join(connections(cell))} {BENCH_CELL}",
        ".ic " + " ".join(f"v(xblock.{net})={level:.10g}" for net, level in masters(cell, setup.vdd).items()),
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {DISTURBANCE_STEP:.6g} {plan.end:.6g}",
        f"wrdata disturbance.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_up_deck(setup: Setup, cell: Subcircuit, copy: Path) -> str:
    ramp = pwl([(POWER_RAMP * index / RAMP_POINTS, setup.vdd * index / RAMP_POINTS)
                for index in range(RAMP_POINTS + 1)])
    step = setup.window / POWER_STEPS
    lines = [
        *head("VREF power-up", setup, copy),
        f"vvdd vdd 0 dc {setup.vdd:.10g} {ramp}",
        f"vclk clk 0 dc {setup.vdd:.10g} {ramp}",
        "vd d 0 0",
        f"xblock {' '.join(connections(cell))} {BENCH_CELL}",
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata final.txt v(xblock.{NET})",
        f"tran {step:.6g} {setup.window:.6g} 0 {step:.6g}",
        f"wrdata power_up.txt v(xblock.{NET})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Results

def read_table(path: Path) -> dict[str, list[float]]:
    try:
        return wrdata.read(path)
    except wrdata.TableError as error:
        raise VrefError(str(error)) from None


def column(table: dict[str, list[float]], name: str, what: str) -> list[float]:
    try:
        return wrdata.column(table, name, what)
    except wrdata.TableError as error:
        raise VrefError(str(error)) from None


def timeline(table: dict[str, list[float]], end: float, what: str) -> list[float]:
    """The time scale, which must run from 0 to the run's end without going back."""
    times = column(table, "time", what)
    if abs(times[0]) > 1e-15 or abs(times[-1] - end) > 1e-6 * end:
        raise VrefError(f"the {what} runs from {times[0]:.6g} s to {times[-1]:.6g} s, not from 0 to {end:.6g} s")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise VrefError(f"the {what} goes back in time")
    return times


def voltages(values: list[float], vdd: float, what: str) -> list[float]:
    for value in values:
        if not -VOLTAGE_MARGIN * vdd <= value <= (1 + VOLTAGE_MARGIN) * vdd:
            raise VrefError(f"{what} reads {value:.6g} V, which no circuit on a {vdd:g} V supply gives")
    return values


def deviation(values: list[float], settled: float) -> tuple[float, float, float]:
    """Largest deviation above and below the settled value, and the larger of the two."""
    if not values:
        raise VrefError("no VREF readings")
    rise = max(0.0, max(values) - settled)
    fall = max(0.0, settled - min(values))
    return rise, fall, max(rise, fall)


def settle_time(times: list[float], values: list[float], final: float, window: float, band: float = BAND) -> float:
    """The last time VREF is outside the band around its final value.

    VREF must end inside the band and have stayed there over the last fifth of the window, or the window was too
    short to show that it settled, and no time is given.
    """
    if len(times) != len(values) or len(times) < 2:
        raise VrefError("the power-up run holds no trace")
    if abs(times[-1] - window) > 1e-6 * window:
        raise VrefError(f"the power-up run ends at {times[-1] * 1e6:.6g} us, not at the window's end "
                        f"{window * 1e6:.6g} us")
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if outside and outside[-1] == len(values) - 1:
        raise VrefError(f"VREF is {(values[-1] - final) * 1e3:+.2f} mV from its final value at the window's end "
                        f"({window * 1e6:g} us), outside +-{band * 1e3:g} mV")
    if not outside:
        return times[0]
    index = outside[-1]
    before, after = values[index] - final, values[index + 1] - final
    edge = math.copysign(band, before)
    share = (before - edge) / (before - after)
    settled = times[index] + share * (times[index + 1] - times[index])
    if window - settled < HELD_SHARE * window:
        raise VrefError(f"VREF enters the +-{band * 1e3:g} mV band only at {settled * 1e6:.2f} us and stays for "
                        f"{(window - settled) * 1e6:.2f} us, less than the last {HELD_SHARE:.0%} of the "
                        f"{window * 1e6:g} us window")
    return settled


def at(times: list[float], values: list[float], moment: float) -> float:
    """A trace's value at a moment, straight between its points."""
    for index in range(len(times) - 1):
        if times[index] <= moment <= times[index + 1]:
            span = times[index + 1] - times[index]
            share = (moment - times[index]) / span if span else 0.0
            return values[index] + share * (values[index + 1] - values[index])
    raise VrefError(f"no reading at {moment * 1e9:.3g} ns")


def check_scenario(table: dict[str, list[float]], vdd: float, plan: Disturbance, nets: list[str]) -> None:
    """Every QN must move with d at each rising edge, and both gates must evaluate in each cycle of all lows."""
    times = column(table, "time", "disturbance run")
    gates = [net for net in nets if net.startswith("domino_")]
    flops = [net for net in nets if net not in gates]
    for moment, high, outputs in plan.expected():
        read = flops + gates if outputs else flops
        checks = [("v(d)", high), *((f"v(xblock.{net})", high) for net in read)]
        for name, wanted in checks:
            reading = at(times, column(table, name, "disturbance run"), moment)
            rail = vdd if wanted else 0.0
            if abs(reading - rail) > LEVEL_MARGIN * vdd:
                raise VrefError(f"the disturbance did not run as planned: {name} is {reading:.3f} V at "
                                f"{moment * 1e9:g} ns, where it should be {'high' if wanted else 'low'}")


@dataclass
class Results:
    figures: dict[str, float] = field(default_factory=dict)

    def add(self, name: str, number: float) -> None:
        if not math.isfinite(number):
            raise VrefError(f"{name} is {number}")
        self.figures[name] = number

    def lines(self) -> list[str]:
        return [f"{name} = {number:.10g}" for name, number in self.figures.items()]


def disturbance_figures(table: dict[str, list[float]], vdd: float, plan: Disturbance,
                        nets: list[str]) -> dict[str, float]:
    timeline(table, plan.end, "disturbance run")
    values = voltages(column(table, f"v(xblock.{NET})", "disturbance run"), vdd, "VREF in the disturbance run")
    check_scenario(table, vdd, plan, nets)
    rise, fall, ripple = deviation(values, values[0])
    return {"ripple_mv": ripple * 1e3, "rise_mv": rise * 1e3, "fall_mv": fall * 1e3, "settled_mv": values[0] * 1e3}


def power_up_figures(final_table: dict[str, list[float]], table: dict[str, list[float]], vdd: float,
                     window: float) -> dict[str, float]:
    finals = voltages(column(final_table, f"v(xblock.{NET})", "operating point"), vdd, "VREF at the operating point")
    if len(finals) != 1:
        raise VrefError(f"the operating point holds {len(finals)} readings, not one")
    times = timeline(table, window, "power-up run")
    values = voltages(column(table, f"v(xblock.{NET})", "power-up run"), vdd, "VREF in the power-up run")
    return {"final_mv": finals[0] * 1e3, "settle_us": settle_time(times, values, finals[0], window) * 1e6}


# Runs

def run_ngspice(setup: Setup, name: str, end: float, units: tuple[str, float], report=print) -> None:
    """One ngspice process on one deck, with progress from its reference times and a time limit."""
    log = setup.folder / f"{name}.log"
    label = name.replace("_", "-")
    unit, scale = units
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    start = time.monotonic()
    told = start
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=setup.folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    stopped = threading.Event()

    def stop() -> None:
        stopped.set()
        process.kill()

    timer = threading.Timer(RUN_SECONDS, stop)
    timer.start()
    try:
        with open(log, "wb") as stream:
            while chunk := process.stdout.read1(65536):
                stream.write(chunk)
                reached = PROGRESS.findall(chunk.decode(errors="replace"))
                if reached and time.monotonic() - told > PROGRESS_SECONDS:
                    told = time.monotonic()
                    try:
                        moment = float(reached[-1]) / scale
                    except ValueError:
                        continue
                    report(f"vref: {setup.corner}: {label} at {moment:.4g} of {end / scale:.4g} {unit}, "
                           f"{told - start:.0f} s")
        code = process.wait()
    finally:
        timer.cancel()
    report(f"vref: {setup.corner}: {label} run took {time.monotonic() - start:.1f} s")
    if stopped.is_set():
        raise VrefError(f"the {label} run took more than {RUN_SECONDS} s and was stopped; see {log}")
    found = errors(log.read_text(errors="replace"))
    if found:
        raise VrefError(f"ngspice failed in the {label} run: {found[0]}; see {log}")
    if code != 0:
        raise VrefError(f"ngspice exited with {code} in the {label} run; see {log}")


def prepare(setup: Setup, report=print) -> tuple[Subcircuit, dict[str, float]]:
    """Write the bench copy, the decks and .spiceinit, and clear what an earlier run left."""
    for run in setup.runs:
        if run not in RUNS:
            raise VrefError(f"no run {run}; the runs are {', '.join(RUNS)}")
    cell, coupling = block_copy(setup, report)
    setup.folder.mkdir(parents=True, exist_ok=True)
    for name in ("disturbance.txt", "final.txt", "power_up.txt", "disturbance.log", "power_up.log"):
        (setup.folder / name).unlink(missing_ok=True)
    copy = setup.folder / "vref_block.spice"
    title = "held still" if setup.held else "as built"
    copy.write_text(f"* {CELL} {title}, with names for ngspice, for the vref bench\n" + cell.text(BENCH_CELL))
    (setup.folder / "disturbance.sp").write_text(disturbance_deck(setup, cell, copy))
    (setup.folder / "power_up.sp").write_text(power_up_deck(setup, cell, copy))
    (setup.folder / ".spiceinit").write_text(corners.spiceinit())
    return cell, coupling


def simulate(setup: Setup, report=print) -> Results:
    cell, coupling = prepare(setup, report)
    total = sum(coupling.values()) * 1e15
    results = Results()
    results.add("crossing_nets", len(coupling))
    results.add("crossing_coupling_ff", total)
    report(f"vref: {setup.corner}: {len(coupling)} routed nets couple {total:.2f} fF into VREF as extracted")
    found = {}
    if "disturbance" in setup.runs:
        plan = Disturbance(setup.edges)
        report(f"vref: {setup.corner}: disturbance run over {plan.end * 1e9:g} ns")
        run_ngspice(setup, "disturbance", plan.end, ("ns", 1e-9), report)
        table = read_table(setup.folder / "disturbance.txt")
        found |= disturbance_figures(table, setup.vdd, plan, probes(cell))
    if "power_up" in setup.runs:
        report(f"vref: {setup.corner}: power-up run over {setup.window * 1e6:g} us")
        run_ngspice(setup, "power_up", setup.window, ("us", 1e-6), report)
        found |= power_up_figures(read_table(setup.folder / "final.txt"), read_table(setup.folder / "power_up.txt"),
                                  setup.vdd, setup.window)
    both = "settled_mv" in found and "final_mv" in found
    if both and abs(found["settled_mv"] - found["final_mv"]) > SAME_STATE * 1e3:
        raise VrefError(f"VREF reads {found['settled_mv']:.3f} mV at the start of the disturbance run but "
                        f"{found['final_mv']:.3f} mV at the power-up's operating point, which is the same state")
    for name in ("ripple_mv", "rise_mv", "fall_mv", "settled_mv", "final_mv", "settle_us"):
        if name in found:
            results.add(name, found[name])
    return results


def own_header(corner: corners.Corner, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    lines = [*corners.model_cards(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def setup_from(arguments) -> Setup:
    """Under signoff, everything comes from its environment; otherwise from the options."""
    study = arguments.held_still or arguments.extra_capacitance or arguments.only or arguments.window_us
    if os.environ.get("SIGNOFF_NETLIST") and not arguments.corner:
        if study:
            raise VrefError("--held-still, --extra-capacitance, --only and --window-us work outside signoff only, "
                            "with --corner")
        try:
            return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                         Path(os.environ["SIGNOFF_HEADER"]).resolve())
        except (KeyError, ValueError) as error:
            raise VrefError(f"signoff's environment is incomplete ({error})") from None
    if not arguments.corner:
        raise VrefError("no corner: run under signoff, or give --corner")
    corner = corners.pick([arguments.corner])[0]
    folder = (arguments.folder or ROOT / "build" / "vref" / corner.name).resolve()
    extra = 0.0
    if arguments.extra_capacitance:
        try:
            extra = netlist.value(arguments.extra_capacitance)
        except NetlistError:
            raise VrefError(f"--extra-capacitance {arguments.extra_capacitance} is no value") from None
    window = WINDOW if arguments.window_us is None else arguments.window_us * 1e-6
    if not window > 0:
        raise VrefError(f"--window-us {arguments.window_us} is not positive")
    return Setup(corner.name, corner.vdd, folder, Path(arguments.netlist or NETLIST).resolve(),
                 own_header(corner, folder).resolve(), held=arguments.held_still, extra=extra,
                 runs=tuple(arguments.only or RUNS), window=window)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kodyn.benches.vref", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--netlist", help=f"flat extracted netlist of {CELL} (default: {NETLIST})")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    parser.add_argument("--held-still", action="store_true",
                        help="move the coupling of every routed net to VREF onto VSS")
    parser.add_argument("--extra-capacitance", metavar="VALUE", help="add a capacitor from VREF to VSS, such as 1p")
    parser.add_argument("--only", action="append", choices=RUNS, help="run only this run, may be given twice")
    parser.add_argument("--window-us", type=float, help=f"power-up window (default {WINDOW * 1e6:g} us)")
    arguments = parser.parse_args(argv)

    def say(text: str) -> None:
        print(text, flush=True)

    try:
        setup = setup_from(arguments)
    except (VrefError, CornerError, OSError) as error:
        print(f"vref: {error}", file=sys.stderr, flush=True)
        return 1
    try:
        say(f"vref: {setup.corner}: VDD {setup.vdd:g} V, running in {setup.folder}")
        results = simulate(setup, say)
    except (VrefError, NetlistError, CornerError, OSError) as error:
        print(f"vref: {setup.corner}: {error}", file=sys.stderr, flush=True)
        return 1
    for line in results.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
