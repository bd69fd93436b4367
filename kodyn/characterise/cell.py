"""Cell descriptions for characterisation."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kodyn.characterise.logic import Function, FunctionError
from kodyn.lef import LefError, read_schematic

ROOT = Path(__file__).resolve().parents[2]
KINDS = ("combinational", "domino", "flop", "bias", "physical")
SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}
KEYS = {"kind", "window_ns", "functions", "index", "clock", "bias", "fixture", "bits"}
DOMINO_KEYS = {"bias", "fixture"}
FLOP_KEYS = {"bits"}


class CellError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    netlist: Path
    area: float
    functions: dict[str, Function] = field(default_factory=dict)
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    window: float = 0.0
    clock: str = ""
    bias: list[str] = field(default_factory=list)
    fixture: list[str] = field(default_factory=list)
    includes: list[Path] = field(default_factory=list)
    # Flops: each data pin with its Q and QN, and the constraint grid's slews
    bits: dict[str, tuple[str, str]] = field(default_factory=dict)
    constraint_slews: list[float] = field(default_factory=list)

    @property
    def driven(self) -> list[str]:
        """Inputs that the deck drives from a source; bias pins come from the fixture."""
        return [pin for pin in self.inputs if pin not in self.bias]

    @property
    def data(self) -> list[str]:
        """Driven inputs other than the clock."""
        return [pin for pin in self.driven if pin != self.clock]


def ascending(values, what: str, path: Path) -> list[float]:
    if not isinstance(values, list) or len(values) < 2:
        raise CellError(f"{path}: {what} needs a list of at least two values")
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise CellError(f"{path}: {what} holds a value that is no number") from error
    if not all(math.isfinite(number) for number in numbers) or numbers[0] <= 0 \
            or any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise CellError(f"{path}: {what} must be positive and rising, got {numbers}")
    return numbers


def netlist_ports(path: Path, name: str) -> list[str]:
    """The ports of the subcircuit in an extracted netlist."""
    if not path.is_file():
        raise CellError(f"no extracted netlist {path}; run signoff extract first")
    # Join continuation lines, which Magic writes for long port lists
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise CellError(f"{path} has no .subckt {name}")
    if not re.search(r"^\.ends\b", text[match.end():], re.MULTILINE | re.IGNORECASE):
        raise CellError(f"{path}: .subckt {name} has no .ends")
    return match.group(1).split()


def lef_area(path: Path, name: str) -> float:
    if not path.is_file():
        raise CellError(f"no LEF {path}")
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.DOTALL)
    if match is None:
        raise CellError(f"{path} gives no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def load(name: str, cells: Path = ROOT / "cells", extracted: Path = ROOT / "build" / "extracted",
         lef: Path = ROOT / "build" / "lef") -> Cell:
    folder = cells / name
    settings_path = folder / f"{name}.toml"
    if not settings_path.is_file():
        raise CellError(f"no characterisation settings {settings_path}")
    try:
        settings = tomllib.loads(settings_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{settings_path}: {error}") from error
    unknown = set(settings) - KEYS
    if unknown:
        raise CellError(f"{settings_path}: unknown keys {sorted(unknown)}")
    kind = settings.get("kind")
    if kind not in KINDS:
        raise CellError(f"{settings_path}: kind {kind!r} is not one of {', '.join(KINDS)}")

    # Ports from the schematic, checked against the extraction
    try:
        schematic = read_schematic(folder / f"{name}.cdl", name)
    except LefError as error:
        raise CellError(str(error)) from error
    ports = [port.name for port in schematic]
    netlist = extracted / f"{name}.spice"
    found = netlist_ports(netlist, name)
    if [port.upper() for port in found] != [port.upper() for port in ports]:
        raise CellError(f"{netlist} has ports {found}, the schematic {ports}")
    signals = [port for port in schematic if port.name not in SUPPLIES]
    inputs = [port.name for port in signals if port.direction == "INPUT"]
    outputs = [port.name for port in signals if port.direction == "OUTPUT"]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CellError(f"{name} has no supply port {', '.join(missing)}")

    cell = Cell(name, kind, ports, inputs, outputs, netlist, lef_area(lef / f"{name}.lef", name))
    if kind != "domino" and DOMINO_KEYS & set(settings):
        raise CellError(f"{settings_path}: {', '.join(sorted(DOMINO_KEYS & set(settings)))} only suit a domino cell")
    if kind not in ("domino", "flop") and "clock" in settings:
        raise CellError(f"{settings_path}: clock only suits a domino cell or a flop")
    if kind != "flop" and FLOP_KEYS & set(settings):
        raise CellError(f"{settings_path}: {', '.join(sorted(FLOP_KEYS & set(settings)))} only suit a flop")
    index = settings.get("index", {})
    if not isinstance(index, dict):
        raise CellError(f"{settings_path}: index must be a table")
    if kind != "flop" and "constraint_ns" in index:
        raise CellError(f"{settings_path}: index.constraint_ns only suits a flop")
    if kind == "physical":
        if signals:
            raise CellError(f"{name} is physical but has signal ports {[port.name for port in signals]}")
        return cell
    if kind == "bias":
        if inputs or not outputs:
            raise CellError(f"{name} is a bias cell, so it needs outputs and no inputs")
        if settings.keys() - {"kind"}:
            raise CellError(f"{settings_path}: a bias cell takes only kind")
        return cell
    if kind == "domino":
        domino(cell, settings, settings_path, extracted)
    if kind == "flop":
        flop(cell, settings, settings_path)

    # Functions, indices and settle window
    if kind != "flop":
        read_functions(cell, settings, settings_path)
    cell.slews = ascending(index.get("slew_ns"), "index.slew_ns", settings_path)
    cell.loads = ascending(index.get("load_pf"), "index.load_pf", settings_path)
    window = settings.get("window_ns")
    if isinstance(window, bool) or not isinstance(window, (int, float)) or not math.isfinite(window) or window <= 0:
        raise CellError(f"{settings_path}: window_ns must be a positive number")
    cell.window = float(window)
    return cell


def read_functions(cell: Cell, settings: dict, path: Path):
    functions = settings.get("functions", {})
    if set(functions) != set(cell.outputs):
        raise CellError(f"{path}: functions for {sorted(functions)}, outputs are {sorted(cell.outputs)}")
    for output, text in functions.items():
        if not isinstance(text, str):
            raise CellError(f"{path}: the function of {output} must be a string")
        try:
            cell.functions[output] = Function(text)
        except FunctionError as error:
            raise CellError(f"{path}: {output}: {error}") from error
        stray = [pin for pin in cell.functions[output].pins if pin not in cell.driven]
        if stray:
            raise CellError(f"{path}: function of {output} names {stray}, which are no inputs")


def domino(cell: Cell, settings: dict, path: Path, extracted: Path):
    """Clock, bias pins and the fixture that feeds them."""
    clock = settings.get("clock")
    if clock not in cell.inputs:
        raise CellError(f"{path}: clock {clock!r} is not an input of {cell.name}")
    bias = settings.get("bias", [])
    if not isinstance(bias, list) or any(pin not in cell.inputs or pin == clock for pin in bias):
        raise CellError(f"{path}: bias must list inputs of {cell.name} other than the clock, got {bias!r}")
    cell.clock, cell.bias = clock, list(bias)

    # Fixture lines name nets by the cell's ports, as signoff's fixture does
    fixture = settings.get("fixture")
    if bias and not isinstance(fixture, str):
        raise CellError(f"{path}: bias pins {bias} need a fixture line that drives them")
    lines = [line.strip() for line in (fixture or "").split("\n") if line.strip()]
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 3:
            raise CellError(f"{path}: fixture line {line!r} is no subcircuit instance")
        stray = [word for word in words[1:-1] if word not in cell.ports]
        if stray:
            raise CellError(f"{path}: fixture line {line!r} names {stray}, which are no ports of {cell.name}")
        netlist = extracted / f"{words[-1]}.spice"
        netlist_ports(netlist, words[-1])
        if netlist not in cell.includes:
            cell.includes.append(netlist)
    driven = {word for line in lines for word in line.split()[1:-1]}
    undriven = [pin for pin in bias if pin not in driven]
    if undriven:
        raise CellError(f"{path}: the fixture does not reach bias pins {undriven}")
    cell.fixture = lines


def flop(cell: Cell, settings: dict, path: Path):
    """Clock, the bits with their outputs, and the constraint grid."""
    clock = settings.get("clock")
    if clock not in cell.inputs:
        raise CellError(f"{path}: clock {clock!r} is not an input of {cell.name}")
    cell.clock = clock
    if "functions" in settings:
        raise CellError(f"{path}: a flop takes bits, not functions")

    # Every data pin once, every output once
    bits = settings.get("bits")
    if not isinstance(bits, dict) or not bits:
        raise CellError(f"{path}: a flop needs a [bits] table, such as D0 = [\"Q0\", \"QN0\"]")
    taken = []
    for pin, outputs in bits.items():
        if pin not in cell.inputs or pin == clock:
            raise CellError(f"{path}: bit {pin} is not a data input of {cell.name}")
        if not isinstance(outputs, list) or len(outputs) != 2 or any(output not in cell.outputs for output in outputs):
            raise CellError(f"{path}: bit {pin} needs its Q and QN outputs, got {outputs!r}")
        taken += outputs
        cell.bits[pin] = (outputs[0], outputs[1])
    stray = [pin for pin in cell.inputs if pin != clock and pin not in bits]
    if stray:
        raise CellError(f"{path}: inputs {stray} belong to no bit")
    if sorted(taken) != sorted(cell.outputs):
        raise CellError(f"{path}: the bits name outputs {sorted(taken)}, the cell has {sorted(cell.outputs)}")
    cell.constraint_slews = ascending(settings["index"].get("constraint_ns") if isinstance(settings.get("index"), dict)
                                      else None, "index.constraint_ns", path)
