"""Flop family layout."""

import math
from dataclasses import dataclass, field
from itertools import combinations

import gdsfactory as gf
import klayout.db as db

from kodyn import devices, rules, template
from kodyn.draw import DBU, Cell, bbox, to_dbu
from kodyn.template import Box

# Channel slots between the two diffusion rows
# Each split clock column takes its pMOS gate two slots above its nMOS gate, so
# CKN runs on two slots, one above and one below CKP.
CKN_HIGH = 7
PIN_HIGH = 8
LOCAL_HIGH = 6
CKP = 5
LOCAL_LOW = 4
CKN_LOW = 3

# Pin reach along a slot
# QN starts on its strap among the straps of the slave, so it may run further
# to the free tracks over the slave's hold inverter.
INPUT_REACH = 1.2
QN_REACH = 2.0

SUPPLY = {"VDD": "VSS", "PF": "NF", "PH": "NH"}
RAILS = {"VDD", "VSS"}


def slot_y(slot: int) -> float:
    """Height of a channel slot.

    Pin slots sit on their tracks. The CKN slots carry no pin, so they close up
    on their neighbours as far as two via landings allow, which leaves the
    diffusion rows more room.
    """
    pitch = 2 * (rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE) + rules.METAL1_SPACE
    if slot == CKN_HIGH:
        return template.snap(template.horizontal_track(LOCAL_HIGH) + pitch)
    if slot == CKN_LOW:
        return template.snap(template.horizontal_track(LOCAL_LOW) - pitch)
    return template.horizontal_track(slot)


def row_edges() -> tuple[float, float]:
    """Bottom of the nMOS diffusion and top of the pMOS diffusion, a Metal1 space off the rails."""
    space = rules.METAL1_SPACE
    return template.RAIL_WIDTH / 2 + space, template.HEIGHT - template.RAIL_WIDTH / 2 - space


def middle(box: Box) -> float:
    return (box.left + box.right) / 2


def rect(left: float, bottom: float, right: float, top: float) -> Box:
    snap = template.snap
    return Box(snap(left), snap(bottom), snap(right), snap(top))


@dataclass
class Column:
    """One gate column: a pMOS over an nMOS with their gate nets and widths."""

    name: str
    pmos_width: float
    nmos_width: float
    pmos_gate: str
    nmos_gate: str
    pmos_slot: int
    nmos_slot: int
    x: float = 0.0
    placed: dict = field(default_factory=dict)

    @property
    def split(self) -> bool:
        return self.pmos_gate != self.nmos_gate


@dataclass
class Group:
    """Columns on one piece of diffusion, with the nodes between and beside them."""

    columns: list[Column]
    nodes: list[str]


@dataclass
class Item:
    """Metal1 on a channel slot."""

    net: str
    left: float
    right: float


def geometry(kind: str, width: float, length: float) -> dict:
    """Diffusion, gate centre and contact columns of a PCell, relative to its Activ corner."""
    drawn = devices.shapes(kind, w=f"{width}u", l=f"{length}u", ng="1")
    corner = drawn["Activ"].bbox().p1
    gate = drawn["GatPoly"].bbox()
    centre = ((gate.left + gate.right) / 2 - corner.x) * DBU
    lefts = sorted({(polygon.bbox().left - corner.x) * DBU for polygon in drawn["Cont"].each()})
    active = drawn["Activ"].bbox()
    return {
        "drawn": drawn,
        "corner": corner,
        "centre": centre,
        "first": lefts[0],
        "last": lefts[-1],
        "width": width,
        "left": 0.0,
        "right": active.width() * DBU,
    }


def pitch(left: dict, right: dict, length: float) -> float:
    """Gate pitch at which two devices share the contacts between them.

    Where the two widths differ, the wider diffusion must also keep rule Gat.d
    to the narrower gate, which the contact pitch alone does not give.
    """
    shared = (left["last"] - left["centre"]) + (right["centre"] - right["first"])
    if left["width"] == right["width"]:
        return shared
    if left["width"] > right["width"]:
        reach = left["right"] - left["centre"]
    else:
        reach = right["centre"] - right["left"]
    return max(shared, reach + length / 2 + rules.POLY_ACTIVE_SPACE)


def check_width(role: str, width: float, least: float) -> None:
    if width < least - 1e-9:
        raise ValueError(f"{role} width {width} um is below {least} um")
    if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{role} width {width} um is below 0.3 um and off the 10 nm grid, so the PCell draws no contacts")
    if abs(width / template.GRID - round(width / template.GRID)) > 1e-6:
        raise ValueError(f"{role} width {width} um is off the {template.GRID} um grid")


class Flop:
    """Place the columns, the straps and the channel wiring of a flop cell."""

    def __init__(self, cell: Cell, length: float):
        self.cell = cell
        self.length = length
        self.slots: dict[int, list[Item]] = {}
        self.straps: list[float] = []
        self.pins: list[tuple[str, int, float, float, float, float]] = []
        self.nodes: dict[str, list[tuple[str, Box]]] = {}
        self.nmos_y, self.pmos_top = row_edges()

    def add(self, slot: int, net: str, left: float, right: float) -> None:
        self.slots.setdefault(slot, []).append(Item(net, template.snap(left), template.snap(right)))

    def place(self, groups: list[Group], start: float, gaps: list[float]) -> float:
        """Place every group left to right and return the right edge of the last diffusion."""
        x = start
        right = start
        for index, group in enumerate(groups):
            if index:
                x = right + rules.ACTIVE_SPACE + gaps[index - 1]
            right = self.place_group(group, x)
        return right

    def place_group(self, group: Group, left: float) -> float:
        rows = []
        for column in group.columns:
            rows.append({
                "pmos": geometry("pmos", column.pmos_width, self.length),
                "nmos": geometry("nmos", column.nmos_width, self.length),
            })

        # Align the gates of both rows at the wider pitch of the two
        first = rows[0]
        centre = left + max(first["pmos"]["centre"], first["nmos"]["centre"])
        for index, column in enumerate(group.columns):
            if index:
                before, after = rows[index - 1], rows[index]
                centre += max(pitch(before[kind], after[kind], self.length) for kind in ("pmos", "nmos"))
            column.x = template.snap(centre)

        # Keep the contacts of the wider device at each shared node
        right = left
        for index, column in enumerate(group.columns):
            for kind in ("pmos", "nmos"):
                width = self.row_width(column, kind)
                drop_left = index > 0 and self.row_width(group.columns[index - 1], kind) >= width
                drop_right = index < len(group.columns) - 1 and self.row_width(group.columns[index + 1], kind) > width
                column.placed[kind] = self.device(kind, rows[index][kind], column.x, drop_left, drop_right)
                right = max(right, bbox(column.placed[kind]["Activ"]).right)

        # Record the node strips
        for index, net in enumerate(group.nodes):
            for kind in ("pmos", "nmos"):
                strips = []
                if index < len(group.columns):
                    column = group.columns[index]
                    strips += [strip for strip in column.placed[kind]["strips"] if middle(strip) < column.x]
                if index > 0:
                    column = group.columns[index - 1]
                    strips += [strip for strip in column.placed[kind]["strips"] if middle(strip) > column.x]
                name = SUPPLY.get(net, net) if kind == "nmos" else net
                self.nodes.setdefault(name, []).extend((kind, strip) for strip in strips)
        return right

    @staticmethod
    def row_width(column: Column, kind: str) -> float:
        return column.pmos_width if kind == "pmos" else column.nmos_width

    def device(self, kind: str, shape: dict, x: float, drop_left: bool, drop_right: bool) -> dict:
        """Draw a device with its gate at x, leaving out the contacts of shared nodes that its neighbour draws."""
        drawn = shape["drawn"]
        corner = shape["corner"]
        left = template.snap(x - shape["centre"])
        active = drawn["Activ"].bbox()
        height = active.height() * DBU
        bottom = self.nmos_y if kind == "nmos" else template.snap(self.pmos_top - height)
        shift = db.Trans(to_dbu(left) - corner.x, to_dbu(bottom) - corner.y)
        centre = to_dbu(x)
        placed = {}
        for layer, region in drawn.items():
            moved = region.transformed(shift)
            if layer in ("Cont", "Metal1"):
                kept = db.Region()
                for polygon in moved.each():
                    middle = polygon.bbox().center().x
                    if (middle < centre and drop_left) or (middle > centre and drop_right):
                        continue
                    kept.insert(polygon)
                moved = kept
            placed[layer] = moved

        self.cell.keep_off_sides(kind, placed, kind == "pmos")
        for layer, region in placed.items():
            self.cell.region(layer, region)
        placed["strips"] = sorted((bbox(db.Region(polygon)) for polygon in placed["Metal1"].each_merged()), key=lambda box: box.left)
        return placed

    def fill(self) -> None:
        """Lengthen the strips of inner nodes towards the channel to meet rule M1.d."""
        for net, strips in self.nodes.items():
            if net in RAILS:
                continue
            for kind, strip in strips:
                length = template.snap(rules.METAL1_AREA / strip.width + 2 * template.GRID)
                if strip.height >= length:
                    continue
                if kind == "nmos":
                    self.cell.box("Metal1", rect(strip.left, strip.bottom, strip.right, strip.bottom + length))
                else:
                    self.cell.box("Metal1", rect(strip.left, strip.top - length, strip.right, strip.top))

    def strip(self, net: str, kind: str) -> Box:
        found = [box for row, box in self.nodes.get(net, []) if row == kind]
        if not found:
            raise ValueError(f"net {net} has no {kind} node")
        return max(found, key=lambda box: box.height)

    def tie(self, net: str, kind: str) -> None:
        """Run every strip of a supply node to its rail."""
        for row, box in self.nodes.get(net, []):
            if row != kind:
                continue
            if kind == "pmos":
                self.cell.box("Metal1", rect(box.left, box.bottom, box.right, template.HEIGHT))
            else:
                self.cell.box("Metal1", rect(box.left, 0.0, box.right, box.top))

    def gates(self, column: Column) -> None:
        """Join or split the poly of a column and contact it on its slots."""
        upper = bbox(column.placed["pmos"]["GatPoly"])
        lower = bbox(column.placed["nmos"]["GatPoly"])
        half = self.length / 2
        x = column.x
        if not column.split:
            self.cell.box("GatPoly", rect(x - half, lower.top, x + half, upper.bottom))
            self.contact(column, column.pmos_gate, column.pmos_slot)
            return
        pmos_y = slot_y(column.pmos_slot)
        nmos_y = slot_y(column.nmos_slot)
        self.cell.box("GatPoly", rect(x - half, pmos_y, x + half, upper.bottom))
        self.cell.box("GatPoly", rect(x - half, lower.top, x + half, nmos_y))
        self.contact(column, column.pmos_gate, column.pmos_slot)
        self.contact(column, column.nmos_gate, column.nmos_slot)

    def contact(self, column: Column, net: str, slot: int, offset: float = 0.0) -> None:
        y = slot_y(slot)
        x = column.x + offset
        metal = self.cell.poly_contact(x, y, vertical=offset != 0.0)
        self.add(slot, net, metal.left, metal.right)

    def strap(self, net: str, slots: list[int]) -> None:
        """Join each pMOS strip of a net to the nMOS strip below it on Metal2, with a via on each slot of its wiring."""
        uppers = sorted((box for kind, box in self.nodes.get(net, []) if kind == "pmos"), key=lambda box: box.left)
        lowers = sorted((box for kind, box in self.nodes.get(net, []) if kind == "nmos"), key=lambda box: box.left)
        if not uppers or len(uppers) != len(lowers):
            raise ValueError(f"net {net} has {len(uppers)} pMOS and {len(lowers)} nMOS nodes to strap")
        metal2 = rules.METAL_WIDTH / 2
        endcap = rules.VIA1_SIZE / 2 + rules.METAL_VIA_ENDCAP
        for upper, lower in zip(uppers, lowers):
            x = template.snap(middle(lower))
            top = template.snap((upper.bottom + upper.top) / 2)
            bottom = template.snap((lower.bottom + lower.top) / 2)
            for y in (top, bottom):
                self.via(x, y, horizontal=False)
            for slot in slots:
                y = slot_y(slot)
                self.via(x, y)
                landing = template.pin_landing(x, y)
                self.add(slot, net, landing.left, landing.right)
            self.cell.box("Metal2", rect(x - metal2, bottom - endcap, x + metal2, top + endcap))
            self.straps.append(x)

    def node_xs(self, net: str) -> list[float]:
        return sorted(middle(box) for kind, box in self.nodes.get(net, []) if kind == "nmos")

    def via(self, x: float, y: float, horizontal: bool = True) -> None:
        half = rules.VIA1_SIZE / 2
        self.cell.box("Via1", rect(x - half, y - half, x + half, y + half))
        self.cell.box("Metal1", template.pin_landing(x, y, horizontal))

    def wire(self, net: str) -> Box:
        """Join two strips of a net straight across the channel on Metal1."""
        upper = self.strip(net, "pmos")
        lower = self.strip(net, "nmos")
        wire = rect(lower.left, lower.top, lower.right, upper.bottom)
        self.cell.box("Metal1", wire)
        for slot in range(CKN_LOW, PIN_HIGH + 1):
            self.add(slot, net, wire.left, wire.right)
        return wire

    def pin(self, net: str, slot: int, anchor: tuple[float, float], reach: float, track: float | None = None) -> None:
        """Queue a pin that grows along its slot from its anchor to a free vertical track, or to the given one."""
        low, high = anchor[0] - reach, anchor[1] + reach
        if track is not None:
            landing = template.pin_landing(track, 0.0)
            low, high = landing.left, landing.right
        self.pins.append((net, slot, anchor[0], anchor[1], min(low, anchor[0]), max(high, anchor[1])))

    def free(self, slot: int, net: str, left: float, right: float) -> bool:
        space = rules.METAL1_SPACE
        return all(item.net == net or item.right + space <= left + 1e-9 or right + space <= item.left + 1e-9 for item in self.slots.get(slot, []))

    def track_clear(self, x: float) -> bool:
        """True where the router's Metal2 on this vertical track keeps its space to every strap."""
        clearance = rules.METAL_WIDTH + rules.METAL_SPACE
        return all(abs(x - strap) >= clearance - 1e-9 for strap in self.straps)

    def draw_pins(self) -> None:
        """Grow each queued pin to its track, nearest first, one pin to a track."""
        used: set[float] = set()
        height = rules.VIA1_SIZE + 2 * rules.VIA1_ENCLOSURE
        length = template.snap(rules.METAL1_AREA / height + template.GRID)
        for net, slot, anchor_left, anchor_right, low, high in self.pins:
            y = slot_y(slot)
            choices = []
            for x in template.vertical_tracks(self.cell.width):
                landing = template.pin_landing(x, y)
                if x in used or not self.track_clear(x) or landing.left < low or landing.right > high:
                    continue
                left = min(anchor_left, landing.left)
                right = max(anchor_right, landing.right)
                if right - left < length:
                    if x < anchor_left:
                        left = right - length
                    else:
                        right = left + length
                if self.free(slot, net, left, right):
                    choices.append((abs(x - (anchor_left + anchor_right) / 2), x, left, right))
            if not choices:
                raise ValueError(f"pin {net} finds no free track crossing on slot {slot} between {low} and {high} um")
            _, x, left, right = min(choices)
            used.add(x)
            self.add(slot, net, left, right)
            self.cell.pin(net, rect(left, y - height / 2, right, y + height / 2))

    def draw_slots(self) -> None:
        """Run each net along its slot from its first to its last item, and check the spacing."""
        space = rules.METAL1_SPACE
        half = rules.METAL1_WIDTH / 2
        for slot, items in sorted(self.slots.items()):
            y = slot_y(slot)
            spans: dict[str, list[float]] = {}
            for item in items:
                span = spans.setdefault(item.net, [item.left, item.right])
                span[0] = min(span[0], item.left)
                span[1] = max(span[1], item.right)
            ordered = sorted(spans.items(), key=lambda entry: entry[1][0])
            for (net, (left, right)), (other, (next_left, _)) in zip(ordered, ordered[1:]):
                if right + space > next_left + 1e-9:
                    raise ValueError(f"{net} and {other} meet on slot {slot} at {right} um")
            for net, (left, right) in ordered:
                self.cell.box("Metal1", rect(left, y - half, right, y + half))

    def check_rows(self) -> None:
        """Fail where a device strip reaches into a slot wired above or below it."""
        space = rules.METAL1_SPACE
        half = rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE
        for slot, items in self.slots.items():
            y = slot_y(slot)
            for item in items:
                for net, strips in self.nodes.items():
                    for kind, strip in strips:
                        if net == item.net or strip.right + space <= item.left or item.right + space <= strip.left:
                            continue
                        if kind == "nmos" and strip.top + space > y - half + 1e-9:
                            raise ValueError(f"nMOS strip of {net} reaches {strip.top} um and meets {item.net} on slot {slot}")
                        if kind == "pmos" and strip.bottom - space < y + half - 1e-9:
                            raise ValueError(f"pMOS strip of {net} reaches down to {strip.bottom} um and meets {item.net} on slot {slot}")


def inner_tracks(inner: list[str], anchors: dict[str, float], straps: list[float], boundary: float, right: float) -> tuple[float, float, dict[str, float]]:
    """Find the shift of the cell and the gap at the clock buffer that give each inner pin a free track.

    The inner pins lie between the straps of the input nodes beside the buffer,
    where the straps come closer than the router's Metal2 needs.
    """
    clearance = rules.METAL_WIDTH + rules.METAL_SPACE
    step = template.GRID
    best = None
    for gap_steps in range(round(2 * template.SITE_WIDTH / step)):
        gap = gap_steps * step
        for shift_steps in range(round(template.SITE_WIDTH / step)):
            shift = shift_steps * step
            sites = int((right + shift + gap + template.PACTIVE_SIDE_MARGIN) / template.SITE_WIDTH - 1e-9) + 1
            if best is not None and sites >= best[0]:
                continue
            moved = [x + shift + (gap if x > boundary else 0.0) for x in straps]
            pins = {net: x + shift + (gap if x > boundary else 0.0) for net, x in anchors.items()}
            low = max((x for x in moved if x < min(pins.values())), default=0.0)
            high = min((x for x in moved if x > max(pins.values())), default=right + shift + gap + template.SITE_WIDTH)
            free = [template.vertical_track(index) for index in range(sites)]
            free = [x for x in free if low < x < high and all(abs(x - strap) >= clearance - 1e-9 for strap in moved)]
            if len(free) < len(inner):
                continue
            best = (sites, shift, gap, dict(zip(inner, pick(inner, pins, free))))
    if best is None:
        raise ValueError("no shift and buffer gap give every inner pin a free track")
    return best[1], best[2], best[3]


def pick(inner: list[str], pins: dict[str, float], free: list[float]) -> list[float]:
    """Give the inner pins, in order, the free tracks nearest to their columns."""
    return list(min(combinations(free, len(inner)), key=lambda tracks: sum(abs(track - pins[net]) for net, track in zip(inner, tracks))))


def fingers(pmos_width: float, nmos_width: float) -> int:
    """Fingers of the clock driver, which sits under all three clock slots."""
    half = rules.VIA1_SIZE / 2 + rules.VIA1_ENCLOSURE
    space = rules.METAL1_SPACE
    nmos_y, pmos_top = row_edges()
    pmos_room = pmos_top - (slot_y(CKN_HIGH) + half + space)
    nmos_room = slot_y(CKN_LOW) - half - space - nmos_y
    count = max(math.ceil(pmos_width / pmos_room - 1e-9), math.ceil(nmos_width / nmos_room - 1e-9))
    for width in (pmos_width, nmos_width):
        if abs(width / count / template.GRID - round(width / count / template.GRID)) > 1e-6:
            raise ValueError(f"clock driver width {width} um does not split into {count} fingers on the {template.GRID} um grid")
    return count


def bit_groups(bit: int, sizes: dict[str, tuple[float, float]]) -> list[Group]:
    """The columns of one bit, input side first."""

    def column(name: str, role: str, pmos_gate: str, nmos_gate: str, pmos_slot: int, nmos_slot: int) -> Column:
        pmos_width, nmos_width = sizes[role]
        return Column(f"{name}{bit}", pmos_width, nmos_width, pmos_gate, nmos_gate, pmos_slot, nmos_slot)

    m, mb, s, sb = (f"{net}{bit}" for net in ("M", "MB", "S", "SB"))
    main = Group(
        [
            column("D", "input", f"D{bit}", f"D{bit}", LOCAL_HIGH, LOCAL_HIGH),
            column("T", "master_pass", "CKP", "CKN", CKP, CKN_LOW),
            column("G", "master_clock", "CKN", "CKP", CKN_HIGH, CKP),
            column("F", "master_hold", mb, mb, LOCAL_LOW, LOCAL_LOW),
            column("M", "master", m, m, LOCAL_HIGH, LOCAL_HIGH),
            column("S", "slave_pass", "CKN", "CKP", CKN_HIGH, CKP),
            column("K", "slave_clock", "CKP", "CKN", CKP, CKN_LOW),
            column("H", "slave_hold", sb, sb, LOCAL_LOW, LOCAL_LOW),
            column("B", "slave", s, s, LOCAL_HIGH, LOCAL_HIGH),
        ],
        ["VDD", f"DB{bit}", m, f"PF{bit}", "VDD", mb, s, f"PH{bit}", "VDD", sb],
    )
    outputs = Group(
        [
            column("QN", "inverted_output", s, s, LOCAL_HIGH, LOCAL_HIGH),
            column("Q", "output", sb, sb, LOCAL_LOW, LOCAL_LOW),
        ],
        [f"QN{bit}", "VDD", f"Q{bit}"],
    )
    return [main, outputs]


def mirrored(group: Group) -> Group:
    return Group(list(reversed(group.columns)), list(reversed(group.nodes)))


ROLES = [
    "clock_in",
    "clock_out",
    "input",
    "master_pass",
    "master",
    "master_hold",
    "master_clock",
    "slave_pass",
    "slave",
    "slave_hold",
    "slave_clock",
    "inverted_output",
    "output",
]


def flop(
    name: str = "DFF2",
    bits: int = 2,
    clock_in_pmos_width: float = 0.6,
    clock_in_nmos_width: float = 0.3,
    clock_out_pmos_width: float = 1.2,
    clock_out_nmos_width: float = 0.6,
    input_pmos_width: float = 0.15,
    input_nmos_width: float = 0.15,
    master_pass_pmos_width: float = 0.3,
    master_pass_nmos_width: float = 0.3,
    master_pmos_width: float = 0.6,
    master_nmos_width: float = 0.4,
    master_hold_pmos_width: float = 0.2,
    master_hold_nmos_width: float = 0.15,
    master_clock_pmos_width: float = 0.2,
    master_clock_nmos_width: float = 0.15,
    slave_pass_pmos_width: float = 0.45,
    slave_pass_nmos_width: float = 0.45,
    slave_pmos_width: float = 0.6,
    slave_nmos_width: float = 0.4,
    slave_hold_pmos_width: float = 0.2,
    slave_hold_nmos_width: float = 0.15,
    slave_clock_pmos_width: float = 0.2,
    slave_clock_nmos_width: float = 0.15,
    inverted_output_pmos_width: float = 0.9,
    inverted_output_nmos_width: float = 0.6,
    output_pmos_width: float = 0.9,
    output_nmos_width: float = 0.6,
    length: float = 0.13,
) -> gf.Component:
    """Draw a flop of one or more bits around one shared clock buffer."""
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a flop needs at least one bit, not {bits}")
    arguments = locals()
    sizes = {role: (arguments[f"{role}_pmos_width"], arguments[f"{role}_nmos_width"]) for role in ROLES}
    for role, (pmos_width, nmos_width) in sizes.items():
        check_width(f"{role} pMOS", pmos_width, rules.ACTIVE_WIDTH)
        check_width(f"{role} nMOS", nmos_width, rules.ACTIVE_WIDTH)

    # Order the bits around the clock buffer
    # Bits left of the buffer are mirrored, so every bit has its outputs at an
    # outer end and its input beside the buffer.
    left_bits = list(range(bits // 2))
    right_bits = list(range(bits // 2, bits))
    buffer_in = Column("clock_in", *sizes["clock_in"], "CLK", "CLK", LOCAL_LOW, LOCAL_LOW)
    count = fingers(*sizes["clock_out"])
    pmos_width, nmos_width = (template.snap(width / count) for width in sizes["clock_out"])
    buffer_out = [Column("clock_out", pmos_width, nmos_width, "CKN", "CKN", CKN_HIGH, CKN_HIGH) for _ in range(count)]
    buffer_nodes = ["CKP" if (count - index) % 2 else "VDD" for index in range(count)]
    groups = []
    for bit in left_bits:
        main, outputs = bit_groups(bit, sizes)
        groups += [mirrored(outputs), mirrored(main)]
    if left_bits:
        groups[-1] = Group(groups[-1].columns + [buffer_in], groups[-1].nodes + ["CKN"])
    else:
        groups.append(Group([buffer_in], ["VDD", "CKN"]))
    for index, bit in enumerate(right_bits):
        main, outputs = bit_groups(bit, sizes)
        if index == 0:
            main = Group(buffer_out + main.columns, buffer_nodes + main.nodes)
        groups += [main, outputs]

    # Size the cell on a trial placement
    trial = Flop(Cell(gf.Component(), width=1000 * template.SITE_WIDTH), length)
    split = next(index for index, group in enumerate(groups) if buffer_out[0] in group.columns)
    start = template.ACTIVE_SIDE_MARGIN + template.PACTIVE_SIDE_MARGIN
    right = trial.place(groups, start, [0.0] * len(groups))
    inner = ([f"D{left_bits[-1]}"] if left_bits else []) + ["CLK", f"D{right_bits[0]}"]
    anchors = {column.pmos_gate: column.x for group in groups for column in group.columns if column.pmos_gate in inner}
    strapped = ["CKN", "CKP"] + [f"{net}{bit}" for bit in range(bits) for net in ("DB", "M", "MB", "S", "SB", "QN")]
    straps = [x for net in strapped for x in trial.node_xs(net)]
    boundary = (max(trial.node_xs("CKN")) + min(trial.node_xs("CKP"))) / 2
    shift, gap, tracks = inner_tracks(inner, anchors, straps, boundary, right)
    sites = int((right + shift + gap + template.PACTIVE_SIDE_MARGIN) / template.SITE_WIDTH - 1e-9) + 1
    gaps = [gap if index == split else 0.0 for index in range(1, len(groups))]
    for group in groups:
        for column in group.columns:
            column.placed = {}

    component = gf.Component(name)
    cell = Cell(component, width=sites * template.SITE_WIDTH)
    cell.frame()
    drawing = Flop(cell, length)
    drawing.place(groups, start + shift, gaps)

    # Tie supplies
    drawing.tie("VDD", "pmos")
    drawing.tie("VSS", "nmos")
    drawing.fill()

    # Strap the drains
    drawing.strap("CKN", [CKN_HIGH, CKN_LOW])
    drawing.strap("CKP", [CKP])
    for bit in range(bits):
        drawing.strap(f"DB{bit}", [])
        for net, slot in [("M", LOCAL_HIGH), ("MB", LOCAL_LOW), ("S", LOCAL_HIGH), ("SB", LOCAL_LOW)]:
            drawing.strap(f"{net}{bit}", [slot])
        drawing.strap(f"QN{bit}", [PIN_HIGH])

    # Contact the gates, and bring out CLK and the inputs
    inputs = {"CLK"} | {f"D{bit}" for bit in range(bits)}
    outputs = {f"Q{bit}" for bit in range(bits)}
    for group in groups:
        for column in group.columns:
            if column.name in outputs:
                continue
            drawing.gates(column)
            if column.pmos_gate in inputs:
                item = drawing.slots[column.pmos_slot][-1]
                drawing.pin(column.pmos_gate, column.pmos_slot, (item.left, item.right), INPUT_REACH, tracks.get(column.pmos_gate))

    # Bring out Q on a Metal1 wire at the outer end, and QN along the top slot
    # The gate contact of the Q column moves away from the wire to keep its space.
    half = rules.CONTACT_SIZE / 2
    for bit in range(bits):
        wire = drawing.wire(f"Q{bit}")
        column = next(column for group in groups for column in group.columns if column.name == f"Q{bit}")
        toward = -1.0 if wire.left > column.x else 1.0
        room = wire.left - column.x if toward < 0 else column.x - wire.right
        offset = toward * max(0.0, rules.METAL1_SPACE + half - room)
        upper = bbox(column.placed["pmos"]["GatPoly"])
        lower = bbox(column.placed["nmos"]["GatPoly"])
        cell.box("GatPoly", rect(column.x - length / 2, lower.top, column.x + length / 2, upper.bottom))
        drawing.contact(column, column.pmos_gate, column.pmos_slot, template.snap(offset))
        drawing.pin(f"Q{bit}", LOCAL_HIGH, (wire.left, wire.right), INPUT_REACH)
        strip = drawing.strip(f"QN{bit}", "pmos")
        landing = template.pin_landing((strip.left + strip.right) / 2, slot_y(PIN_HIGH))
        drawing.pin(f"QN{bit}", PIN_HIGH, (landing.left, landing.right), QN_REACH)

    drawing.draw_pins()
    drawing.draw_slots()
    drawing.check_rows()
    return component
