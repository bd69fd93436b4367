"""Drawing on the kodyn template."""

import gdsfactory as gf
import klayout.db as db

from kodyn import devices, rules, template
from kodyn.layers import LAYERS
from kodyn.template import Box

DBU = 0.001


def to_dbu(value: float) -> int:
    return round(value / DBU)


def dbox(box: Box) -> db.Box:
    return db.Box(to_dbu(box.left), to_dbu(box.bottom), to_dbu(box.right), to_dbu(box.top))


class Cell:
    """A gdsfactory component drawn on the template, with its pins."""

    def __init__(self, component: gf.Component, width: float):
        self.component = component
        self.width = width
        self.pins: dict[str, list[Box]] = {}
        template.check_width(width)

    def region(self, layer: str, region: db.Region) -> None:
        index = self.component.kcl.layer(*LAYERS[layer])
        self.component.shapes(index).insert(region)

    def box(self, layer: str, box: Box) -> None:
        self.region(layer, db.Region(dbox(box)))

    def device(self, name: str, x: float, y: float, **parameters: str) -> dict[str, db.Region]:
        """Place a PCell's shapes with its Activ's lower left corner at (x, y)."""
        drawn = devices.shapes(name, **parameters)
        corner = drawn["Activ"].bbox().p1
        shift = db.Trans(to_dbu(x) - corner.x, to_dbu(y) - corner.y)
        placed = {layer: region.transformed(shift) for layer, region in drawn.items()}

        self.keep_off_sides(name, placed, "pSD" in placed)
        for layer, region in placed.items():
            self.region(layer, region)
        return placed

    def keep_off_sides(self, name: str, placed: dict[str, db.Region], implant: bool) -> None:
        """Refuse diffusion near a side edge, so that any neighbour abuts."""
        margin = template.PACTIVE_SIDE_MARGIN if implant else template.ACTIVE_SIDE_MARGIN
        active = bbox(placed["Activ"])
        if active.left < margin - 1e-9 or active.right > self.width - margin + 1e-9:
            raise ValueError(f"{name} diffusion from {active.left} to {active.right} um is within {margin} um of a side edge")

    def label(self, net: str, layer: str, x: float, y: float) -> None:
        index = self.component.kcl.layer(*LAYERS[layer + "text"])
        self.component.shapes(index).insert(db.Text(net, to_dbu(x), to_dbu(y)))

    def pin(self, net: str, box: Box, layer: str = "Metal1") -> None:
        """Draw a pin shape and label it at its centre."""
        self.box(layer, box)
        self.box(layer + "pin", box)
        self.pins.setdefault(net, []).append(box)
        if len(self.pins[net]) == 1:
            self.label(net, layer, (box.left + box.right) / 2, (box.bottom + box.top) / 2)

    def net(self, name: str, layer: str, x: float, y: float) -> None:
        """Label an internal net on metal, so that probes can reach it."""
        self.label(name, layer, x, y)

    def poly_contact(self, x: float, y: float, vertical: bool = False) -> Box:
        """Contact on a poly pad centred at (x, y), with Metal1 end caps along the wire; return the Metal1."""
        half = rules.CONTACT_SIZE / 2
        pad = half + rules.CONTACT_POLY_ENCLOSURE
        self.box("GatPoly", Box(template.snap(x - pad), template.snap(y - pad), template.snap(x + pad), template.snap(y + pad)))
        self.box("Cont", Box(template.snap(x - half), template.snap(y - half), template.snap(x + half), template.snap(y + half)))
        metal = landing(x, y, rules.CONTACT_SIZE, 0.0, rules.METAL1_CONTACT_ENDCAP, not vertical)
        self.box("Metal1", metal)
        return metal

    def via1(self, x: float, y: float, horizontal: bool = True) -> None:
        """Via1 centred at (x, y), with Metal1 and Metal2 landings."""
        half = rules.VIA1_SIZE / 2
        self.box("Via1", Box(template.snap(x - half), template.snap(y - half), template.snap(x + half), template.snap(y + half)))
        self.box("Metal1", template.pin_landing(x, y, horizontal))
        self.box("Metal2", landing(x, y, rules.VIA1_SIZE, rules.METAL_VIA_ENCLOSURE, rules.METAL_VIA_ENDCAP, horizontal))

    def via2(self, x: float, y: float, horizontal: bool = True) -> None:
        """Via2 centred at (x, y), with Metal2 and Metal3 landings."""
        half = rules.VIA_SIZE / 2
        self.box("Via2", Box(template.snap(x - half), template.snap(y - half), template.snap(x + half), template.snap(y + half)))
        for layer in ["Metal2", "Metal3"]:
            self.box(layer, landing(x, y, rules.VIA_SIZE, rules.VIA_ENCLOSURE, rules.VIA_ENDCAP, horizontal))

    def vref(self) -> None:
        """Draw the VREF pin along the reserved Metal3 track."""
        self.pin("VREF", template.vref(self.width), layer="Metal3")

    def frame(self, wells: bool = True, implant: bool = True) -> None:
        """Draw the outline, the rails and the template's well and implant."""
        self.box("prBoundary", template.outline(self.width))
        for net in ["VSS", "VDD"]:
            self.pin(net, template.rail(self.width, net))
        if wells:
            self.box("NWell", template.nwell(self.width))
        if implant:
            self.box("pSD", template.psd(self.width))


def landing(x: float, y: float, size: float, enclosure: float, endcap: float, horizontal: bool) -> Box:
    """Metal around a via, with end caps along the wire and the side enclosure across it."""
    along = size / 2 + endcap
    across = size / 2 + enclosure
    half_x, half_y = (along, across) if horizontal else (across, along)
    return Box(template.snap(x - half_x), template.snap(y - half_y), template.snap(x + half_x), template.snap(y + half_y))


def bbox(region: db.Region) -> Box:
    box = region.bbox()
    return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def columns(region: db.Region) -> list[Box]:
    """Metal1 strips of a device, left to right."""
    return sorted((bbox(db.Region(polygon)) for polygon in region.each_merged()), key=lambda box: box.left)
