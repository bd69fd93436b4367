"""SG13G2 design rules used by the generators."""

import functools
import json

from kodyn import devices

# Rule values come from the techParams of the kit's PCell library, in um
NAMES = {
    "ACTIVE_WIDTH": "Act_a",
    "ACTIVE_SPACE": "Act_b",
    "POLY_WIDTH": "Gat_a",
    "POLY_SPACE": "Gat_b",
    "POLY_ACTIVE_SPACE": "Gat_d",
    "CONTACT_SIZE": "Cnt_a",
    "CONTACT_SPACE": "Cnt_b",
    "CONTACT_ACTIVE_ENCLOSURE": "Cnt_c",
    "CONTACT_POLY_ENCLOSURE": "Cnt_d",
    "CONTACT_POLY_ACTIVE_SPACE": "Cnt_e",
    "METAL1_WIDTH": "M1_a",
    "METAL1_SPACE": "M1_b",
    "METAL1_CONTACT_ENDCAP": "M1_c1",
    "METAL1_AREA": "M1_d",
    "VIA1_SIZE": "V1_a",
    "VIA1_SPACE": "V1_b",
    "VIA1_ENCLOSURE": "V1_c",
    "VIA1_ENDCAP": "V1_c1",
    "METAL_WIDTH": "Mn_a",
    "METAL_SPACE": "Mn_b",
    "METAL_VIA_ENCLOSURE": "Mn_c",
    "METAL_VIA_ENDCAP": "Mn_c1",
    "METAL_AREA": "Mn_d",
    "VIA_SIZE": "Vn_a",
    "VIA_SPACE": "Vn_b",
    "VIA_ENCLOSURE": "Vn_c",
    "VIA_ENDCAP": "Vn_c1",
    "NWELL_ACTIVE_ENCLOSURE": "NW_c",
    "NWELL_NACTIVE_SPACE": "NW_d",
    "NWELL_TIE_ENCLOSURE": "NW_e",
    "PSD_GATE_ENCLOSURE": "pSD_i",
    "PSD_GATE_SPACE": "pSD_j",
    "PSD_NTIE_SPACE": "pSD_d1",
    "NBULAY_SPACE": "NBL_b",
}


@functools.cache
def table() -> dict[str, float]:
    path = devices.pdk_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise RuntimeError(f"no technology file {path}")
    parameters = json.loads(path.read_text())["techParams"]
    missing = [key for key in NAMES.values() if key not in parameters]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    return {name: float(parameters[key]) for name, key in NAMES.items()}


def __getattr__(name: str) -> float:
    if name in NAMES:
        return table()[name]
    raise AttributeError(f"module {__name__} has no attribute {name}")
