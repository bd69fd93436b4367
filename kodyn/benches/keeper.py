"""CCDOR8 keeper bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kodyn.benches import netlist, wrdata
from kodyn.benches.netlist import Device, NetlistError, Subcircuit
from kodyn.characterise import corners
from kodyn.characterise.corners import CornerError
from kodyn.characterise.run import errors

ROOT = Path(__file__).resolve().parents[2]
CELL = "CCDOR8"
REFERENCE = "CCDREF"
FIGURE = "ccd8"
BENCH_CELL = "keeper_ccdor8"

# Sweeps in steps of VDD/120 (about 10 mV). Against 2 mV steps the switching point moved by less than 0.1 mV at typ.
CLOCK_STEPS = 120
SWITCH_STEPS = 120

# New nodes of the bench copy, for the ammeters and the keeper gate
TAPS = {"m2": "keeper_m2", "keeper": "keeper_mk1", "gate": "keeper_gate", "m1": "keeper_m1"}

VECTORS = ["v(y)", "v(dyn)", "v(dynb)", "v(a)", "v(vref)", "i(vm2)", "i(vmk1)", "i(vm1)"]
# A floating gate (M1 cut from its drain) settles on gate leakage of about 0.1 fA, so gmin is cut to 1e-18.
# With the default of 1e-12, points that needed source stepping left that gate near 0.3 V instead of 0.88 V,
# and the first-stage swing read 0.25 VDD instead of 0.63 VDD at typ.
OPTIONS = "reltol=1e-4 abstol=1e-15 gmin=1e-18 itl1=1000 itl2=1000 klu"
STEPPING = re.compile(r"(gmin|[Ss]ource) stepping completed")
MARK = "keeper circuit"

# Bounds beyond which a reading is no circuit's
VOLTAGE_MARGIN = 0.05
CURRENT_LIMIT = 10e-3


class KeeperError(RuntimeError):
    pass


@dataclass
class Roles:
    """The devices that the bench measures, found by connectivity."""

    m2: list[Device]
    keeper: list[Device]
    m1: list[Device]
    inverter: list[Device]
    dynb: str
    m1_gate: str
    m1_cut: bool = False

    def ratio(self) -> float:
        """Mirror ratio M from the drawn W/L of M2 and M1."""
        return strength(self.m2) / strength(self.m1)


def strength(devices: list[Device]) -> float:
    return sum(found.width / found.length for found in devices)


def describe(devices: list[Device]) -> str:
    names = " ".join(found.name for found in devices)
    width = sum(found.width for found in devices)
    lengths = sorted({f"{found.length:g}" for found in devices})
    return f"{names} (w {width:g} um, l {'/'.join(lengths)} um)"


# Device roles

def one_gate(devices: list[Device], what: str) -> str:
    gates = {found.gate.lower() for found in devices}
    if len(gates) != 1:
        names = " ".join(found.name for found in devices)
        raise NetlistError(f"{what} is ambiguous: {names} have gates {sorted(gates)}")
    return devices[0].gate


def find_roles(cell: Subcircuit) -> Roles:
    for net in ("A", "DYN", "K", "VDD", "VSS"):
        if not cell.has(net):
            raise NetlistError(f"{cell.name} has no net {net}")
    taken = [node for node in TAPS.values() if cell.has(node)]
    if taken:
        raise NetlistError(f"{cell.name} already has a net {taken[0]}")
    devices = cell.devices

    # Find M2, the keeper switch and M1
    on_a = [found for found in devices if found.kind == "pmos" and found.gate.lower() == "a"]
    m2 = [found for found in on_a if found.between("VDD", "DYN")]
    if not m2:
        raise NetlistError(f"{cell.name} has no pMOS from VDD to DYN with its gate on A (M2)")
    keeper = [found for found in devices if found.kind == "nmos" and found.between("DYN", "K")]
    if not keeper:
        raise NetlistError(f"{cell.name} has no nMOS from DYN to K (the keeper switch Mk1)")
    keeper_gate = one_gate(keeper, "the keeper switch")
    m1 = [found for found in on_a if found.between("VDD", "A")]
    cut = False
    if not m1:
        m1, cut = cut_diode(cell), True

    # Find the inverter that DYN drives
    inverter = [found for found in devices if found.gate.lower() == "dyn"]
    outputs = set()
    for found in inverter:
        rail = "VDD" if found.kind == "pmos" else "VSS"
        if rail.lower() not in found.diffusions or len(found.diffusions) != 2:
            raise NetlistError(f"the inverter on DYN is ambiguous: {found.name} does not run from {rail}")
        outputs |= found.diffusions - {rail.lower()}
    if {found.kind for found in inverter} != {"nmos", "pmos"}:
        raise NetlistError(f"{cell.name} has no inverter pair with its gates on DYN")
    if len(outputs) != 1:
        raise NetlistError(f"the inverter on DYN is ambiguous: its devices drive {sorted(outputs)}")
    dynb = outputs.pop()
    if dynb != keeper_gate.lower():
        raise NetlistError(f"the inverter on DYN drives {dynb}, but the keeper switch's gate is on {keeper_gate}")
    return Roles(m2, keeper, m1, inverter, keeper_gate, one_gate(m1, "M1"), cut)


def cut_diode(cell: Subcircuit) -> list[Device]:
    """M1 whose gate has lost its drain: a pMOS from VDD to A whose gate touches no other device and no port."""
    ports = {port.lower() for port in cell.ports}
    candidates = [found for found in cell.devices if found.kind == "pmos" and found.between("VDD", "A")]
    loose = []
    for found in candidates:
        gate = found.gate.lower()
        users = [other for other in cell.devices if gate in (node.lower() for node in other.nodes)]
        if gate not in ports and all(other in candidates and other.gate.lower() == gate and gate not in other.diffusions
                                     for other in users):
            loose.append(found)
    if not loose:
        raise NetlistError(f"{cell.name} has no pMOS from VDD to A with its gate on A (M1)")
    one_gate(loose, "M1 with a loose gate")
    return loose


def bench_copy(cell: Subcircuit, roles: Roles) -> tuple[Subcircuit, list[str]]:
    """The cell with ammeter taps on M2, Mk1 and M1, its keeper gate apart, and inner nets as ports."""
    elements = [Device(found.name, found.kind, list(found.nodes), found.model, dict(found.parameters))
                if isinstance(found, Device) else found for found in cell.elements]
    copy = Subcircuit(cell.name, list(cell.ports), elements)
    by_name = {found.name: found for found in copy.devices}
    for found in roles.m2:
        netlist.rewire(by_name[found.name], "DYN", TAPS["m2"])
    for found in roles.keeper:
        netlist.rewire(by_name[found.name], "DYN", TAPS["keeper"])
        netlist.rewire(by_name[found.name], roles.dynb, TAPS["gate"], terminals=(1,))
    for found in roles.m1:
        netlist.rewire(by_name[found.name], "A", TAPS["m1"])
    extra = ["A", "DYN", roles.dynb, TAPS["m2"], TAPS["keeper"], TAPS["gate"], TAPS["m1"]]
    return copy, extra


# Circuits

@dataclass
class Condition:
    """One copy of the cell with its own replica, in a circuit of its own.

    Each condition is loaded alone, because gmin and source stepping act on the whole circuit. In one shared
    circuit, a single copy that needed them moved every other copy as well.
    """

    label: str
    low: str | None = None
    dyn: str = "free"
    gate: str = "inverter"
    clock: str = "swept"

    @property
    def bistable(self) -> bool:
        return self.dyn == "free" and self.low is None

    @property
    def source(self) -> str:
        return "vclk" if self.clock == "swept" else "vdyn"

    @property
    def scale(self) -> str:
        return "v(clk)" if self.clock == "swept" else "v(dyn)"


def conditions(inputs: list[str]) -> list[Condition]:
    found = [Condition("hold"), Condition("keeper_inverter", dyn="half"),
             Condition("keeper_forced", dyn="half", gate="vdd")]
    found += [Condition(f"leg{number}", low=pin, dyn="half") for number, pin in enumerate(inputs)]
    found += [Condition(f"clamp{number}", low=pin) for number, pin in enumerate(inputs)]
    return found + [Condition("switch", dyn="swept", clock="high")]


def input_pins(cell: Subcircuit) -> list[str]:
    pins = [port for port in cell.ports if re.fullmatch(r"A\d+", port, re.IGNORECASE)]
    if not pins:
        raise NetlistError(f"{cell.name} has no inputs A0, A1, ...")
    return pins


def connections(condition: Condition, cell: Subcircuit, reference: Subcircuit) -> tuple[list[str], list[str]]:
    """Nodes for the ports of the bench copy and of the replica."""
    nodes = []
    for port in cell.ports:
        upper = port.upper()
        if re.fullmatch(r"A\d+", upper):
            nodes.append("0" if condition.low and upper == condition.low.upper() else "vdd")
            continue
        clock = "clk" if condition.clock == "swept" else "vdd"
        known = {"CLK": clock, "VREF": "vref", "Y": "y", "VDD": "vdd", "VSS": "0"}
        if upper not in known:
            raise NetlistError(f"{cell.name} has a port {port} that the bench does not know")
        nodes.append(known[upper])
    nodes += ["a", "dyn", "dynb", "m2", "mk1", "dynb" if condition.gate == "inverter" else "vdd", "m1"]
    feeds = []
    for port in reference.ports:
        known = {"VREF": "vref", "VDD": "vdd", "VSS": "0"}
        if port.upper() not in known:
            raise NetlistError(f"{reference.name} has a port {port} that the bench does not know")
        feeds.append(known[port.upper()])
    return nodes, feeds


def circuit(condition: Condition, cell: Subcircuit, reference: Subcircuit, setup: "Setup", copy_path: Path) -> str:
    nodes, feeds = connections(condition, cell, reference)
    lines = [
        f"* {CELL} keeper bench at {setup.corner}, condition {condition.label}",
        f'.include "{setup.header}"',
        *(f'.include "{source}"' for source in setup.sources),
        f'.include "{copy_path}"',
        f"vdd vdd 0 {setup.vdd:.10g}",
        f"xcell {' '.join(nodes)} {BENCH_CELL}",
        f"xref {' '.join(feeds)} {reference.name}",
        "vm2 m2 dyn 0",
        "vmk1 dyn mk1 0",
        "vm1 m1 a 0",
    ]
    if condition.clock == "swept":
        lines.append("vclk clk 0 0")
    if condition.dyn == "half":
        lines.append(f"vdyn dyn 0 {setup.vdd / 2:.10g}")
    elif condition.dyn == "swept":
        lines.append("vdyn dyn 0 0")
    lines += [f".option {OPTIONS}", ".end"]
    return "\n".join(lines) + "\n"


def sweep(source: str, vdd: float, steps: int) -> str:
    """A DC sweep from 0 to VDD.

    It stops half a step past VDD, because ngspice drops a last point that rounding puts beyond the stop.
    """
    step = vdd / steps
    return f"dc {source} 0 {vdd + step / 2:.10g} {step:.10g}"


def deck(corner: str, vdd: float, chosen: list[Condition]) -> str:
    """The run: load each condition's circuit in turn, sweep it and write its table."""
    lines = [f"* {CELL} keeper bench at {corner}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for condition in chosen:
        steps = CLOCK_STEPS if condition.clock == "swept" else SWITCH_STEPS
        lines += [
            f'echo "{MARK} {condition.label}"',
            f"source {condition.label}.cir",
            sweep(condition.source, vdd, steps),
            f"wrdata {condition.label}.txt {' '.join(dict.fromkeys([condition.scale, *VECTORS]))}",
            "remcirc",
        ]
    lines += [f'echo "{MARK} end"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Results

def read_table(path: Path) -> dict[str, list[float]]:
    try:
        return wrdata.read(path)
    except wrdata.TableError as error:
        raise KeeperError(str(error)) from None


def column(table: dict[str, list[float]], name: str, what: str) -> list[float]:
    try:
        return wrdata.column(table, name, what)
    except wrdata.TableError as error:
        raise KeeperError(str(error)) from None


def swept(table: dict[str, list[float]], name: str, vdd: float, steps: int, what: str) -> list[float]:
    """The swept source's values, which must rise from 0 to VDD in every step."""
    values = column(table, name, what)
    if len(values) != steps + 1:
        raise KeeperError(f"the {what} has {len(values)} of {steps + 1} points, ending at {values[-1]:.4g} V, not VDD")
    tolerance = 1e-6 * max(vdd, 1.0)
    if abs(values[0]) > tolerance or abs(values[-1] - vdd) > tolerance:
        raise KeeperError(f"the {what} runs from {values[0]:.6g} V to {values[-1]:.6g} V, not from 0 to {vdd:g} V")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KeeperError(f"the {what} does not rise in every step")
    return values


def voltage(value: float, vdd: float, what: str) -> float:
    if not -VOLTAGE_MARGIN * vdd <= value <= (1 + VOLTAGE_MARGIN) * vdd:
        raise KeeperError(f"{what} is {value:.6g} V, outside 0 to {vdd:g} V")
    return value


def current(value: float, what: str) -> float:
    if not 0 < value < CURRENT_LIMIT:
        raise KeeperError(f"{what} is {value:.6g} A, not a current that flows the way the circuit drives it")
    return value


@dataclass
class Results:
    figures: dict[str, float] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

    def add(self, name: str, number: float) -> None:
        if not math.isfinite(number):
            raise KeeperError(f"{name} is {number}")
        self.figures[f"{FIGURE}_{name}"] = number

    def lines(self) -> list[str]:
        return [f"{name} = {number:.10g}" for name, number in self.figures.items()]


def settled(tables: dict, label: str, vdd: float) -> dict[str, float]:
    """The last point of a clock sweep that reached CLK = VDD."""
    if label not in tables:
        raise KeeperError(f"no table for condition {label}")
    table = tables[label]
    swept(table, "v(clk)", vdd, CLOCK_STEPS, f"clock sweep of condition {label}")
    return {name: column(table, name, f"clock sweep of condition {label}")[-1] for name in VECTORS}


def figures(tables: dict, vdd: float, inputs: list[str]) -> Results:
    results = Results()

    # Hold with every input high
    point = settled(tables, "hold", vdd)
    y = voltage(point["v(y)"], vdd, "Y with every input high")
    results.add("hold_y_over_vdd", y / vdd)
    results.add("hold_y_mv", y * 1e3)
    results.add("hold_dyn_mv", voltage(point["v(dyn)"], vdd, "DYN with every input high") * 1e3)
    results.add("hold_a_mv", voltage(point["v(a)"], vdd, "A with every input high") * 1e3)
    results.add("vref_mv", voltage(point["v(vref)"], vdd, "VREF with every input high") * 1e3)

    # Read the keeper with DYNB from the inverter and with Mk1's gate at VDD
    readings = {}
    for reading in ("inverter", "forced"):
        point = settled(tables, f"keeper_{reading}", vdd)
        voltage(point["v(dyn)"], vdd, f"DYN in the {reading} reading")
        mirror = current(point["i(vm2)"], f"the M2 current with every input high ({reading} reading)")
        keeper = current(point["i(vmk1)"], f"the keeper current with every input high ({reading} reading)")
        readings[reading] = keeper / mirror
        results.add(f"keeper_{reading}_m2_current_na", mirror * 1e9)
        results.add(f"keeper_{reading}_keeper_current_na", keeper * 1e9)
        results.add(f"keeper_{reading}_over_mirror", keeper / mirror)
        if reading == "inverter":
            results.add("keeper_dynb_mv", voltage(point["v(dynb)"], vdd, "DYNB at DYN = VDD/2") * 1e3)
            results.add("keeper_vref_mv", voltage(point["v(vref)"], vdd, "VREF at DYN = VDD/2") * 1e3)
    worse = min(readings, key=readings.get)
    results.add("keeper_over_mirror", readings[worse])
    wording = {"inverter": "with DYNB from the first inverter", "forced": "with Mk1's gate forced to VDD"}
    results.notes.append(f"the keeper margin is the reading {wording[worse]}")

    # Leg margin and clamp with one input low
    legs, swings = {}, {}
    for number, pin in enumerate(inputs):
        name = pin.lower()
        point = settled(tables, f"leg{number}", vdd)
        voltage(point["v(dyn)"], vdd, f"DYN with {pin} low")
        mirror = current(point["i(vm2)"], f"the M2 current with {pin} low")
        keeper = current(point["i(vmk1)"], f"the keeper current with {pin} low")
        diode = current(point["i(vm1)"], f"the M1 current with {pin} low")
        legs[pin] = mirror / keeper
        results.add(f"leg_{name}_m2_current_ua", mirror * 1e6)
        results.add(f"leg_{name}_m1_current_ua", diode * 1e6)
        results.add(f"leg_{name}_keeper_current_na", keeper * 1e9)
        results.add(f"leg_{name}_mirror_over_keeper", mirror / keeper)

        point = settled(tables, f"clamp{number}", vdd)
        node = voltage(point["v(a)"], vdd, f"A with {pin} low")
        swings[pin] = (vdd - node) / vdd
        results.add(f"clamp_{name}_a_mv", node * 1e3)
        results.add(f"clamp_{name}_m1_current_ua", current(point["i(vm1)"], f"the M1 current with {pin} low") * 1e6)
        results.add(f"clamp_{name}_y_mv", voltage(point["v(y)"], vdd, f"Y with {pin} low") * 1e3)
        results.add(f"clamp_{name}_swing_over_vdd", swings[pin])
    weakest = min(legs, key=legs.get)
    widest = max(swings, key=swings.get)
    results.add("mirror_over_keeper", legs[weakest])
    results.add("stage1_swing_over_vdd", swings[widest])
    results.notes.append(f"the leg margin is least with {weakest} low, "
                         f"the first-stage swing greatest with {widest} low")

    # Switching point of the first inverter
    if "switch" not in tables:
        raise KeeperError("no table for condition switch")
    point = switch_point(tables["switch"], vdd)
    results.add("switch_mv", point * 1e3)
    results.add("switch_over_vdd", point / vdd)
    return results


def switch_point(table, vdd: float) -> float:
    """The input voltage where the first inverter's output equals its input."""
    inputs = swept(table, "v(dyn)", vdd, SWITCH_STEPS, "inverter sweep")
    outputs = [voltage(value, vdd, "DYNB in the inverter sweep")
               for value in column(table, "v(dynb)", "inverter sweep")]
    differences = [output - given for given, output in zip(inputs, outputs)]
    if not differences[0] > 0 > differences[-1]:
        raise KeeperError(f"the first inverter gives {outputs[0]:.4g} V at 0 V and {outputs[-1]:.4g} V at VDD, "
                          "so it does not switch inside the sweep")
    crossings = [index for index in range(len(differences) - 1)
                 if (differences[index] > 0) != (differences[index + 1] > 0)]
    if len(crossings) != 1:
        raise KeeperError(f"the first inverter's output meets its input {len(crossings)} times in the sweep, not once")
    index = crossings[0]
    share = differences[index] / (differences[index] - differences[index + 1])
    return inputs[index] + share * (inputs[index + 1] - inputs[index])


# Run

@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    sources: list[Path]
    header: Path


def prepare(setup: Setup, report=print) -> tuple[Roles, list[str], list[Condition]]:
    """Write the bench copy, each condition's circuit, the run deck and .spiceinit."""
    text = ""
    for source in setup.sources:
        if not source.is_file():
            raise KeeperError(f"no netlist {source}")
        text += source.read_text() + "\n"
    cell = netlist.read(text, CELL)
    reference = netlist.read(text, REFERENCE)
    roles = find_roles(cell)
    report(f"keeper: M2 is {describe(roles.m2)}")
    report(f"keeper: the keeper switch is {describe(roles.keeper)}, gate on {roles.dynb}")
    report(f"keeper: M1 is {describe(roles.m1)}")
    if roles.m1_cut:
        report(f"keeper: M1's gate is on {roles.m1_gate}, which nothing else drives")
    report(f"keeper: the first inverter is {describe(roles.inverter)}")
    report(f"keeper: M from the drawn sizes is {roles.ratio():.4g}")
    copy, extra = bench_copy(cell, roles)
    inputs = input_pins(cell)
    chosen = conditions(inputs)

    # Clear the outputs of an earlier run, so that no stale table is read
    setup.folder.mkdir(parents=True, exist_ok=True)
    for condition in chosen:
        (setup.folder / f"{condition.label}.txt").unlink(missing_ok=True)
    (setup.folder / "keeper.log").unlink(missing_ok=True)

    # Write the bench copy, one circuit per condition, and the run
    copy_path = setup.folder / "keeper_cell.spice"
    copy_path.write_text(f"* {CELL} with ammeter taps for the keeper bench\n" + copy.text(BENCH_CELL, extra))
    for condition in chosen:
        (setup.folder / f"{condition.label}.cir").write_text(circuit(condition, cell, reference, setup, copy_path))
    (setup.folder / "keeper.sp").write_text(deck(setup.corner, setup.vdd, chosen))
    (setup.folder / ".spiceinit").write_text(corners.spiceinit())
    return roles, inputs, chosen


def sections(text: str) -> dict[str, str]:
    """The log of each condition, split at the marks that the deck echoes."""
    found, label = {}, ""
    for line in text.splitlines():
        if line.startswith(MARK + " "):
            label = line[len(MARK) + 1:].strip()
            found[label] = ""
        elif label:
            found[label] += line + "\n"
    return found


def check_log(text: str, chosen: list[Condition]) -> list[str]:
    """Fail on any ngspice error and on a point off the sweep's path; return notes on stepping."""
    parts = sections(text)
    notes = []
    for condition in chosen:
        if condition.label not in parts:
            raise KeeperError(f"ngspice never reached condition {condition.label}")
        part = parts[condition.label]
        found = errors(part)
        if found:
            raise KeeperError(f"ngspice failed in condition {condition.label}: {found[0]}")
        if "Transient op" in part:
            raise KeeperError(f"condition {condition.label} has a point that only ngspice's transient fallback solved, "
                              "so a node may be unsettled")
        stepped = STEPPING.findall(part)
        if stepped and condition.bistable:
            raise KeeperError(f"condition {condition.label} has a point that ngspice solved by {stepped[0]} stepping, "
                              "which can leave the path from pre-charge and land on the other stable state")
        if stepped:
            kinds = " and ".join(sorted({kind.lower() for kind in stepped}))
            notes.append(f"condition {condition.label} needed {kinds} stepping at "
                         f"{len(stepped)} point{'s' * (len(stepped) > 1)}")
    if "end" not in parts:
        raise KeeperError("ngspice stopped before the last condition ended")
    return notes


def simulate(setup: Setup, report=print) -> Results:
    roles, inputs, chosen = prepare(setup, report)
    log = setup.folder / "keeper.log"
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    start = time.monotonic()
    done = 0
    with open(log, "w") as stream:
        # Line-buffer stdout, so that ngspice's warnings on stderr stay inside their condition's marks
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "keeper.sp"], cwd=setup.folder, text=True,
                                   env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            stream.write(line)
            if line.startswith(MARK + " "):
                if done and done % 5 == 0:
                    report(f"keeper: {setup.corner}: {done}/{len(chosen)} conditions, {time.monotonic() - start:.1f} s")
                done += 1
        code = process.wait()
    report(f"keeper: {setup.corner}: ngspice took {time.monotonic() - start:.1f} s")
    try:
        notes = check_log(log.read_text(errors="replace"), chosen)
        if code != 0:
            raise KeeperError(f"ngspice exited with {code}")
        tables = {condition.label: read_table(setup.folder / f"{condition.label}.txt") for condition in chosen}
        results = figures(tables, setup.vdd, inputs)
    except KeeperError as error:
        raise KeeperError(f"{setup.corner}: {error}; see {log}") from None
    results.add("mirror_ratio", roles.ratio())
    results.notes[:0] = notes
    return results


def schematic_sources(folder: Path) -> list[Path]:
    """The schematics of the cell and the replica, written for ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in (CELL, REFERENCE):
        source = ROOT / "cells" / name / f"{name}.cdl"
        if not source.is_file():
            raise KeeperError(f"no schematic {source}")
        path = folder / f"{name}.schematic.spice"
        path.write_text(netlist.for_ngspice(source.read_text()))
        paths.append(path)
    return paths


def own_header(corner: corners.Corner, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    lines = [*corners.model_cards(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def setup_from(arguments) -> Setup:
    """Under signoff, everything comes from its environment; otherwise from the options."""
    if os.environ.get("SIGNOFF_NETLIST") and not arguments.corner:
        try:
            return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         Path(os.environ["SIGNOFF_DIR"]), [Path(os.environ["SIGNOFF_NETLIST"])],
                         Path(os.environ["SIGNOFF_HEADER"]))
        except (KeyError, ValueError) as error:
            raise KeeperError(f"signoff's environment is incomplete ({error})") from None
    if not arguments.corner:
        raise KeeperError("no corner: run under signoff, or give --corner")
    corner = corners.pick([arguments.corner])[0]
    folder = arguments.folder or ROOT / "build" / "keeper" / corner.name
    if arguments.netlist:
        sources = [Path(path).resolve() for path in arguments.netlist]
    else:
        sources = schematic_sources(folder)
    return Setup(corner.name, corner.vdd, folder.resolve(), sources, own_header(corner, folder).resolve())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m kodyn.benches.keeper", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--netlist", action="append",
                        help="netlist holding CCDOR8 and CCDREF, may be given twice (default: the schematics)")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)

    def say(text: str) -> None:
        print(text, flush=True)

    try:
        setup = setup_from(arguments)
        say(f"keeper: {setup.corner}: VDD {setup.vdd:g} V, running in {setup.folder}")
        results = simulate(setup, say)
    except (KeeperError, NetlistError, CornerError, OSError) as error:
        print(f"keeper: {error}", file=sys.stderr, flush=True)
        return 1
    for note in results.notes:
        print(f"keeper: {setup.corner}: {note}")
    for line in results.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
