"""Corners and model cards."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPECIFICATION = ROOT / "signoff" / "kodyn.limits.toml"
KIT = "ihp-sg13g2"

# Corners that get Liberty; OpenSTA times the block at these
LIBERTY = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read(path: Path = SPECIFICATION) -> dict[str, Corner]:
    if not path.is_file():
        raise CornerError(f"no specification {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from error
        if corner.name in corners:
            raise CornerError(f"{path} names corner {corner.name} twice")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def pick(names, path: Path = SPECIFICATION) -> list[Corner]:
    corners = read(path)
    missing = [name for name in names if name not in corners]
    if missing:
        raise CornerError(f"{path} has no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def kit_root(pdk_root: str | None = None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise CornerError(f"no kit {KIT} under {root}")
    return path


def model_cards(corner: Corner, pdk_root: str | None = None) -> list[str]:
    """The .lib lines of the corner's device, resistor and capacitor models."""
    models = kit_root(pdk_root) / "libs.tech" / "ngspice" / "models"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib", f"res_{corner.res}"),
        ("cornerCAP.lib", f"cap_{corner.cap}"),
    ]
    cards = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise CornerError(f"no model library {path}")
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE):
            raise CornerError(f"{path} has no section {section}")
        cards.append(f".lib {path} {section}")
    return cards


def spiceinit(pdk_root: str | None = None) -> str:
    """Start-up lines: one thread, and the kit's compiled device models."""
    folder = kit_root(pdk_root) / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise CornerError(f"no compiled models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
    return "\n".join(lines) + "\n"
