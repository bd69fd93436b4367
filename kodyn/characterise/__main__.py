"""Characterise cells and write Liberty."""

import argparse
import sys
import time
from pathlib import Path

from kodyn.characterise import cell as cells
from kodyn.characterise import corners, liberty
from kodyn.characterise.cell import CellError
from kodyn.characterise.corners import CornerError
from kodyn.characterise.run import CharacteriseError, prepare, run_all

ROOT = Path(__file__).resolve().parents[2]


def main() -> int:
    parser = argparse.ArgumentParser(prog="python -m kodyn.characterise", description=__doc__)
    parser.add_argument("names", nargs="+", metavar="cell")
    parser.add_argument("--corners", nargs="+", default=list(corners.LIBERTY))
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of the cell settings")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted", help="folder of the netlists")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef", help="folder of the LEF views")
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        chosen = corners.pick(arguments.corners)
        described = [cells.load(name, arguments.cells, arguments.extracted, arguments.lef) for name in arguments.names]
        jobs = [prepare(cell, corner, arguments.work) for corner in chosen for cell in described]
        print(f"characterise: {len(jobs)} jobs, {sum(len(job.points) for job in jobs)} points", flush=True)
        results = run_all(jobs, arguments.jobs, report=lambda text: print(text, flush=True))
    except (CellError, CornerError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # Write one Liberty per corner, cells in the order given
    for corner in chosen:
        path = arguments.output / f"{liberty.library_name(corner)}.lib"
        liberty.write(corner, [results[(cell.name, corner.name)] for cell in described], path)
        mine = [job for job in jobs if job.corner == corner]
        points = sum(len(job.points) for job in mine)
        seconds = sum(job.seconds for job in mine)
        print(f"characterise: {corner.name}: {points} points in {seconds:.1f} s of ngspice -> {path}", flush=True)
    print(f"characterise: done in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
