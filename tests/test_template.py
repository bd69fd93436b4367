"""Template tests."""

import pytest

from kodyn import rules, template


def test_width_in_sites():
    assert template.check_width(1.92) == 4
    assert template.check_width(0.48) == 1


@pytest.mark.parametrize("width", [1.925, 1.915, 0.0, -0.48])
def test_width_off_site(width):
    with pytest.raises(ValueError):
        template.check_width(width)


def test_tracks():
    assert template.HEIGHT == pytest.approx(5.04)
    assert template.horizontal_track(template.TRACKS) == pytest.approx(template.HEIGHT)
    assert template.vertical_tracks(1.92) == pytest.approx([0.24, 0.72, 1.2, 1.68])


def test_vref_track_survives_flip():
    assert template.HEIGHT - template.vref_y() == pytest.approx(template.vref_y())


def test_rails():
    vss = template.rail(0.96, "VSS")
    vdd = template.rail(0.96, "VDD")
    assert (vss.bottom + vss.top) / 2 == pytest.approx(0.0)
    assert (vdd.bottom + vdd.top) / 2 == pytest.approx(template.HEIGHT)
    assert vdd.height == pytest.approx(template.RAIL_WIDTH)
    with pytest.raises(KeyError):
        template.rail(0.96, "VREF")


def test_tap_pitch_against_latchup():
    # Compare with LU.a, 20 um less a 5 um margin on either side of a TAP
    assert template.TAP_PITCH_MAX == pytest.approx(30.0)
    assert template.TAP_PITCH_MAX / 2 + template.LATCHUP_MARGIN <= template.LATCHUP_DISTANCE


def test_finger_room():
    # The well edge must leave room for INV_X4's fingers of 1.48 and 2.24 um
    nmos_room = template.WELL_EDGE - rules.NWELL_NACTIVE_SPACE - (template.RAIL_WIDTH / 2 + rules.METAL1_SPACE)
    pmos_room = template.HEIGHT - template.RAIL_WIDTH / 2 - rules.METAL1_SPACE - (template.WELL_EDGE + rules.NWELL_ACTIVE_ENCLOSURE)
    assert nmos_room >= 1.48 - 1e-9
    assert pmos_room >= 2.24 - 1e-9


def test_wells_on_grid():
    for value in [template.WELL_EDGE, template.RAIL_WIDTH / 2, template.nwell(0.48).top, template.vref_y()]:
        assert template.snap(value) == pytest.approx(value)
