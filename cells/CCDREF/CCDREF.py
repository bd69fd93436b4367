"""CCDREF layout."""

import math

import gdsfactory as gf
import klayout.db as db

from kodyn import devices, rules, template
from kodyn.draw import Cell, bbox, columns
from kodyn.layers import LAYERS
from kodyn.template import Box

# Width of a wire that lands on a contact, end caps included
WIRE = rules.CONTACT_SIZE + 2 * rules.METAL1_CONTACT_ENDCAP

PAD = rules.CONTACT_SIZE / 2 + rules.CONTACT_POLY_ENCLOSURE
VIA_LANDING = rules.VIA1_SIZE / 2 + rules.VIA1_ENDCAP
METAL2_HALF = rules.VIA1_SIZE / 2 + rules.METAL_VIA_ENCLOSURE


def size(width: float, length: float = 0.13, fingers: int = 1) -> dict[str, str]:
    return {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}


def grid_below(value: float) -> float:
    return round(math.floor(value / template.GRID + 1e-6) * template.GRID, 3)


def grid_above(value: float) -> float:
    return round(math.ceil(value / template.GRID - 1e-6) * template.GRID, 3)


def contacts(shapes: dict[str, db.Region]) -> list[Box]:
    return sorted((bbox(db.Region(polygon)) for polygon in shapes["Cont"].each()), key=lambda box: (box.left, box.bottom))


def gates(shapes: dict[str, db.Region]) -> list[Box]:
    return columns(shapes["GatPoly"])


def shared(left: dict[str, db.Region], right: dict[str, db.Region]) -> float:
    """Offset between two devices whose facing contact columns coincide."""
    left_contact = max(contacts(left), key=lambda box: (box.left, -box.bottom))
    right_contact = contacts(right)[0]
    if abs(left_contact.bottom - right_contact.bottom) > 1e-9:
        raise ValueError("shared contact columns do not line up")
    return left_contact.left - right_contact.left


def drop(cell: Cell, x: float, y: float) -> None:
    """Bring VREF from its Metal3 track down to Metal1 at (x, y)."""
    track = template.vref_y()
    cell.via2(x, track, horizontal=False)
    cell.via1(x, y, horizontal=False)

    # Lengthen Metal2 beyond Via1 to meet rule Mn.d
    bottom = min(y, track) - VIA_LANDING
    top = max(y, track) + VIA_LANDING
    length = rules.METAL_AREA / (2 * METAL2_HALF)
    if y < track:
        bottom = min(bottom, top - length)
    else:
        top = max(top, bottom + length)
    cell.box("Metal2", Box(template.snap(x - METAL2_HALF), grid_below(bottom), template.snap(x + METAL2_HALF), grid_above(top)))


def merge(cell: Cell) -> None:
    """Merge the device layers, where shared contact columns were drawn twice."""
    for layer in devices.KEPT:
        index = cell.component.kcl.layer(*LAYERS[layer])
        merged = db.Region(cell.component.begin_shapes_rec(index)).merged()
        cell.component.shapes(index).clear()
        cell.component.shapes(index).insert(merged)


@gf.cell(set_name=False)
def CCDREF(capacitor_width: float = 1.4, capacitor_length: float = 24.0, capacitor_fingers: int = 1) -> gf.Component:
    component = gf.Component("CCDREF")
    kinds = {"M8": "nmos", "MCD": "nmos", "M3": "nmos", "M4": "nmos", "M7": "pmos", "M6": "pmos", "M5": "pmos"}
    sizes = {
        "M8": size(0.15),
        "MCD": size(capacitor_width, capacitor_length, capacitor_fingers),
        "M3": size(0.15, 0.26),
        "M4": size(0.15),
        "M7": size(2.4, fingers=4),
        "M6": size(0.35),
        "M5": size(1.4),
    }
    shapes = {name: devices.shapes(kinds[name], **sizes[name]) for name in kinds}
    span = {name: bbox(shapes[name]["Activ"]).width for name in kinds}

    # Chain M8, MCD, M3 and M4 on shared diffusion
    # MCD fills the nMOS row from end to end, so the cell is only as wide as
    # MCD and the three small nMOS that share its source and drain columns.
    offset = {"M8": 0.0}
    offset["MCD"] = offset["M8"] + shared(shapes["M8"], shapes["MCD"])
    offset["M3"] = offset["MCD"] + shared(shapes["MCD"], shapes["M3"])
    offset["M4"] = offset["M3"] + shared(shapes["M3"], shapes["M4"])

    # Stack M7 on M8 with their gates in line, then M6 and M5
    offset["M7"] = gates(shapes["M8"])[0].left - gates(shapes["M7"])[0].left
    offset["M6"] = offset["M7"] + span["M7"] + rules.ACTIVE_SPACE
    offset["M5"] = offset["M6"] + span["M6"] + rules.ACTIVE_SPACE

    # Size the cell
    # The pMOS keep the PCell's NWell inside the template's, which overhangs
    # the side edges by less than rule NW.c.
    pmos_margin = max(template.PACTIVE_SIDE_MARGIN, rules.NWELL_ACTIVE_ENCLOSURE - template.NWELL_SIDE_OVERHANG)
    pmos = ["M7", "M6", "M5"]
    left = max(template.ACTIVE_SIDE_MARGIN, pmos_margin - min(offset[name] for name in pmos))
    right = max(
        offset["M4"] + span["M4"] + template.ACTIVE_SIDE_MARGIN,
        max(offset[name] + span[name] for name in pmos) + pmos_margin,
    )
    sites = math.ceil((left + right) / template.SITE_WIDTH - 1e-6)
    cell = Cell(component, width=sites * template.SITE_WIDTH)
    origin = template.snap(left + (cell.width - left - right) / 2)
    cell.frame()
    cell.vref()

    # Fit MCD below the NWell
    nmos_bottom = template.RAIL_WIDTH / 2 + rules.METAL1_SPACE
    capacitor_top = template.snap(nmos_bottom + bbox(shapes["MCD"]["Activ"]).height)
    if capacitor_top > template.WELL_EDGE - rules.NWELL_NACTIVE_SPACE + 1e-9:
        raise ValueError(f"MCD fingers of {capacitor_width / capacitor_fingers} um do not fit below the NWell")

    # Keep Metal1 over MCD clear of its columns, and keep the R gate poly
    # clear of the VREF pads below it.
    floor = template.snap(capacitor_top + rules.METAL1_SPACE)
    vref_contact = template.snap(floor + rules.CONTACT_SIZE / 2)
    bar_bottom = template.snap(capacitor_top + rules.POLY_ACTIVE_SPACE)
    pmos_bottom = template.snap(max(
        template.WELL_EDGE + rules.NWELL_ACTIVE_ENCLOSURE,
        vref_contact + PAD + rules.POLY_SPACE + rules.POLY_WIDTH + rules.POLY_ACTIVE_SPACE,
    ))

    # Place devices
    placed = {}
    for name in kinds:
        bottom = pmos_bottom if name in pmos else nmos_bottom
        placed[name] = cell.device(kinds[name], template.snap(origin + offset[name]), bottom, **sizes[name])
    merge(cell)
    metal = {name: columns(placed[name]["Metal1"]) for name in kinds}
    poly = {name: columns(placed[name]["GatPoly"]) for name in kinds}
    top = template.HEIGHT

    # Tie the MCD columns to VSS, with the sources of M8 and M3
    for strip in metal["MCD"]:
        cell.box("Metal1", Box(strip.left, 0.0, strip.right, strip.bottom))

    # Tie the sources of M6 and M5 to VDD
    for strip in [metal["M6"][1], metal["M5"][0]]:
        cell.box("Metal1", Box(strip.left, strip.top, strip.right, top))

    # Join the drains of M7 and M8 as F
    ceiling = template.snap(pmos_bottom - rules.METAL1_SPACE)
    f_wire = Box(metal["M8"][0].left, floor, metal["M7"][3].right, ceiling)
    cell.box("Metal1", f_wire)
    drain = metal["M8"][0]
    cell.box("Metal1", Box(drain.left, drain.top, drain.right, floor))
    for strip in [metal["M7"][1], metal["M7"][3]]:
        cell.box("Metal1", Box(strip.left, ceiling, strip.right, strip.bottom))
    cell.net("F", "Metal1", (f_wire.left + f_wire.right) / 2, (f_wire.bottom + f_wire.top) / 2)

    # Tie the gates of M8 and M7 to VDD at the top
    gate = poly["M8"][0]
    cell.box("GatPoly", Box(gate.left, gate.top, gate.right, poly["M7"][0].bottom))
    contact_y = template.snap(top - template.RAIL_WIDTH / 2 - rules.METAL1_CONTACT_ENDCAP - rules.CONTACT_SIZE / 2)
    fingers = poly["M7"]
    for finger in fingers:
        cell.box("GatPoly", Box(finger.left, finger.top, finger.right, contact_y))
    cell.box("GatPoly", Box(fingers[0].left, template.snap(contact_y - PAD), fingers[-1].right, template.snap(contact_y + PAD)))
    landing = cell.poly_contact((fingers[1].right + fingers[2].left) / 2, contact_y, vertical=True)
    cell.box("Metal1", Box(landing.left, landing.bottom, landing.right, top))

    # Join the M7 sources and the M6 drain as R
    strap_bottom = template.snap(max(strip.top for strip in metal["M7"]) + rules.METAL1_SPACE)
    strap = Box(metal["M7"][0].left, strap_bottom, metal["M6"][0].right, template.snap(strap_bottom + WIRE))
    cell.box("Metal1", strap)
    for strip in [metal["M7"][0], metal["M7"][2], metal["M7"][4]]:
        cell.box("Metal1", Box(strip.left, strip.top, strip.right, strap.bottom))
    cell.net("R", "Metal1", (strap.left + strap.right) / 2, (strap.bottom + strap.top) / 2)

    # Join the gates of M6 and M5 to R below the pMOS
    drain = metal["M6"][0]
    r_contact = template.snap(pmos_bottom - rules.CONTACT_POLY_ACTIVE_SPACE - rules.CONTACT_SIZE / 2)
    landing = cell.poly_contact((drain.left + drain.right) / 2, r_contact, vertical=True)
    cell.box("Metal1", Box(drain.left, landing.bottom, drain.right, strap.bottom))
    bar_top = template.snap(pmos_bottom - rules.POLY_ACTIVE_SPACE)
    cell.box("GatPoly", Box(template.snap(landing.left - rules.CONTACT_POLY_ENCLOSURE), template.snap(bar_top - rules.POLY_WIDTH), poly["M5"][0].right, bar_top))

    # Join the MCD fingers and the M3 gate as VREF
    bar = Box(poly["MCD"][0].left, bar_bottom, poly["M3"][0].right, template.snap(bar_bottom + rules.POLY_WIDTH))
    cell.box("GatPoly", bar)
    gate = poly["M3"][0]
    cell.box("GatPoly", Box(gate.left, gate.top, gate.right, bar.top))

    # Take the M5 drain to the MCD gate and to the VREF track
    drain = metal["M5"][1]
    x = (drain.left + drain.right) / 2
    if not poly["MCD"][0].left + PAD <= x <= poly["MCD"][-1].right - PAD:
        raise ValueError("the M5 drain does not lie over the MCD gate")
    landing = cell.poly_contact(x, vref_contact)
    cell.box("Metal1", Box(drain.left, landing.bottom, drain.right, drain.bottom))
    drop(cell, x, template.snap(drain.bottom + VIA_LANDING))

    # Take the M4 drain to the M3 gate and to the VREF track
    gate = poly["M3"][0]
    landing = cell.poly_contact((gate.left + gate.right) / 2, vref_contact)
    drain = metal["M4"][1]
    cell.box("Metal1", Box(landing.left, landing.bottom, drain.right, landing.top))
    cell.box("Metal1", Box(drain.left, drain.top, drain.right, landing.top))
    x = (drain.left + drain.right) / 2
    via = template.snap(floor + VIA_LANDING)
    drop(cell, x, via)

    # Tie the M4 gate to VDD above the VREF wire
    gate = poly["M4"][0]
    vdd_contact = template.snap(via + VIA_LANDING + rules.METAL1_SPACE + WIRE / 2)
    cell.box("GatPoly", Box(gate.left, gate.top, gate.right, vdd_contact))
    landing = cell.poly_contact((gate.left + gate.right) / 2, vdd_contact, vertical=True)
    cell.box("Metal1", Box(landing.left, landing.bottom, landing.right, top))

    # Lengthen S to meet rule M1.d
    source = metal["M4"][0]
    length = template.snap(rules.METAL1_AREA / source.width + 2 * rules.METAL1_CONTACT_ENDCAP)
    cell.box("Metal1", Box(source.left, source.bottom, source.right, max(source.top, template.snap(source.bottom + length))))
    cell.net("S", "Metal1", (source.left + source.right) / 2, (source.bottom + source.top) / 2)
    return component
