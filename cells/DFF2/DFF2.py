"""DFF2 layout."""

import gdsfactory as gf

from kodyn.flop import flop


@gf.cell(set_name=False)
def DFF2() -> gf.Component:
    return flop("DFF2", bits=2)
