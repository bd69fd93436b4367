"""Rule table tests."""

import json

import pytest

from kodyn import rules


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder whose technology file the test writes."""
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rules.table.cache_clear()
    yield folder / "sg13g2_tech.json"
    rules.table.cache_clear()


def test_kit_values():
    print("rules: reading the kit's technology file")
    assert rules.METAL1_SPACE == 0.18
    assert rules.VIA1_SIZE == 0.19
    assert rules.METAL_WIDTH == 0.20


def test_value_follows_the_file(fake_kit):
    parameters = {key: 1.0 for key in rules.NAMES.values()}
    parameters["M1_b"] = 0.25
    fake_kit.write_text(json.dumps({"techParams": parameters}))
    assert rules.METAL1_SPACE == 0.25


def test_missing_key_fails(fake_kit):
    parameters = {key: 1.0 for key in rules.NAMES.values() if key != "Vn_a"}
    fake_kit.write_text(json.dumps({"techParams": parameters}))
    with pytest.raises(RuntimeError, match="Vn_a"):
        rules.table()


def test_missing_file_fails(fake_kit):
    with pytest.raises(RuntimeError, match="no technology file"):
        rules.table()


def test_garbled_file_fails(fake_kit):
    fake_kit.write_text("{techParams: ")
    with pytest.raises(ValueError):
        rules.table()


def test_unknown_rule_fails():
    with pytest.raises(AttributeError):
        rules.NO_SUCH_RULE
