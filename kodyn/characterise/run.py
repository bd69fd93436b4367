"""Run characterisation jobs, one ngspice process per cell and corner."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from kodyn.characterise import bias, combinational, domino, flop, physical
from kodyn.characterise.cell import Cell
from kodyn.characterise.corners import Corner, spiceinit
from kodyn.characterise.deck import PREFIX, PROBE, MeasureError, Point, deck, probe_deck, read_figures
from kodyn.characterise.model import Result

PLANNERS = {"combinational": combinational, "domino": domino, "flop": flop, "bias": bias, "physical": physical}

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open|could not find a valid modelname")
FAILED_MEASURE = re.compile(r"^\s*(Error: measure|meas\S* .* failed!|Error: &\S+: no such variable)")


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Job:
    cell: Cell
    corner: Corner
    folder: Path
    points: list[Point]
    seconds: float = 0.0

    @property
    def name(self) -> str:
        return f"{self.cell.name} {self.corner.name}"


def prepare(cell: Cell, corner: Corner, output: Path, pdk_root=None) -> Job:
    planner = PLANNERS.get(cell.kind)
    if planner is None:
        raise CharacteriseError(f"{cell.name}: no planner for kind {cell.kind}")
    folder = output / cell.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        points = planner.plan(cell, corner)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from error
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "characterise.sp").write_text(deck(cell, corner, points, pdk_root=pdk_root))
    if any(point.probe for point in points):
        (folder / PROBE).write_text(probe_deck(cell, corner, pdk_root=pdk_root))
    return Job(cell, corner, folder, points)


def errors(text: str) -> list[str]:
    """Lines that make the run worthless; failed measures are read as missing figures."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]


def simulate(job: Job, report=print) -> Result:
    log = job.folder / "characterise.log"
    notes = job.folder / "characterise.err"
    total = len(job.points)
    done = 0
    step = max(1, total // 4)
    lines = []
    start = time.monotonic()

    # Keep stderr apart, because its notes can land in the middle of a buffered figure line
    with open(log, "w") as stream, open(notes, "w") as errors_stream:
        process = subprocess.Popen(["ngspice", "-b", "characterise.sp"], cwd=job.folder, text=True,
                                   stdout=subprocess.PIPE, stderr=errors_stream)
        for line in process.stdout:
            stream.write(line)
            lines.append(line)
            if line.startswith(PREFIX) and line.rstrip().endswith(" done"):
                done += 1
                if done % step == 0 or done == total:
                    report(f"characterise: {job.name} {done}/{total} points, {time.monotonic() - start:.1f} s")
        code = process.wait()
    job.seconds = time.monotonic() - start
    text = "".join(lines)
    found = errors(text + notes.read_text())
    if found:
        raise CharacteriseError(f"{job.name}: ngspice failed: {found[0]}; see {log} and {notes}")
    if code != 0:
        raise CharacteriseError(f"{job.name}: ngspice exited with {code}; see {log}")
    if done != total:
        raise CharacteriseError(f"{job.name}: {done} of {total} points finished; see {log}")
    try:
        figures = read_figures(text, job.points)
        return PLANNERS[job.cell.kind].reduce(job.cell, job.corner, figures)
    except (MeasureError, KeyError) as error:
        raise CharacteriseError(f"{job.name}: {error}; see {log}") from error


def run_all(jobs: list[Job], workers: int | None = None, report=print) -> dict[tuple[str, str], Result]:
    """Run jobs on a pool, largest first; the first failure stops the run."""
    workers = workers or len(os.sched_getaffinity(0))
    ordered = sorted(jobs, key=lambda job: len(job.points), reverse=True)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, job, report): job for job in ordered}
        for future in as_completed(futures):
            job = futures[future]
            error = future.exception()
            if error is not None:
                for other in futures:
                    other.cancel()
                raise error
            results[(job.cell.name, job.corner.name)] = future.result()
    return results
