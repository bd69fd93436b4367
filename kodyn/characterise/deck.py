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
class Search:
    """A bisection, run inside ngspice, over the time offset of one input ramp.

    Trial 0 runs at the early offset and must pass, trial 1 at the late offset and must fail, and each
    later trial halves the bracket. A trial passes when its figure is at least the threshold.
    """

    pin: str
    start: float  # s, where the ramp starts at zero offset
    full: float  # s, the ramp's length
    rising: bool
    vdd: float
    early: float  # s
    late: float  # s
    steps: int
    figure: str
    threshold: float

    @property
    def trials(self) -> int:
        return self.steps + 2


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
    sweep: str = ""
    search: Search | None = None
    probe: bool = False

    @property
    def transient(self) -> bool:
        return self.stop > 0


def source(pin: str) -> str:
    return f"v_{pin.lower()}"


def load_name(pin: str) -> str:
    return f"c_{pin.lower()}"


def number(value: float) -> str:
    return f"{value:.6g}"


# The fixture gets its own supply, so its current stays out of the cell's leakage and energy
FIXTURE_SUPPLY = "vdd_fixture"


def fixture_line(line: str) -> str:
    """A fixture line with its nets renamed as the deck names them."""
    words = line.split()
    nets = {"VDD": FIXTURE_SUPPLY, "VSS": "vss"}
    return " ".join([words[0], *(nets.get(word, word.lower()) for word in words[1:-1]), words[-1]])


def probe_pin(pin: str) -> str:
    return f"{pin}_probe"


# Bias pins are measured on a second circuit, a copy of the cell held in pre-charge with a source on each
# bias pin; ngspice loads it after the main points, so the start-up is still paid once
PROBE = "probe.sp"


def probe_deck(cell: Cell, corner: Corner, pdk_root=None) -> str:
    nets = {"VDD": "vdd", "VSS": "vss", cell.clock: "vss"}
    nets.update({pin: probe_pin(pin).lower() for pin in cell.bias})
    nets.update({pin: pin.lower() for pin in cell.outputs})
    ports = " ".join(nets.get(port, "vdd") for port in cell.ports)
    lines = [
        f"* {cell.name} bias pins at {corner.name}",
        *model_cards(corner, pdk_root),
        f".temp {number(corner.temp)}",
        f'.include "{cell.netlist}"',
        f"xprobe {ports} {cell.name}",
        f"{source('VDD')} vdd 0 {number(corner.vdd)}",
        f"{source('VSS')} vss 0 0",
        *(f"{source(probe_pin(pin))} {probe_pin(pin).lower()} 0 pwl(0 0 1 0)" for pin in cell.bias),
        *(f"{load_name(pin)} {pin.lower()} 0 {number(cell.loads[0] * 1e-12)}" for pin in cell.outputs),
        f".option {OPTIONS}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tran(point: Point) -> str:
    return f"tran {number(point.step)} {number(point.stop)} 0 {number(point.step)}"


def search_lines(point: Point) -> list[str]:
    """Unrolled bisection trials; ngspice decides each step and the reader replays it."""
    search = point.search
    before, after = (0.0, search.vdd) if search.rising else (search.vdd, 0.0)
    lines = []
    for trial in range(search.trials):
        if trial == 0:
            lines.append(f"let offset = {number(search.early)}")
        elif trial == 1:
            lines.append(f"let offset = {number(search.late)}")
        else:
            lines.append("let offset = ($low + $high) / 2")
        lines += [
            f"let ramp_start = {number(search.start)} + offset",
            f"let ramp_end = ramp_start + {number(search.full)}",
            f"alter @{source(search.pin)}[pwl] = [ 0 {number(before)} $&ramp_start {number(before)}"
            f" $&ramp_end {number(after)} ]",
            tran(point),
            *(f"meas tran {measure}" for measure in point.measures),
            f'echo "{PREFIX} {point.label} offset{trial} = $&offset"',
            f'echo "{PREFIX} {point.label} {search.figure}{trial} = $&{search.figure}"',
        ]
        if trial == 1:
            lines += [f'set low = "{number(search.early)}"', f'set high = "{number(search.late)}"']
        elif trial > 1:
            lines += [f"if {search.figure} >= {number(search.threshold)}", '  set low = "$&offset"', "else",
                      '  set high = "$&offset"', "end"]
        lines.append("destroy all")
    return lines


def deck(cell: Cell, corner: Corner, points: list[Point], pdk_root=None) -> str:
    ports = " ".join(port.lower() for port in cell.ports)
    lines = [
        f"* {cell.name} characterisation at {corner.name}",
        *model_cards(corner, pdk_root),
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        f'.include "{cell.netlist}"',
        *(f'.include "{path}"' for path in cell.includes),
        f"xdut {ports} {cell.name}",
        f"{source('VDD')} vdd 0 {number(corner.vdd)}",
        f"{source('VSS')} vss 0 0",
    ]
    lines += [f"{source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.driven]
    lines += [f"{load_name(pin)} {pin.lower()} 0 1f" for pin in cell.outputs]
    if cell.fixture:
        lines += [fixture_line(line) for line in cell.fixture]
        lines.append(f"v_fixture {FIXTURE_SUPPLY} 0 {number(corner.vdd)}")
    lines += [f".option {OPTIONS}", ".control"]
    probing = False
    for point in points:
        if probing and not point.probe:
            raise MeasureError(f"{point.label} follows the bias points, but the main circuit is gone by then")
        if point.probe and not probing:
            lines.append(f"source {PROBE}")
            probing = True

        # Hold every input that the point leaves out at 0 V, since an altered source keeps its last waveform
        held = [probe_pin(pin) for pin in cell.bias] if point.probe else cell.driven
        waveforms = {pin: [(0.0, 0.0), (1.0, 0.0)] for pin in held if pin not in point.waveforms}
        waveforms.update(point.waveforms)
        for pin, waveform in waveforms.items():
            pairs = " ".join(f"{number(time)} {number(volts)}" for time, volts in waveform)
            lines.append(f"alter @{source(pin)}[pwl] = [ {pairs} ]")
        for pin, farads in point.loads.items():
            lines.append(f"alter {load_name(pin)} = {number(farads)}")
        if point.search is not None:
            lines += search_lines(point)
        else:
            if point.transient:
                lines.append(tran(point))
                lines += [f"meas tran {measure}" for measure in point.measures]
            elif point.sweep:
                lines.append(f"dc {point.sweep}")
                lines += [f"meas dc {measure}" for measure in point.measures]
            else:
                lines.append("op")
            lines += [f'echo "{PREFIX} {point.label} {name} = $&{name}"' for name in point.figures]
            lines.append("destroy all")
        lines.append(f'echo "{PREFIX} {point.label} done"')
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
        wanted = list(point.figures)
        if point.search is not None:
            wanted += [f"{name}{trial}" for trial in range(point.search.trials)
                       for name in ("offset", point.search.figure)]
        missing = [name for name in wanted if name not in found.get(point.label, {})]
        if missing:
            raise MeasureError(f"{point.label}: no value for {', '.join(missing)}")
    return found
