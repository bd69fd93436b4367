"""INV_X4 layout."""

import gdsfactory as gf

from kodyn import devices, rules, template
from kodyn.draw import Cell, bbox, columns
from kodyn.template import Box


@gf.cell(set_name=False)
def INV_X4(
    nmos_width: float = 2.96,
    pmos_width: float = 4.48,
    fingers: int = 2,
    length: float = 0.13,
) -> gf.Component:
    component = gf.Component("INV_X4")
    cell = Cell(component, width=4 * template.SITE_WIDTH)
    cell.frame()
    size = {"l": f"{length}u", "ng": str(fingers)}

    # Place devices
    span = bbox(devices.shapes("pmos", w=f"{pmos_width}u", **size)["Activ"]).width
    device_x = template.snap((cell.width - span) / 2)
    nmos_bottom = template.RAIL_WIDTH / 2 + rules.METAL1_SPACE
    pmos_bottom = template.WELL_EDGE + rules.NWELL_ACTIVE_ENCLOSURE
    nmos = cell.device("nmos", device_x, nmos_bottom, w=f"{nmos_width}u", **size)
    pmos = cell.device("pmos", device_x, pmos_bottom, w=f"{pmos_width}u", **size)
    nmos_source_left, nmos_drain, nmos_source_right = columns(nmos["Metal1"])
    pmos_source_left, pmos_drain, pmos_source_right = columns(pmos["Metal1"])

    # Tie sources to the rails
    for strip in [nmos_source_left, nmos_source_right]:
        cell.box("Metal1", Box(strip.left, 0.0, strip.right, strip.bottom))
    for strip in [pmos_source_left, pmos_source_right]:
        cell.box("Metal1", Box(strip.left, strip.top, strip.right, template.HEIGHT))

    # Join gates and bring out A
    pin_y = template.horizontal_track(5)
    input_x = template.vertical_track(0)
    gate_right = bbox(pmos["GatPoly"]).right
    enclosure = rules.CONTACT_SIZE / 2 + rules.CONTACT_POLY_ENCLOSURE
    cell.box("GatPoly", Box(input_x - enclosure, pin_y - enclosure, gate_right, pin_y + enclosure))
    half = rules.CONTACT_SIZE / 2
    cell.box("Cont", Box(input_x - half, pin_y - half, input_x + half, pin_y + half))

    # Stretch A towards Y to meet rule M1.d
    landing = template.pin_landing(input_x, pin_y)
    input_right = nmos_drain.left - rules.METAL1_SPACE
    cell.pin("A", Box(landing.left, landing.bottom, input_right, landing.top))

    # Join drains and bring out Y
    output_x = template.vertical_track(2)
    cell.box("Metal1", Box(nmos_drain.left, nmos_drain.top, nmos_drain.right, pmos_drain.bottom))
    landing = template.pin_landing(output_x, pin_y)
    cell.box("Metal1", Box(nmos_drain.left, landing.bottom, landing.right, landing.top))
    cell.pin("Y", landing)
    return component
