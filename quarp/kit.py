# ----------------------------------------------------------------------
# kit.py   SG13G2 device families and minimum sizes
# ----------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# device families
MODELS = {
    ("lv", "n"): "sg13_lv_nmos",
    ("lv", "p"): "sg13_lv_pmos",
    ("hv", "n"): "sg13_hv_nmos",
    ("hv", "p"): "sg13_hv_pmos",
}
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}

# minimum drawn sizes in um
MIN_W = {"lv": 0.15, "hv": 0.30}
MIN_L = {("lv", "n"): 0.13, ("lv", "p"): 0.13, ("hv", "n"): 0.45, ("hv", "p"): 0.40}
MAX_SIZE = 100.0

# cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04
CMIM_MIN_SIDE = 1.14
CMIM_MAX_SIDE = 40.0

GRID = 0.005


class QuarpError(ValueError):
    """A request that the generators refuse."""


def check_kit(name):
    if name != KIT:
        raise QuarpError(f"unknown kit {name!r}: QUARP draws for {KIT} only")
    return name


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise QuarpError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return root


def snap(value):
    """A length in um on the kit's 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)
