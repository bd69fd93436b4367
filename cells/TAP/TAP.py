"""TAP layout."""

import gdsfactory as gf
import klayout.db as db

from kodyn import rules, template
from kodyn.draw import Cell, bbox, dbox
from kodyn.template import Box


@gf.cell(set_name=False)
def TAP(tie: float = 0.78) -> gf.Component:
    component = gf.Component("TAP")
    cell = Cell(component, width=6 * template.SITE_WIDTH)
    cell.frame(implant=False)
    size = {"w": f"{tie}u", "l": f"{tie}u"}
    left = template.snap((cell.width - tie) / 2)

    # Tie the substrate to VSS
    ptap = cell.device("ptap1", left, template.RAIL_WIDTH / 2 + rules.METAL1_SPACE, **size)
    metal = bbox(ptap["Metal1"])
    cell.box("Metal1", Box(metal.left, 0.0, metal.right, metal.top))

    # Tie the NWell to VDD
    # ntap1 draws nBuLay around the tie. The cell keeps half of rule NBL.b
    # around it, so that TAPs may stand side by side, with any narrow cell
    # between them, or in the flipped row above.
    top = template.HEIGHT - rules.NBULAY_SPACE / 2 - rules.NWELL_TIE_ENCLOSURE
    ntap = cell.device("ntap1", left, template.snap(top - tie), **size)
    metal = bbox(ntap["Metal1"])
    cell.box("Metal1", Box(metal.left, metal.bottom, metal.right, template.HEIGHT))
    nbulay = bbox(ntap["nBuLay"])
    margin = rules.NBULAY_SPACE / 2
    if nbulay.left < margin or nbulay.right > cell.width - margin:
        raise ValueError(f"TAP is too narrow for the nBuLay of a {tie} um tie")

    # Keep the template pSD clear of the NWell tie
    tie_box = db.Region(dbox(bbox(ntap["Activ"]))).sized(round(rules.PSD_NTIE_SPACE * 1000))
    cell.region("pSD", db.Region(dbox(template.psd(cell.width))) - tie_box)
    return component
