"""kodyn cell template."""

from dataclasses import dataclass

from kodyn import rules

# Grid and outline
GRID = 0.005
SITE_NAME = "kodyn_site"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 12
HEIGHT = TRACKS * TRACK_PITCH

# Vertical tracks sit on the centre of each site
VERTICAL_TRACK_OFFSET = SITE_WIDTH / 2

# Rails on Metal1, centred on the top and bottom edges
RAIL_WIDTH = 0.30

# Wells and implants
# The NWell and pSD edge is placed so that an nMOS finger of 1.48 um and a pMOS
# finger of 2.24 um fit with rules NW.c, NW.d, pSD.i and pSD.j met exactly.
WELL_EDGE = 2.12
NWELL_TOP_OVERHANG = 0.31
NWELL_SIDE_OVERHANG = 0.07
PSD_BOTTOM = WELL_EDGE
PSD_TOP = HEIGHT

# Diffusion keep-outs from the left and right cell edges
# Half of Act.b for any diffusion, and pSD.c for p+ diffusion, because TAP has
# no pSD beside its NWell tie.
ACTIVE_SIDE_MARGIN = 0.105
PACTIVE_SIDE_MARGIN = 0.18

# Bias track
# The middle track is the only one that a flipped row maps onto itself, so VREF
# lies at the same height in every row.
VREF_TRACK = TRACKS // 2
VREF_WIDTH = 0.30

# Taps
# Rule LU.a allows 20 um from any p+ diffusion in NWell to an NWell tie. A TAP
# every 30 um leaves at most 15 um, a margin of 5 um.
LATCHUP_DISTANCE = 20.0
LATCHUP_MARGIN = 5.0
TAP_PITCH_MAX = 2 * (LATCHUP_DISTANCE - LATCHUP_MARGIN)


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self) -> float:
        return self.right - self.left

    @property
    def height(self) -> float:
        return self.top - self.bottom


def snap(value: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def horizontal_track(index: int) -> float:
    return snap(index * TRACK_PITCH)


def vertical_track(index: int) -> float:
    return snap(VERTICAL_TRACK_OFFSET + index * SITE_WIDTH)


def vertical_tracks(width: float) -> list[float]:
    count = round(width / SITE_WIDTH)
    return [vertical_track(index) for index in range(count)]


def check_width(width: float) -> int:
    """Return the number of sites of a cell width, or fail."""
    sites = round(width / SITE_WIDTH)
    if sites < 1 or abs(sites * SITE_WIDTH - width) > GRID / 2:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return sites


def outline(width: float) -> Box:
    check_width(width)
    return Box(0.0, 0.0, snap(width), HEIGHT)


def rail(width: float, net: str) -> Box:
    centre = {"VSS": 0.0, "VDD": HEIGHT}[net]
    return Box(0.0, snap(centre - RAIL_WIDTH / 2), snap(width), snap(centre + RAIL_WIDTH / 2))


def nwell(width: float) -> Box:
    return Box(-NWELL_SIDE_OVERHANG, WELL_EDGE, snap(width + NWELL_SIDE_OVERHANG), snap(HEIGHT + NWELL_TOP_OVERHANG))


def psd(width: float) -> Box:
    return Box(0.0, PSD_BOTTOM, snap(width), PSD_TOP)


def vref_y() -> float:
    return horizontal_track(VREF_TRACK)


def vref(width: float) -> Box:
    """Metal3 of the bias pin, along the reserved track over the whole cell."""
    y = vref_y()
    return Box(0.0, snap(y - VREF_WIDTH / 2), snap(width), snap(y + VREF_WIDTH / 2))


def pin_landing(x: float, y: float, horizontal: bool = True) -> Box:
    """Metal1 that takes a Via1 at a track crossing, end caps along the wire."""
    along = rules.VIA1_SIZE / 2 + rules.VIA1_ENDCAP
    across = rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE
    half_x, half_y = (along, across) if horizontal else (across, along)
    return Box(snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
