"""Layout with its pMOS one grid step inside the p+ side keep-out."""

import gdsfactory as gf

from kodyn import template
from kodyn.draw import Cell


@gf.cell(set_name=False)
def EDGE_P() -> gf.Component:
    component = gf.Component("EDGE_P")
    cell = Cell(component, width=2 * template.SITE_WIDTH)
    cell.frame()
    cell.device("pmos", template.PACTIVE_SIDE_MARGIN - template.GRID, 3.0, w="0.5u", l="0.13u", ng="1")
    return component
