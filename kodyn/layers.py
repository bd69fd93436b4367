"""SG13G2 layer map."""

import importlib.util
from pathlib import Path

import yaml

# Own map, used where ihp-gdsfactory lacks a layer
OWN_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1pin": (8, 2),
    "Metal1text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2pin": (10, 2),
    "Metal2text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3pin": (30, 2),
    "Metal3text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "prBoundary": (189, 4),
}

# Names in ihp-gdsfactory's table
IHP_NAMES = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "nSD": "nSDdrawing",
    "Metal1": "Metal1drawing",
    "Metal1pin": "Metal1pin",
    "Metal1text": "Metal1text",
    "pSD": "pSDdrawing",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
    "Metal2pin": "Metal2pin",
    "Metal2text": "Metal2text",
    "Via2": "Via2drawing",
    "Metal3": "Metal3drawing",
    "Metal3pin": "Metal3pin",
    "Metal3text": "Metal3text",
    "NWell": "NWelldrawing",
    "nBuLay": "nBuLaydrawing",
    "prBoundary": "prBoundaryboundary",
}

METALS = ["Metal1", "Metal2", "Metal3"]


def ihp_table() -> dict[str, tuple[int, int]]:
    """Read ihp-gdsfactory's layer table without importing the package.

    Importing ihp builds every PDK cell and takes about 40 s, so only its
    layers.yaml is read.
    """
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        return {}
    path = Path(list(spec.submodule_search_locations)[0]) / "layers.yaml"
    if not path.is_file():
        return {}
    views = yaml.safe_load(path.read_text()).get("LayerViews", {})
    return {name: tuple(view["layer"]) for name, view in views.items() if "layer" in view}


def load() -> tuple[dict[str, tuple[int, int]], list[str]]:
    """Return the layer map and the names taken from the own map."""
    table = ihp_table()
    layers = {}
    fallback = []
    for name, own in OWN_LAYERS.items():
        found = table.get(IHP_NAMES[name])
        if found is None:
            fallback.append(name)
            found = own
        layers[name] = found
    return layers, fallback


LAYERS, FALLBACK = load()


def layer(name: str) -> tuple[int, int]:
    return LAYERS[name]
