"""Layout whose component has another name."""

import gdsfactory as gf


@gf.cell(set_name=False)
def WRONG() -> gf.Component:
    return gf.Component("RIGHT")
