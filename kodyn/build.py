"""Build cell layouts."""

import argparse
import importlib.util
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUTPUT = ROOT / "build" / "gds"


def generator(name: str, cells: Path = CELLS):
    """Load the layout function from cells/NAME/NAME.py."""
    source = cells / name / f"{name}.py"
    if not source.is_file():
        raise FileNotFoundError(f"no layout source {source}")
    spec = importlib.util.spec_from_file_location(f"kodyn_cell_{name}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    function = getattr(module, name, None)
    if function is None:
        raise AttributeError(f"{source} defines no function {name}")
    return function


def build(name: str, output: Path = OUTPUT, cells: Path = CELLS) -> Path:
    component = generator(name, cells)()
    if component.name != name:
        raise ValueError(f"{name} made a component named {component.name}")
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"{name}.gds"
    component.write_gds(path)
    return path


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # Import gdsfactory once for every cell
    start = time.monotonic()
    import gdsfactory  # noqa: F401

    print(f"build: gdsfactory loaded in {time.monotonic() - start:.1f} s", flush=True)
    for name in arguments.cells:
        start = time.monotonic()
        path = build(name, arguments.output)
        print(f"build: {name} -> {path} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
