"""ngspice decks that loop over points in one process."""

import re
from dataclasses import dataclass, field

from kodyn.characterise.cell import Cell
from kodyn.characterise.corners import Corner, model_cards

PREFIX = "kodyn:"
RELTOL = 1e-4
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


class MeasureError(RuntimeError):
    pass


@dataclass
class Search:
    """A bisection, run inside ngspice, over the time offset of one ramp.

    Trial 0 runs at the passing offset and must pass, trial 1 at the failing offset and must fail, and each
    later trial halves the bracket. A trial passes when its figure is at least the threshold. The ramp goes
    from before to after and starts at start plus the offset, after the fixed points of lead. Searches that
    share a point run in the same transients, each with its own bracket, so their names must differ.
    """

    pin: str
    start: float  # s, where the ramp starts at zero offset
    full: float  # s, the ramp's length
    before: float  # V
    after: float  # V
    passing: float  # s
    failing: float  # s
    steps: int
    figure: str
    threshold: float
    name: str = ""
    lead: list[tuple[float, float]] = field(default_factory=list)
    # Values that a failed measure leaves, lines that compute the figure from the trial's measures, and
    # further vectors that each trial echoes for the replay
    defaults: list[str] = field(default_factory=list)
    verdict: list[str] = field(default_factory=list)
    extras: list[str] = field(default_factory=list)

    @property
    def trials(self) -> int:
        return self.steps + 2

    def figures(self) -> list[str]:
        """Every name that the trials echo."""
        return [name for trial in range(self.trials)
                for name in (f"{self.name}offset{trial}", f"{self.name}{self.figure}{trial}",
                             *(f"{extra}{trial}" for extra in self.extras))]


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
    searches: list[Search] = field(default_factory=list)
    probe: bool = False
    # Figures kept as ngspice variables for the points that follow
    keep: list[str] = field(default_factory=list)
    reltol: float = RELTOL

    @property
    def transient(self) -> bool:
        return self.stop > 0


def source(pin: str) -> str:
    return f"v_{pin.lower()}"


def load_name(pin: str) -> str:
    return f"c_{pin.lower()}"


def number(value: float) -> str:
    return f"{value:.6g}"


def moment(value: float) -> str:
    """A time in s, with more digits where six would move it by 1 ps or more, as in a hold of microseconds."""
    text = number(value)
    return text if abs(float(text) - value) < 1e-12 else f"{value:.12g}"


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
    lines = []
    trials = {search.trials for search in point.searches}
    if len(trials) != 1 or len({search.name for search in point.searches}) != len(point.searches):
        raise MeasureError(f"{point.label}: searches that share a point need one count of trials and own names")
    for trial in range(trials.pop()):
        for search in point.searches:
            name = search.name
            lead = " ".join(f"{moment(time)} {number(volts)}" for time, volts in search.lead) or f"0 {number(search.before)}"
            if trial == 0:
                lines.append(f"let {name}offset = {number(search.passing)}")
            elif trial == 1:
                lines.append(f"let {name}offset = {number(search.failing)}")
            else:
                lines.append(f"let {name}offset = (${name}low + ${name}high) / 2")
            lines += [
                f"let {name}ramp_start = {number(search.start)} + {name}offset",
                f"let {name}ramp_end = {name}ramp_start + {number(search.full)}",
                f"alter @{source(search.pin)}[pwl] = [ {lead} $&{name}ramp_start {number(search.before)}"
                f" $&{name}ramp_end {number(search.after)} ]",
            ]
        lines.append(tran(point))
        lines += [line for search in point.searches for line in search.defaults]
        lines += [f"meas tran {measure}" for measure in point.measures]
        for search in point.searches:
            name = search.name
            figure = f"{name}{search.figure}"
            lines += search.verdict
            lines += [f'echo "{PREFIX} {point.label} {item}{trial} = $&{item}"'
                      for item in (f"{name}offset", figure, *search.extras)]
            if trial == 1:
                lines += [f'set {name}low = "{number(search.passing)}"', f'set {name}high = "{number(search.failing)}"']
            elif trial > 1:
                lines += [f"if {figure} >= {number(search.threshold)}", f'  set {name}low = "$&{name}offset"',
                          "else", f'  set {name}high = "$&{name}offset"', "end"]
        lines.append("destroy all")
    return lines


def replay(values: dict, search: Search, label: str, passes) -> float:
    """Replay a bisection that ngspice ran and return the last passing offset in s.

    passes(trial) is the reader's own verdict on a trial; a trace whose end trials do not bracket, whose
    trials are off their midpoints, or whose figure disagrees with the verdict stops the run.
    """
    name = search.name
    offsets = [values[f"{name}offset{trial}"] for trial in range(search.trials)]
    verdicts = [passes(trial) for trial in range(search.trials)]
    for trial, verdict in enumerate(verdicts):
        decided = values[f"{name}{search.figure}{trial}"] >= search.threshold
        if decided != verdict:
            raise MeasureError(f"{label}: ngspice decided trial {trial} as {'a pass' if decided else 'a failure'},"
                               f" the reader as {'a pass' if verdict else 'a failure'}")
    span = abs(search.failing - search.passing)
    for offset, wanted in ((offsets[0], search.passing), (offsets[1], search.failing)):
        if abs(offset - wanted) > 1e-3 * span:
            raise MeasureError(f"{label}: an end trial ran at {offset:.4g} s, not at {wanted:.4g} s")
    if not verdicts[0]:
        raise MeasureError(f"{label}: fails even at the passing end {search.passing * 1e9:g} ns, "
                           "so no passing point was found")
    if verdicts[1]:
        raise MeasureError(f"{label}: still passes at the failing end {search.failing * 1e9:g} ns, "
                           "so the bisection found no failing point")
    low, high = search.passing, search.failing
    for trial in range(2, search.trials):
        wanted = (low + high) / 2
        if abs(offsets[trial] - wanted) > 0.05 * abs(high - low):
            raise MeasureError(f"{label}: trial {trial} ran at {offsets[trial]:.6g} s, not at the midpoint {wanted:.6g} s")
        if verdicts[trial]:
            low = offsets[trial]
        else:
            high = offsets[trial]
    return low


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
    reltol = RELTOL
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
            pairs = " ".join(f"{moment(time)} {number(volts)}" for time, volts in waveform)
            lines.append(f"alter @{source(pin)}[pwl] = [ {pairs} ]")
        for pin, farads in point.loads.items():
            lines.append(f"alter {load_name(pin)} = {number(farads)}")
        if point.reltol != reltol:
            lines.append(f"option reltol={number(point.reltol)}")
            reltol = point.reltol
        if point.searches:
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
            lines += [f'set {name} = "$&{name}"' for name in point.keep]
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
        for search in point.searches:
            wanted += search.figures()
        missing = [name for name in wanted if name not in found.get(point.label, {})]
        if missing:
            raise MeasureError(f"{point.label}: no value for {', '.join(missing)}")
    return found
