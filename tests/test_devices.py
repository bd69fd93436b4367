"""Device tests."""

import pytest

from kodyn import devices


def test_inverter_fingers():
    drawn = devices.shapes("nmos", w="2.96u", l="0.13u", ng="2")
    active = drawn["Activ"].bbox()
    assert active.height() == 1480
    assert drawn["GatPoly"].count() == 2
    assert drawn["Cont"].count() > 0


@pytest.mark.parametrize("width", ["0.155u", "0.295u"])
def test_finger_off_grid_fails(width):
    with pytest.raises(RuntimeError, match="no contacts"):
        devices.shapes("nmos", w=width, l="0.13u", ng="1")


def test_unknown_pcell_fails():
    with pytest.raises(RuntimeError):
        devices.shapes("nokit_mos", w="1u")


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(RuntimeError, match="no ihp-sg13g2 kit"):
        devices.pdk_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        devices.pdk_root()
