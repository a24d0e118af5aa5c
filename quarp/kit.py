# ----------------------------------------------------------------------
# kit.py   SG13G2 device families and minimum sizes
# ----------------------------------------------------------------------

import functools
import json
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

# rppd: smallest body of the kit's PCell, in um
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5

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


def ngspice_models():
    """The folder of the kit's ngspice model libraries."""
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


@functools.cache
def _rules():
    table = pdk_root() / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        return json.loads(table.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise QuarpError(f"the kit's rule table {table} cannot be read: {error}") from None


def rule(name):
    """A value of the kit's DRC rule table by its rule name (Cnt_a, Mn_b), in um."""
    rules = _rules()
    if name not in rules:
        raise QuarpError(f"the kit's rule table has no rule {name!r}")
    return rules[name]


def snap(value):
    """A length in um on the kit's 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)
