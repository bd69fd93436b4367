"""Flop generator tests."""

import itertools

import gdsfactory as gf
import klayout.db as db
import pytest

from conftest import ROOT
from kodyn import build, flop, lef, rules, template
from kodyn.draw import Cell
from kodyn.layers import LAYERS

SCHEMATIC = ROOT / "cells" / "DFF2" / "DFF2.cdl"
names = itertools.count()


def draw(**parameters) -> gf.Component:
    """Draw a flop under a fresh name, because gdsfactory keeps every name it has seen."""
    name = f"FLOP_{next(names)}"
    print(f"flop: drawing {name} with {parameters}")
    return flop.flop(name, **parameters)


@pytest.fixture(scope="module")
def dff2(tmp_path_factory):
    path = build.build("DFF2", tmp_path_factory.mktemp("dff2"))
    print(f"build: DFF2 -> {path}")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_one_flat_top_cell(dff2):
    tops = [cell.name for cell in dff2.top_cells()]
    print(f"DFF2 top cells: {tops}")
    assert tops == ["DFF2"]
    assert dff2.top_cell().child_cells() == 0


def test_outline_on_the_template(dff2):
    top = dff2.top_cell()
    boundary = db.Region(top.begin_shapes_rec(dff2.find_layer(*LAYERS["prBoundary"]))).bbox()
    width = boundary.width() * dff2.dbu
    height = boundary.height() * dff2.dbu
    sites = template.check_width(width)
    print(f"DFF2 outline: {width} by {height} um, {sites} sites")
    assert abs(height - template.HEIGHT) < 1e-6
    assert abs(sites * template.SITE_WIDTH - width) < 1e-6


def test_every_port_has_a_pin_label(dff2):
    ports = [port.name for port in lef.read_schematic(SCHEMATIC, "DFF2")]
    texts = dff2.top_cell().shapes(dff2.find_layer(*LAYERS["Metal1text"]))
    labels = {shape.text.string for shape in texts.each() if shape.is_text()}
    print(f"DFF2 ports {ports}, Metal1 labels {sorted(labels)}")
    assert set(ports) <= labels


@pytest.mark.parametrize("bits", [0, -1, "two"])
def test_bit_count_refused(bits):
    with pytest.raises(ValueError, match="at least one bit"):
        draw(bits=bits)


def test_single_bit_draws():
    component = draw(bits=1)
    boundary = component.dbbox(component.kcl.layer(*LAYERS["prBoundary"]))
    print(f"flop: one bit is {boundary.width()} by {boundary.height()} um")
    template.check_width(boundary.width())
    assert abs(boundary.height() - template.HEIGHT) < 1e-6


@pytest.mark.parametrize(
    "parameters, message",
    [
        ({"input_nmos_width": 0.29}, None),
        ({"input_nmos_width": 0.295}, "off the 10 nm grid"),
        ({"input_nmos_width": 0.305}, None),
        ({"input_pmos_width": 0.14}, "below"),
        ({"slave_pass_nmos_width": 0.675}, None),
        ({"slave_pass_nmos_width": 0.68}, "meets CKN on slot 3"),
        ({"clock_out_pmos_width": 1.8}, None),
        ({"clock_out_pmos_width": 3.1}, "does not split into 3 fingers"),
    ],
)
def test_width_limits(parameters, message):
    if message is None:
        draw(bits=2, **parameters)
    else:
        with pytest.raises(ValueError, match=message):
            draw(bits=2, **parameters)


# Room under the clock slots, from the slot heights and the rules
# pMOS: 5.04 - 0.15 - 0.18 - (2.52 + 0.39 + 0.105 + 0.18) = 1.515 um
# nMOS: (1.68 - 0.39) - 0.105 - 0.18 - (0.15 + 0.18) = 0.675 um
@pytest.mark.parametrize(
    "pmos_width, nmos_width, count",
    [
        (1.515, 0.3, 1),
        (1.52, 0.3, 2),
        (0.6, 0.675, 1),
        (0.6, 0.68, 2),
        (3.1, 0.6, 3),
        (0.6, 1.4, 3),
    ],
)
def test_clock_driver_fingers(pmos_width, nmos_width, count):
    if count == 3:
        with pytest.raises(ValueError, match="does not split"):
            flop.fingers(pmos_width, nmos_width)
        return
    found = flop.fingers(pmos_width, nmos_width)
    print(f"fingers: {pmos_width} and {nmos_width} um -> {found}")
    assert found == count


@pytest.fixture
def channel():
    return flop.Flop(Cell(gf.Component(), width=10 * template.SITE_WIDTH), 0.13)


@pytest.mark.parametrize("gap, meets", [(rules.METAL1_SPACE, False), (rules.METAL1_SPACE - template.GRID, True)])
@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_slot_spacing(channel, gap, meets, order):
    channel.add(flop.CKP, order[0], 1.0, 1.5)
    channel.add(flop.CKP, order[1], 1.5 + gap, 2.0)
    channel.add(flop.CKP, order[0], 0.5, 0.8)
    print(f"slot: {order} with a gap of {gap} um")
    if meets:
        with pytest.raises(ValueError, match="meet on slot"):
            channel.draw_slots()
    else:
        channel.draw_slots()


@pytest.mark.parametrize("distance, clear", [(rules.METAL_WIDTH + rules.METAL_SPACE, True), (rules.METAL_WIDTH + rules.METAL_SPACE - template.GRID, False)])
def test_track_clearance(channel, distance, clear):
    track = template.vertical_track(4)
    channel.straps = [track - 2.0, track + distance]
    print(f"track {track}: straps at {channel.straps}")
    assert channel.track_clear(track) is clear
    channel.straps = [track - distance, track + 2.0]
    assert channel.track_clear(track) is clear


@pytest.mark.parametrize(
    "anchors, expected",
    [
        ({"A": 0.5, "B": 2.0}, [0.72, 2.16]),
        ({"A": 0.3, "B": 1.8}, [0.24, 1.68]),
    ],
)
def test_pick_nearest_tracks(anchors, expected):
    chosen = flop.pick(["A", "B"], anchors, [0.24, 0.72, 1.68, 2.16])
    print(f"pick: {anchors} -> {chosen}")
    assert chosen == expected
