"""Build script tests."""

import klayout.db as db
import pytest

from conftest import CASES
from kodyn import build


def test_inverter_builds(tmp_path):
    path = build.build("INV_X4", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["INV_X4"]
    assert layout.top_cell().child_cells() == 0


def test_missing_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.generator("NOCELL", tmp_path)


def test_wrong_component_name(tmp_path):
    with pytest.raises(ValueError, match="RIGHT"):
        build.build("WRONG", tmp_path, CASES / "cells")


@pytest.mark.parametrize("name", ["EDGE", "EDGE_P"])
def test_diffusion_at_side_edge(name, tmp_path):
    with pytest.raises(ValueError, match="side edge"):
        build.build(name, tmp_path, CASES / "cells")
