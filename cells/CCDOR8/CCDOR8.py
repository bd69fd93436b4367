"""CCDOR8 layout."""

import math

import gdsfactory as gf

from kodyn import devices, rules, template
from kodyn.draw import DBU, Cell, bbox, columns
from kodyn.template import Box

SITES = 19


def rect(left: float, bottom: float, right: float, top: float) -> Box:
    snap = template.snap
    return Box(snap(left), snap(bottom), snap(right), snap(top))


def mos(width: float, length: float) -> dict[str, str]:
    return {"w": f"{width}u", "l": f"{length}u", "ng": "1"}


def across(area: float, side: float) -> float:
    """Shortest length on the grid that gives a shape of the given side at least the given area."""
    return math.ceil(area / side / template.GRID - 1e-6) * template.GRID


def contact_edges(name: str, parameters: dict[str, str]) -> tuple[list[float], list[float]]:
    """Left and bottom edges of a device's contacts, in um from its diffusion corner."""
    drawn = devices.shapes(name, **parameters)
    corner = drawn["Activ"].bbox().p1
    boxes = [polygon.bbox() for polygon in drawn["Cont"].each()]
    lefts = sorted({(box.left - corner.x) * DBU for box in boxes})
    bottoms = sorted({(box.bottom - corner.y) * DBU for box in boxes})
    return lefts, bottoms


def chain(cell: Cell, parts: list[tuple[str, dict[str, str]]], x: float, y: float) -> list[dict]:
    """Place devices left to right, each sharing its left diffusion with the one before."""
    placed = []
    for index, (name, parameters) in enumerate(parts):
        if index:
            x += contact_edges(*parts[index - 1])[0][-1] - contact_edges(name, parameters)[0][0]
        placed.append(cell.device(name, template.snap(x), y, **parameters))
    return placed


def strips(placed: dict) -> list[Box]:
    return columns(placed["Metal1"])


def gate(placed: dict) -> Box:
    return bbox(placed["GatPoly"])


@gf.cell(set_name=False)
def CCDOR8(
    leg_width: float = 0.15,
    diode_width: float = 0.25,
    precharge_width: float = 0.15,
    evaluate_width: float = 0.15,
    mirror_width: float = 1.20,
    discharge_width: float = 0.15,
    keeper_width: float = 0.15,
    bias_width: float = 0.30,
    bias_length: float = 0.26,
    first_pmos_width: float = 0.80,
    first_nmos_width: float = 0.15,
    second_pmos_width: float = 0.60,
    second_nmos_width: float = 0.15,
    output_pmos_width: float = 0.30,
    output_nmos_width: float = 0.60,
    clock_pmos_width: float = 0.30,
    clock_nmos_width: float = 0.15,
    length: float = 0.13,
) -> gf.Component:
    component = gf.Component("CCDOR8")
    cell = Cell(component, width=SITES * template.SITE_WIDTH)
    cell.frame()
    cell.vref()
    space = rules.METAL1_SPACE
    wire = rules.METAL1_WIDTH
    half = rules.CONTACT_SIZE / 2
    nmos_y = template.RAIL_WIDTH / 2 + space
    pmos_y = template.WELL_EDGE + rules.NWELL_ACTIVE_ENCLOSURE
    leg = ("pmos", mos(leg_width, length))

    # Centre each row of four leg gates on four neighbouring tracks
    # The legs share diffusion at a gate pitch of 0.57 um, which is wider than
    # the 0.48 um track pitch, so every pin is offset from its gate.
    lefts, _ = contact_edges(*leg)
    pitch = lefts[-1] - lefts[0]
    gate_centre = bbox(devices.shapes(leg[0], **leg[1])["GatPoly"]).left + length / 2
    first_track = template.vertical_track(4)
    origin = template.snap(first_track + 1.5 * template.SITE_WIDTH - gate_centre - 2.5 * pitch)

    # Place the lower leg row with M1 and M2
    lower = chain(cell, [leg] * 4 + [("pmos", mos(diode_width, length)), ("pmos", mos(mirror_width, length))], origin + pitch, pmos_y)
    diode, mirror = lower[4], lower[5]
    lower_top = max(strip.top for placed in lower[:4] for strip in strips(placed))
    lower_bottom = min(strip.bottom for placed in lower[:4] for strip in strips(placed))

    # Place the upper leg row with Mpre and the clock pMOS
    e_bottom = lower_top + space
    upper_y = template.snap(e_bottom + wire + space)
    clock = ("pmos", mos(clock_pmos_width, length))
    precharge = ("pmos", mos(precharge_width, length))
    clock_x = origin - (contact_edges(*clock)[0][-1] - contact_edges(*precharge)[0][0])
    upper = chain(cell, [clock, precharge] + [leg] * 4, clock_x, upper_y)
    clock_pmos, precharge_pmos = upper[0], upper[1]
    upper_legs = upper[2:]
    upper_top = max(strip.top for placed in upper_legs for strip in strips(placed))

    # Collect the diffusion strips by column
    # Above: VDD, A, E, A, E, A. Below, from the second column on: A, E, A, E, A, VDD, DYN.
    upper_strips = [strips(clock_pmos)[1]] + [strips(placed)[1] for placed in upper[1:]]
    lower_strips = [strips(placed)[0] for placed in lower[:4]] + [strips(diode)[0], strips(mirror)[0], strips(mirror)[1]]

    # Join the supply of both rows
    vdd_upper = upper_strips[0]
    cell.box("Metal1", rect(vdd_upper.left, upper_y, vdd_upper.right, template.HEIGHT))
    vdd_lower = lower_strips[5]
    cell.box("Metal1", rect(vdd_lower.left, vdd_lower.bottom, vdd_lower.right, template.HEIGHT))

    # Join A above the upper row
    a_upper = rect(upper_strips[1].left, upper_top + space, upper_strips[5].right, upper_top + space + wire)
    cell.box("Metal1", a_upper)
    for strip in [upper_strips[1], upper_strips[3]]:
        cell.box("Metal1", rect(strip.left, strip.bottom, strip.right, a_upper.top))

    # Join A below the lower row, up to the gate contact of M2
    mirror_vdd = strips(mirror)[0]
    a_lower_top = min(lower_bottom - space, mirror_vdd.bottom - space)
    a_lower = rect(lower_strips[0].left, a_lower_top - wire, 0, a_lower_top)
    for strip in [lower_strips[0], lower_strips[2]]:
        cell.box("Metal1", rect(strip.left, a_lower.bottom, strip.right, strip.top))

    # Join the two A bars through the last column of each row
    column = upper_strips[5]
    cell.box("Metal1", rect(column.left, a_lower.bottom, column.right, a_upper.top))

    # Join E between the rows and take it down the left edge of the legs
    escape = upper_strips[0]
    e_bar = rect(escape.left, e_bottom, upper_strips[4].right, e_bottom + wire)
    cell.box("Metal1", e_bar)
    for strip in [upper_strips[2], upper_strips[4]]:
        cell.box("Metal1", rect(strip.left, e_bar.bottom, strip.right, strip.top))
    for strip in [lower_strips[1], lower_strips[3]]:
        cell.box("Metal1", rect(strip.left, strip.bottom, strip.right, e_bar.top))
    cell.net("E", "Metal1", (e_bar.left + e_bar.right) / 2, (e_bar.bottom + e_bar.top) / 2)

    # Drive the gate of M2 from A
    mirror_gate = gate(mirror)
    drain = strips(mirror)[1]
    mirror_right = bbox(mirror["Activ"]).right
    contact_right = drain.left - space - rules.METAL1_CONTACT_ENDCAP
    mirror_contact_x = contact_right - half
    a_y = (a_lower_top - wire + a_lower_top) / 2
    cell.poly_contact(mirror_contact_x, a_y)
    cell.box("GatPoly", rect(mirror_gate.left, a_y, mirror_gate.right, mirror_gate.bottom))
    a_lower = rect(a_lower.left, a_lower.bottom, contact_right + rules.METAL1_CONTACT_ENDCAP, a_lower.top)
    cell.box("Metal1", a_lower)
    cell.net("A", "Metal1", (lower_strips[0].left + lower_strips[0].right) / 2, a_y)

    # Run the gate of M1 under A
    # The gate keeps the area of rule Gat.e without its tie, so the tie alone can be cut.
    diode_gate = gate(diode)
    diode_contact_x = mirror_contact_x - 2 * (half + rules.CONTACT_POLY_ENCLOSURE) - rules.POLY_SPACE
    cell.box("GatPoly", rect(diode_gate.left, a_lower.bottom, diode_gate.right, diode_gate.bottom))

    # Tie the gate of M1 to A
    cell.poly_contact(diode_contact_x, a_y)

    # Bring out the leg gates, A0 to A3 above and A4 to A7 below
    # A pin that is only its Via1 landing falls short of rule M1.d, so every pin is made taller.
    pin_height = across(rules.METAL1_AREA, rules.VIA1_SIZE + 2 * rules.VIA1_ENDCAP)
    for row, legs, track in [(0, upper_legs, 10), (4, lower[:4], 4)]:
        y = template.horizontal_track(track)
        for index, placed in enumerate(legs):
            leg_gate = gate(placed)
            x = (leg_gate.left + leg_gate.right) / 2
            if track > template.VREF_TRACK:
                cell.box("GatPoly", rect(leg_gate.left, leg_gate.top, leg_gate.right, y))
            else:
                cell.box("GatPoly", rect(leg_gate.left, y, leg_gate.right, leg_gate.bottom))
            cell.poly_contact(x, y, vertical=True)
            landing = template.pin_landing(first_track + index * template.SITE_WIDTH, y)
            cell.pin(f"A{row + index}", rect(min(landing.left, x - half), y - pin_height / 2, max(landing.right, x + half), y + pin_height / 2))

    # Join the clock gates of Mpre and the clock pMOS below the upper row
    clock_gate = gate(clock_pmos)
    precharge_gate = gate(precharge_pmos)
    cell.box("GatPoly", rect(clock_gate.left, clock_gate.bottom - rules.POLY_WIDTH / 2, precharge_gate.right, clock_gate.bottom + rules.POLY_WIDTH / 2))

    # Place Meval and the clock nMOS below the legs, sharing VSS
    evaluate, clock_nmos = chain(cell, [("nmos", mos(evaluate_width, length)), ("nmos", mos(clock_nmos_width, length))], origin, nmos_y)
    evaluate_gate = gate(evaluate)
    clock_nmos_gate = gate(clock_nmos)
    bar_bottom = bbox(evaluate["Activ"]).top + rules.POLY_ACTIVE_SPACE
    cell.box("GatPoly", rect(evaluate_gate.left, bar_bottom, clock_nmos_gate.right, bar_bottom + rules.POLY_WIDTH))
    cell.box("GatPoly", rect(evaluate_gate.left, evaluate_gate.top, evaluate_gate.right, precharge_gate.bottom))
    shared_vss = strips(evaluate)[1]
    cell.box("Metal1", rect(shared_vss.left, 0, shared_vss.right, shared_vss.top))

    # Run E down to Meval
    e_meval = strips(evaluate)[0]
    cell.box("Metal1", rect(e_meval.left, e_meval.bottom, e_meval.right, e_bar.top))

    # Carry CLKB over E on Metal2
    # The clock pMOS shares VDD with Mpre left of E, and E runs from the legs down
    # to Meval, so CLKB has to cross it to reach Mdis.
    clkb_y = shared_vss.top + space + rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE
    clkb_pmos = strips(clock_pmos)[0]
    clkb_x = (clkb_pmos.left + clkb_pmos.right) / 2
    cell.box("Metal1", rect(clkb_pmos.left, clkb_y, clkb_pmos.right, clkb_pmos.top))
    hop_x = template.vertical_track(3)
    cell.via1(clkb_x, clkb_y)
    cell.via1(hop_x, clkb_y)
    metal2 = rules.METAL_WIDTH / 2
    cell.box("Metal2", rect(clkb_x, clkb_y - metal2, hop_x, clkb_y + metal2))
    clkb_nmos = strips(clock_nmos)[1]
    clkb_bottom = shared_vss.top + space
    cell.box("Metal1", rect(clkb_nmos.left, clkb_nmos.bottom, clkb_nmos.right, clkb_bottom + wire))

    # Bring out CLK from the clock column
    clk_x = e_meval.right + space + half
    clk_y = clkb_y + rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE + space + rules.METAL1_CONTACT_ENDCAP + half
    cell.poly_contact(clk_x, clk_y, vertical=True)
    clk_pin = template.pin_landing(template.vertical_track(8), template.horizontal_track(3))
    cell.box("Metal1", rect(clk_x - half, clk_y - half - rules.METAL1_CONTACT_ENDCAP, clk_pin.right, clk_y - half - rules.METAL1_CONTACT_ENDCAP + wire))
    cell.pin("CLK", clk_pin)

    # Place Mdis, Mk1, Mk2 and the first nMOS, with DYN under the drain of M2
    discharge = ("nmos", mos(discharge_width, length))
    second_stage = [discharge, ("nmos", mos(keeper_width, length)), ("nmos", mos(bias_width, bias_length)), ("nmos", mos(first_nmos_width, length))]
    discharge_x = drain.left - contact_edges(*discharge)[0][-1]
    discharge_nmos, keeper_nmos, bias_nmos, first_nmos = chain(cell, second_stage, discharge_x, nmos_y)
    dyn = strips(discharge_nmos)[1]
    cell.box("Metal1", rect(dyn.left, dyn.bottom, dyn.right, drain.top))
    cell.net("DYN", "Metal1", (dyn.left + dyn.right) / 2, (dyn.bottom + drain.top) / 2)
    for vss in [strips(discharge_nmos)[0], strips(bias_nmos)[1]]:
        cell.box("Metal1", rect(vss.left, 0, vss.right, vss.top))
    k_strip = strips(keeper_nmos)[1]
    k_centre = (k_strip.left + k_strip.right) / 2
    k_width = across(rules.METAL1_AREA, k_strip.top - k_strip.bottom)
    cell.box("Metal1", rect(k_centre - k_width / 2, k_strip.bottom, k_centre + k_width / 2, k_strip.top))
    cell.net("K", "Metal1", k_centre, (k_strip.bottom + k_strip.top) / 2)

    # Drive Mdis from CLKB
    discharge_gate = gate(discharge_nmos)
    clkb_wire_y = clkb_bottom + wire / 2
    discharge_contact = cell.poly_contact(dyn.left - space - rules.METAL1_CONTACT_ENDCAP - half, clkb_wire_y)
    cell.box("GatPoly", rect(discharge_gate.left, discharge_gate.top, discharge_gate.right, clkb_wire_y))
    clkb_wire = rect(hop_x, clkb_bottom, discharge_contact.right, clkb_bottom + wire)
    cell.box("Metal1", clkb_wire)
    cell.net("CLKB", "Metal1", (clkb_nmos.left + clkb_nmos.right) / 2, clkb_wire_y)

    # Drive Mk1 from DYNB
    keeper_gate = gate(keeper_nmos)
    dynb_bottom = max(strip.top for placed in (keeper_nmos, bias_nmos) for strip in strips(placed)) + space
    dynb_wire_y = dynb_bottom + wire / 2
    keeper_contact = cell.poly_contact(dyn.right + space + rules.METAL1_CONTACT_ENDCAP + half, dynb_wire_y)
    cell.box("GatPoly", rect(keeper_gate.left, keeper_gate.top, keeper_gate.right, dynb_wire_y))

    # Bring VREF down to Mk2
    bias_gate = gate(bias_nmos)
    vref_x = template.vertical_track(12)
    vref_y = dynb_bottom + wire + space + rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE
    cell.via2(vref_x, template.vref_y(), horizontal=False)
    cell.via1(vref_x, vref_y)
    vref_landing = template.pin_landing(vref_x, vref_y)
    cell.box("Metal1", rect(vref_landing.left, vref_landing.bottom, vref_landing.right, vref_landing.bottom + across(rules.METAL1_AREA, vref_landing.width)))
    cell.box("Metal2", rect(vref_x - metal2, vref_y, vref_x + metal2, template.vref_y()))
    bias_x = (bias_gate.left + bias_gate.right) / 2
    cell.poly_contact(bias_x, vref_y)
    cell.box("GatPoly", rect(bias_gate.left, bias_gate.top, bias_gate.right, vref_y))

    # Place the first pMOS and drive both first-inverter gates from DYN
    first_pmos = cell.device("pmos", mirror_right + rules.ACTIVE_SPACE, pmos_y, **mos(first_pmos_width, length))
    first_vdd, dynb_pmos = strips(first_pmos)
    first_gate = gate(first_pmos)
    first_contact = cell.poly_contact(dynb_pmos.left - space - rules.METAL1_CONTACT_ENDCAP - half, a_y)
    cell.box("Metal1", rect(drain.left, a_y - wire / 2, first_contact.right, a_y + wire / 2))
    cell.box("GatPoly", rect(first_gate.left, a_y, first_gate.right, first_gate.bottom))
    jog_bottom = vref_y + half + rules.CONTACT_POLY_ENCLOSURE + rules.POLY_SPACE
    first_nmos_gate = gate(first_nmos)
    cell.box("GatPoly", rect(first_gate.left, jog_bottom, first_gate.right, a_y))
    cell.box("GatPoly", rect(first_gate.left, jog_bottom, first_nmos_gate.right, jog_bottom + rules.POLY_WIDTH))
    cell.box("GatPoly", rect(first_nmos_gate.left, first_nmos_gate.top, first_nmos_gate.right, jog_bottom + rules.POLY_WIDTH))

    # Place the second inverter, its pMOS drain over its nMOS drain
    # The second nMOS shares VSS with the wider output nMOS, so it is raised until
    # their contacts line up.
    second = ("nmos", mos(second_nmos_width, length))
    output = ("nmos", mos(output_nmos_width, length))
    second_y = nmos_y + contact_edges(*output)[1][0] - contact_edges(*second)[1][0]
    second_x = bbox(first_nmos["Activ"]).right + rules.ACTIVE_SPACE
    second_nmos = cell.device("nmos", second_x, second_y, **second[1])
    output_x = second_x + contact_edges(*second)[0][-1] - contact_edges(*output)[0][0]
    output_nmos = cell.device("nmos", template.snap(output_x), nmos_y, **output[1])
    yb_nmos = strips(second_nmos)[0]
    second_pmos_parameters = mos(second_pmos_width, length)
    second_pmos_x = yb_nmos.left - contact_edges("pmos", second_pmos_parameters)[0][-1]
    second_pmos = cell.device("pmos", second_pmos_x, pmos_y, **second_pmos_parameters)
    second_vdd, yb_pmos = strips(second_pmos)

    # Join DYNB
    dynb_nmos = strips(first_nmos)[1]
    dynb_y = a_y - wire
    second_gate = gate(second_pmos)
    second_contact = cell.poly_contact(yb_pmos.left - space - rules.METAL1_CONTACT_ENDCAP - half, dynb_y)
    cell.box("GatPoly", rect(second_gate.left, dynb_y, second_gate.right, second_gate.bottom))
    cell.box("Metal1", rect(dynb_pmos.left, dynb_y - wire / 2, dynb_pmos.right, dynb_pmos.top))
    cell.box("Metal1", rect(dynb_pmos.left, dynb_y - wire / 2, second_contact.right, dynb_y + wire / 2))
    cell.box("Metal1", rect(dynb_nmos.left, dynb_nmos.bottom, dynb_nmos.right, dynb_y + wire / 2))
    cell.box("Metal1", rect(keeper_contact.left, dynb_bottom, dynb_nmos.right, dynb_bottom + wire))
    cell.net("DYNB", "Metal1", (dynb_nmos.left + dynb_nmos.right) / 2, jog_bottom)

    # Drive the second nMOS through the poly of the second pMOS
    second_nmos_gate = gate(second_nmos)
    second_jog = jog_bottom - rules.POLY_WIDTH - rules.POLY_SPACE
    cell.box("GatPoly", rect(second_gate.left, second_jog, second_gate.right, dynb_y))
    cell.box("GatPoly", rect(second_gate.left, second_jog, second_nmos_gate.right, second_jog + rules.POLY_WIDTH))
    cell.box("GatPoly", rect(second_nmos_gate.left, second_nmos_gate.top, second_nmos_gate.right, second_jog + rules.POLY_WIDTH))

    # Join YB
    cell.box("Metal1", rect(yb_nmos.left, yb_nmos.bottom, yb_nmos.right, yb_pmos.top))
    cell.net("YB", "Metal1", (yb_nmos.left + yb_nmos.right) / 2, second_jog)

    # Place the output pMOS over the output nMOS
    output_gate = gate(output_nmos)
    output_pmos_parameters = mos(output_pmos_width, length)
    local_gate = bbox(devices.shapes("pmos", **output_pmos_parameters)["GatPoly"]).left
    output_pmos = cell.device("pmos", output_gate.left - local_gate, pmos_y, **output_pmos_parameters)
    output_vdd, y_pmos = strips(output_pmos)
    output_vss, y_nmos = strips(output_nmos)
    output_pmos_gate = gate(output_pmos)
    yb_y = dynb_y - wire - space
    output_contact = cell.poly_contact(y_nmos.left - space - rules.METAL1_CONTACT_ENDCAP - half, yb_y)
    cell.box("GatPoly", rect(min(output_gate.left, output_pmos_gate.left), output_gate.top, max(output_gate.right, output_pmos_gate.right), output_pmos_gate.bottom))
    cell.box("Metal1", rect(yb_nmos.left, yb_y - wire / 2, output_contact.right, yb_y + wire / 2))

    # Join Y and bring it out
    cell.box("Metal1", rect(min(y_nmos.left, y_pmos.left), y_nmos.bottom, max(y_nmos.right, y_pmos.right), y_pmos.top))
    cell.pin("Y", template.pin_landing(template.vertical_track(17), template.horizontal_track(3), horizontal=False))

    # Tie sources to the rails
    for vdd in [first_vdd, second_vdd, output_vdd]:
        cell.box("Metal1", rect(vdd.left, vdd.bottom, vdd.right, template.HEIGHT))
    for vss in [strips(first_nmos)[0], output_vss]:
        cell.box("Metal1", rect(vss.left, 0, vss.right, vss.top))
    return component
