"""Tables that ngspice's wrdata writes."""

import math
from pathlib import Path


class TableError(ValueError):
    pass


def read(path: Path) -> dict[str, list[float]]:
    """Columns of a wrdata file by vector name; a missing, empty, garbled or nan entry fails."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise TableError(f"{path.name} holds no data")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise TableError(f"{path.name} names a vector twice")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise TableError(f"{path.name} line {number} has {len(row)} values for {len(names)} vectors")
        for name, word in zip(names, row):
            try:
                reading = float(word)
            except ValueError:
                raise TableError(f"{path.name} line {number}: {word!r} is no number") from None
            if not math.isfinite(reading):
                raise TableError(f"{path.name} line {number}: {name} is {word}")
            columns[name].append(reading)
    return columns


def column(table: dict[str, list[float]], name: str, what: str) -> list[float]:
    if name.lower() not in table:
        raise TableError(f"the {what} has no vector {name}")
    return table[name.lower()]
