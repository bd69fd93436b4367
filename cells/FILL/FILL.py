"""FILL layout."""

import gdsfactory as gf

from kodyn import template
from kodyn.draw import Cell


@gf.cell(set_name=False)
def FILL() -> gf.Component:
    component = gf.Component("FILL")
    Cell(component, width=template.SITE_WIDTH).frame()
    return component
