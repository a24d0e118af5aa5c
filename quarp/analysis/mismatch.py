# ----------------------------------------------------------------------
# mismatch.py   hand estimate of the 1-sigma spread of f_c/f_tune
# ----------------------------------------------------------------------

import math
import re
from functools import cache
from typing import NamedTuple

from ..kit import ngspice_models
from .pll import X_RATIO, Y_RATIO, AnalysisError, hysteresis, positive, thermal_voltage

MOS_FILES  = {"hv": "sg13g2_moshv_mismatch.lib", "lv": "sg13g2_moslv_mismatch.lib"}
CAP_FILE   = "capacitors_mod_mismatch.lib"
PARAM      = re.compile(r"^\.param\s+(sg13g2_\w+_mm)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
CAP_CELL   = re.compile(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
CAP_AREA   = re.compile(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([-+0-9.eE]+)")


class Pelgrom(NamedTuple):
    """The kit's mismatch coefficients of one device: V um, 1 um, m, m."""
    delvto: float
    factuo: float
    dw: float
    dl: float


# ======================================================================
# The kit's coefficients
# ======================================================================

@cache
def _mos_table(family):
    path = ngspice_models() / MOS_FILES[family]
    try:
        text = path.read_text()
    except OSError as error:
        raise AnalysisError(f"the kit's mismatch file {path} cannot be read: {error}") from None
    return {name: float(value) for name, value in PARAM.findall(text)}


def pelgrom(model):
    """Pelgrom coefficients of an sg13 MOS model, read from the kit's mismatch file."""
    match = re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model)
    if not match:
        raise AnalysisError(f"no mismatch coefficients for the model {model!r}")
    family, kind = match.groups()
    table = _mos_table(family)
    prefix = f"sg13g2_{family}_{kind}"
    try:
        return Pelgrom(*(table[f"{prefix}_{key}_mm"] for key in Pelgrom._fields))
    except KeyError as error:
        raise AnalysisError(f"the kit's mismatch file lacks {error.args[0]}") from None


@cache
def cap_area_coefficient():
    """Relative 1-sigma of a cap_cmim unit times the square root of its area in um2."""
    path = ngspice_models() / CAP_FILE
    try:
        cells = CAP_CELL.findall(path.read_text())
    except OSError as error:
        raise AnalysisError(f"the kit's mismatch file {path} cannot be read: {error}") from None
    found = CAP_AREA.findall(cells[0]) if len(cells) == 1 else []
    if len(found) != 1:
        raise AnalysisError(f"{path} holds no single cap_cmim subcircuit with one cap_carea_mm line")
    return float(found[0])


# ======================================================================
# One device in weak inversion
# ======================================================================

def current_sigma(model, w, l, n, temperature):
    """Relative 1-sigma of a weak-inversion drain current against a like device; w, l in um."""
    w = positive(w, "W")
    l = positive(l, "L")
    coefficients = pelgrom(model)
    root = math.sqrt(w * l)
    threshold = coefficients.delvto / root / (positive(n, "n") * thermal_voltage(temperature))
    mobility = coefficients.factuo / root
    width = coefficients.dw * 1e6 / w
    length = coefficients.dl * 1e6 / l
    return math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2)


# ======================================================================
# f_c/f_tune
# ======================================================================

class Estimate(NamedTuple):
    """1-sigma relative spreads: V_thvco, the copies, C_vco/C_bias, and f_c/f_tune."""
    thvco: float
    copies: float
    caps: float
    ratio: float


def thvco_sigma(unit_sigma, X=X_RATIO, Y=Y_RATIO):
    """Relative 1-sigma of V_thvco from threshold units of relative current spread unit_sigma.

    The rising trip sees the 1 + Y units, the falling one the 1 + 1/X units that stay on,
    so each unit enters the logarithm of their sums with the weight of its group."""
    rising = round(1 + Y)
    falling = round(1 + 1 / X)
    if rising <= falling or abs(rising - (1 + Y)) > 1e-9 or abs(falling - (1 + 1 / X)) > 1e-9:
        raise AnalysisError(f"X = {X:g} and Y = {Y:g} do not give whole unit groups with hysteresis")
    spread = falling * (1 / rising - 1 / falling) ** 2 + (rising - falling) / rising ** 2
    return positive(unit_sigma, "unit spread") * math.sqrt(spread) / hysteresis(X, Y)


def ratio_sigma(unit, sink, ramp_down, feed, ramp_up, pmos_master, cap_unit_um2, cratio=15,
                X=X_RATIO, Y=Y_RATIO):
    """Estimate of f_c/f_tune's spread from each device's relative current spread.

    f_c follows the filter's sink, f_tune the mean of the ramp currents, I_up reaching the
    ramp through the pMOS feed and master; the nMOS master is common to all and cancels."""
    thvco = thvco_sigma(unit, X, Y)
    copies = math.sqrt(sink ** 2 + (ramp_down ** 2 + feed ** 2 + ramp_up ** 2 + pmos_master ** 2) / 4)
    per_unit = cap_area_coefficient() / math.sqrt(positive(cap_unit_um2, "unit area"))
    caps = per_unit * math.sqrt(1 + 1 / positive(cratio, "C_vco/C_bias"))
    return Estimate(thvco, copies, caps, math.sqrt(thvco ** 2 + copies ** 2 + caps ** 2))
