"""Bias cells: area, supplies, outputs with no function and leakage."""

from kodyn.characterise.cell import Cell
from kodyn.characterise.corners import Corner
from kodyn.characterise.deck import Point, source
from kodyn.characterise.model import Leakage, Result


def plan(cell: Cell, corner: Corner) -> list[Point]:
    return [Point("leak.0", {}, figures=[f"i({source('VDD')})"])]


def reduce(cell: Cell, corner: Corner, figures: dict[str, dict[str, float]]) -> Result:
    result = Result(cell.name, cell.kind, cell.area, corner.name)
    result.outputs = {pin: "" for pin in cell.outputs}
    result.leakage.append(Leakage("", -corner.vdd * figures["leak.0"][f"i({source('VDD')})"]))
    return result
