"""Layer map tests."""

from kodyn import layers


def test_ihp_table_agrees_with_own_map():
    table = layers.ihp_table()
    assert table, "ihp-gdsfactory's layers.yaml was not found"
    for name, own in layers.OWN_LAYERS.items():
        found = table.get(layers.IHP_NAMES[name])
        assert found is None or found == own, f"{name}: ihp {found}, own {own}"


def test_fallback_without_ihp(monkeypatch):
    monkeypatch.setattr(layers.importlib.util, "find_spec", lambda name: None)
    layer_map, fallback = layers.load()
    assert layer_map == layers.OWN_LAYERS
    assert set(fallback) == set(layers.OWN_LAYERS)
