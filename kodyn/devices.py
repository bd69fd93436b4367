"""SG13_dev devices as static shapes."""

import functools
import os
import sys
from pathlib import Path

import klayout.db as db

from kodyn.layers import LAYERS

LIBRARY = "SG13_dev"

# Drawn layers kept from a PCell; pins, labels and the thermal marker are dropped
KEPT = ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "nBuLay"]
MOS = {"nmos", "pmos"}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


@functools.cache
def load_library() -> None:
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for folder in [python / "pycell4klayout-api" / "source" / "python", python]:
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"the kit did not register the {LIBRARY} library")


@functools.cache
def shapes(device: str, **parameters: str) -> dict[str, db.Region]:
    """Draw one PCell and return its flattened shapes by layer name, in dbu of 1 nm."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    proxy = layout.create_cell(device, LIBRARY, dict(parameters))
    if proxy is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {device}")
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    result = {}
    for name in KEPT:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region(static.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            result[name] = region
    if "Activ" not in result:
        raise RuntimeError(f"{device} {parameters} drew no Activ")

    # The PCell drops the contacts of a finger below 0.3 um off the 10 nm grid
    if device in MOS and "Cont" not in result:
        raise RuntimeError(f"{device} {parameters} drew no contacts")
    return result
