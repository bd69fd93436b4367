"""OpenSTA runs and path reports."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
TIMEOUT_S = 120

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
MARKER = re.compile(r"path (\S+) (rise|fall)")
POINT = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)")
EXTERNAL = re.compile(rf"\s*({NUMBER})\s+({NUMBER}) ([\^v]) input external delay")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time")
RULE = re.compile(r"-{20,}")
EDGES = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    cell: str  # the cell, or "in" and "out" for a port
    edge: str
    capacitance: float | None  # pF, on driving pins only
    slew: float  # ns
    delay: float
    time: float

    @property
    def instance(self) -> str:
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else ""

    @property
    def port(self) -> str:
        return self.pin.rsplit("/", 1)[-1]


@dataclass(frozen=True)
class TimingPath:
    start: str
    edge: str
    points: tuple[Point, ...]
    arrival: float  # ns

    @property
    def end(self) -> Point:
        return self.points[-1]


def binary() -> str:
    found = shutil.which("sta")
    if found is None:
        raise StaError("no OpenSTA (sta) on PATH")
    return found


def version() -> str:
    try:
        done = subprocess.run([binary(), "-version"], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta -version took longer than {TIMEOUT_S} s") from None
    text = done.stdout.strip()
    if done.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", text):
        raise StaError(f"sta -version gave {text or done.stderr.strip()!r}, exit {done.returncode}")
    return text


def run(script: Path, folder: Path, settings: dict[str, str], cwd: Path | None = None) -> str:
    """Run one Tcl script in its folder, or in cwd, and return what OpenSTA printed; the log stays in the folder."""
    command = [binary(), "-no_init", "-no_splash", "-exit", str(script)]
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "sta.log"
    try:
        done = subprocess.run(command, cwd=cwd or folder, env={**os.environ, **settings},
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"{script.name} took longer than {TIMEOUT_S} s in {folder}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        tail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-3:]
        raise StaError(f"{script.name} failed with exit {done.returncode} ({' / '.join(tail)}), see {log}")
    return done.stdout


def point(line: str) -> Point | None:
    match = POINT.fullmatch(line)
    if match is None:
        return None
    capacitance, slew, delay, time, edge, pin, cell = match.groups()
    return Point(pin, cell, EDGES[edge], float(capacitance) if capacitance else None,
                 float(slew), float(delay), float(time))


def block(start: str, edge: str, lines: list[str]) -> TimingPath:
    """One report_checks path in full format, every line accounted for."""
    where = f"path {start} {edge}"
    lines = [line for line in lines if line.strip()]
    heads = [f"Startpoint: {start} (input port)", None, "Path Group: unconstrained", "Path Type: max"]
    if len(lines) < 10:
        raise StaError(f"{where}: report too short ({' / '.join(lines) or 'empty'})")
    for line, head in zip(lines, heads):
        if head is None:
            if not re.fullmatch(r"Endpoint: \S+ \(output port\)", line):
                raise StaError(f"{where}: unexpected {line!r} in place of the endpoint")
        elif line != head:
            raise StaError(f"{where}: unexpected {line!r} in place of {head!r}")
    if lines[4].split() != ["Cap", "Slew", "Delay", "Time", "Description"] or not RULE.fullmatch(lines[5]):
        raise StaError(f"{where}: unexpected column header {lines[4]!r}")

    # Read the external delay, the points and the arrival
    external = EXTERNAL.fullmatch(lines[6])
    if external is None or float(external.group(1)) != 0 or float(external.group(2)) != 0:
        raise StaError(f"{where}: unexpected {lines[6]!r} in place of a zero input delay")
    points = []
    position = 7
    while position < len(lines) and (found := point(lines[position])) is not None:
        points.append(found)
        position += 1
    arrival = ARRIVAL.fullmatch(lines[position]) if position < len(lines) else None
    if arrival is None:
        seen = lines[position] if position < len(lines) else "the end"
        raise StaError(f"{where}: unreadable line {seen!r}")
    tail = lines[position + 1:]
    if len(tail) != 2 or not RULE.fullmatch(tail[0]) or tail[1] != "(Path is unconstrained)":
        raise StaError(f"{where}: unexpected lines after the arrival ({' / '.join(tail)})")

    # Check the path against its own report
    if len(points) < 2 or points[0].pin != start or points[0].cell != "in" or points[-1].cell != "out":
        raise StaError(f"{where}: the path does not run from input {start} to an output")
    if points[0].edge != edge:
        raise StaError(f"{where}: the path starts with a {points[0].edge} edge")
    value = float(arrival.group(1))
    if abs(value - points[-1].time) > 1e-6:
        raise StaError(f"{where}: arrival {value} differs from the last point's {points[-1].time}")
    return TimingPath(start, edge, tuple(points), value)


def paths(text: str) -> list[TimingPath]:
    """Paths of a report made of 'path PORT EDGE' lines, each followed by one report_checks path."""
    found = []
    current = None
    lines: list[str] = []
    for line in text.splitlines():
        marker = MARKER.fullmatch(line)
        if marker:
            if current:
                found.append(block(*current, lines))
            current, lines = marker.groups(), []
        elif current:
            lines.append(line)
        elif line.strip():
            raise StaError(f"unexpected {line!r} before the first path")
    if current:
        found.append(block(*current, lines))
    if not found:
        raise StaError("OpenSTA reported no path")
    return found
