"""Static trees of kit cells."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from kodyn import sta
from kodyn.characterise.liberty import Group
from kodyn.characterise.logic import Function
from kodyn.lookup import CompareError, attribute, leakage_at, lookup
from kodyn.sta import TimingPath

SCRIPT = sta.FOLDER / "static_tree.tcl"
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}


@dataclass(frozen=True)
class Tree:
    first: str  # kit cell of each first-stage gate
    count: int
    last: str  # kit cell that joins the first stage

    @property
    def title(self) -> str:
        return f"{COUNTS.get(self.count, self.count)} {self.first} into {self.last}"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    inputs: dict[str, str]  # pin to net
    output: tuple[str, str]  # pin and net


@dataclass
class Figures:
    area: float  # um²
    worst: TimingPath
    energy: float  # pJ
    leakage: float  # pW


# Kodyn cells and the kit trees that compute their function
TREES = {"CCDOR8": Tree("sg13g2_nand4_1", 2, "sg13g2_nor2_1")}


def pins(cell: Group, direction: str) -> list[str]:
    return [pin.names[0] for pin in cell.find("pin") if pin.attributes.get("direction") == direction]


def output_pin(cell: Group) -> str:
    outputs = pins(cell, "output")
    if len(outputs) != 1:
        raise CompareError(f"{cell.names[0]} has {len(outputs)} outputs, expected one")
    return outputs[0]


def instances(tree: Tree, kit: Group) -> list[Instance]:
    """First-stage gates on inputs A0 upwards, in the kit's pin order, then the joining gate on Y."""
    first = kit.one("cell", tree.first)
    last = kit.one("cell", tree.last)
    first_inputs, last_inputs = pins(first, "input"), pins(last, "input")
    if len(last_inputs) != tree.count:
        raise CompareError(f"{tree.last} has {len(last_inputs)} inputs for {tree.count} first-stage gates")
    found = []
    for number in range(tree.count):
        nets = {pin: f"A{number * len(first_inputs) + position}" for position, pin in enumerate(first_inputs)}
        found.append(Instance(f"first{number}", tree.first, nets, (output_pin(first), f"first{number}_y")))
    joined = {pin: gate.output[1] for pin, gate in zip(last_inputs, found)}
    found.append(Instance("last", tree.last, joined, (output_pin(last), "Y")))
    return found


def inputs(gates: list[Instance]) -> list[str]:
    return [net for gate in gates[:-1] for net in gate.inputs.values()]


def netlist(top: str, gates: list[Instance]) -> str:
    ports = inputs(gates)
    internal = [gate.output[1] for gate in gates[:-1]]
    lines = [f"module {top} ({', '.join(ports)}, Y);", f"  input {', '.join(ports)};", "  output Y;",
             f"  wire {', '.join(internal)};"]
    for gate in gates:
        connections = [*gate.inputs.items(), gate.output]
        lines.append(f"  {gate.cell} {gate.name} ({', '.join(f'.{pin}({net})' for pin, net in connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def timing(top: str, gates: list[Instance], kit_path: Path, folder: Path, slew: float, load: float) -> list[TimingPath]:
    """Every input's rising and falling path to Y, as OpenSTA times them on the kit's Liberty."""
    if not kit_path.is_file():
        raise CompareError(f"no kit Liberty {kit_path}")
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{top}.v"
    verilog.write_text(netlist(top, gates))
    settings = {"TREE_LIBERTY": str(kit_path), "TREE_NETLIST": str(verilog), "TREE_TOP": top,
                "TREE_SLEW": repr(slew), "TREE_LOAD": repr(load)}
    found = sta.paths(sta.run(SCRIPT, folder, settings))
    timed = {(path.start, path.edge) for path in found}
    missing = sorted({(net, edge) for net in inputs(gates) for edge in ("rise", "fall")} - timed)
    if missing or len(found) != len(timed):
        raise CompareError(f"OpenSTA timed {len(found)} paths of {top}, missing {missing}")
    return found


def worst(paths: list[TimingPath]) -> TimingPath:
    if not paths:
        raise CompareError("no path to choose the worst from")
    found = paths[0]
    for path in paths[1:]:
        if path.arrival > found.arrival:
            found = path
    return found


def internal_power(kit: Group, cell: str, output: str, related: str) -> Group:
    groups = [group for group in kit.one("cell", cell).one("pin", output).find("internal_power")
              if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise CompareError(f"{cell}: {len(groups)} internal_power groups of {output} related to {related}, expected one")
    return groups[0]


def energy(kit: Group, paths: list[TimingPath], vdd: float) -> float:
    """Internal energy of each gate on the paths at OpenSTA's slew and load, plus C·V² of each rising net."""
    total = 0.0
    for path in paths:
        for before, point in zip(path.points, path.points[1:]):
            if point.cell in ("in", "out") or point.capacitance is None:
                continue
            if before.instance != point.instance:
                raise CompareError(f"{point.pin} is not driven from an input of its own gate")
            group = internal_power(kit, point.cell, point.port, before.port)
            table = group.one("rise_power" if point.edge == "rise" else "fall_power")
            total += lookup(kit, table, before.slew, point.capacitance)
            if point.edge == "rise":
                total += point.capacitance * vdd * vdd
    return total


def evaluate(kit: Group, gates: list[Instance], levels: dict[str, bool]) -> list[dict[str, bool]]:
    """Pin levels of each gate, in order, for levels on the tree's inputs."""
    levels = dict(levels)
    states = []
    for gate in gates:
        pin = kit.one("cell", gate.cell).one("pin", gate.output[0])
        state = {name: levels[net] for name, net in gate.inputs.items()}
        try:
            value = Function(pin.attributes["function"])(state)
        except (KeyError, ValueError) as error:
            raise CompareError(f"{gate.cell}: unreadable function of {gate.output[0]} ({error})") from error
        levels[gate.output[1]] = value
        states.append({**state, gate.output[0]: value})
    return states


def check_function(kit: Group, gates: list[Instance], function: Function, fixed: dict[str, bool]):
    """The tree must give the same Y as the function, with the fixed pins at their levels, for every input state."""
    names = inputs(gates)
    stray = sorted(set(function.pins) - set(names) - set(fixed))
    if stray:
        raise CompareError(f"the tree has no input {', '.join(stray)} of {function.text!r}")
    output = gates[-1].output[0]
    for bits in itertools.product((False, True), repeat=len(names)):
        levels = dict(zip(names, bits))
        found = evaluate(kit, gates, levels)[-1][output]
        if found != function({**levels, **fixed}):
            high = [name for name, bit in levels.items() if bit]
            raise CompareError(f"the tree differs from {function.text!r} with {', '.join(high) or 'no input'} high")


def leakage(kit: Group, gates: list[Instance]) -> float:
    """Leakage in pW with every input high, each gate in the state that its inputs set."""
    states = evaluate(kit, gates, {net: True for net in inputs(gates)})
    return sum(leakage_at(kit.one("cell", gate.cell), state) for gate, state in zip(gates, states))


def figures(cell: str, gates: list[Instance], kit: Group, kit_path: Path, folder: Path, slew: float, load: float,
            vdd: float) -> Figures:
    paths = timing(f"{cell}_tree", gates, kit_path, folder, slew, load)
    slowest = worst(paths)
    hit = [path for path in paths if path.start == slowest.start]
    area = sum(attribute(kit.one("cell", gate.cell), "area") for gate in gates)
    return Figures(area, slowest, energy(kit, hit, vdd), leakage(kit, gates))
