"""Layout with its nMOS one grid step inside the side keep-out."""

import gdsfactory as gf

from kodyn import template
from kodyn.draw import Cell


@gf.cell(set_name=False)
def EDGE() -> gf.Component:
    component = gf.Component("EDGE")
    cell = Cell(component, width=2 * template.SITE_WIDTH)
    cell.frame()
    cell.device("nmos", template.ACTIVE_SIDE_MARGIN - template.GRID, 0.5, w="0.5u", l="0.13u", ng="1")
    return component
