"""ngspice decks that loop over points in one process."""

import re
from dataclasses import dataclass, field

from kodyn.characterise.cell import Cell
from kodyn.characterise.corners import Corner, model_cards

PREFIX = "kodyn:"
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


class MeasureError(RuntimeError):
    pass


@dataclass
class Point:
    """One analysis: source waveforms, loads, and the figures to measure."""

    label: str
    waveforms: dict[str, list[tuple[float, float]]]
    loads: dict[str, float] = field(default_factory=dict)
    stop: float = 0.0
    step: float = 0.0
    measures: list[str] = field(default_factory=list)
    figures: list[str] = field(default_factory=list)

    @property
    def transient(self) -> bool:
        return self.stop > 0


def source(pin: str) -> str:
    return f"v_{pin.lower()}"


def load_name(pin: str) -> str:
    return f"c_{pin.lower()}"


def number(value: float) -> str:
    return f"{value:.6g}"


def deck(cell: Cell, corner: Corner, points: list[Point], fixture: list[str] = (), pdk_root=None) -> str:
    ports = " ".join(port.lower() for port in cell.ports)
    lines = [
        f"* {cell.name} characterisation at {corner.name}",
        *model_cards(corner, pdk_root),
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        f'.include "{cell.netlist}"',
        f"xdut {ports} {cell.name}",
        f"{source('VDD')} vdd 0 {number(corner.vdd)}",
        f"{source('VSS')} vss 0 0",
    ]
    lines += [f"{source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"{load_name(pin)} {pin.lower()} 0 1f" for pin in cell.outputs]
    lines += list(fixture)
    lines += [f".option {OPTIONS}", ".control"]
    for point in points:
        # Hold every input that the point leaves out at 0 V, since an altered source keeps its last waveform
        waveforms = {pin: [(0.0, 0.0), (1.0, 0.0)] for pin in cell.inputs if pin not in point.waveforms}
        waveforms.update(point.waveforms)
        for pin, waveform in waveforms.items():
            pairs = " ".join(f"{number(time)} {number(volts)}" for time, volts in waveform)
            lines.append(f"alter @{source(pin)}[pwl] = [ {pairs} ]")
        for pin, farads in point.loads.items():
            lines.append(f"alter {load_name(pin)} = {number(farads)}")
        if point.transient:
            lines.append(f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}")
            lines += [f"meas tran {measure}" for measure in point.measures]
        else:
            lines.append("op")
        lines += [f'echo "{PREFIX} {point.label} {name} = $&{name}"' for name in point.figures]
        lines += [f'echo "{PREFIX} {point.label} done"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


VALUE = re.compile(rf"^{PREFIX} (\S+) (\S+) =\s*(.*)$")


def read_figures(text: str, points: list[Point]) -> dict[str, dict[str, float]]:
    """Figures per point label; a missing, failed or garbled figure fails."""
    found: dict[str, dict[str, float]] = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX) or line.endswith(" done"):
            continue
        match = VALUE.match(line.strip())
        if match is None:
            raise MeasureError(f"unreadable line {line!r}")
        label, name, value = match.groups()
        try:
            found.setdefault(label, {})[name] = float(value)
        except ValueError:
            raise MeasureError(f"{label}: {name} has no value ({value.strip() or 'measure failed'})") from None
    for point in points:
        missing = [name for name in point.figures if name not in found.get(point.label, {})]
        if missing:
            raise MeasureError(f"{point.label}: no value for {', '.join(missing)}")
    return found
