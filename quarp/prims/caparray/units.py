# ----------------------------------------------------------------------
# units.py   cap_cmim unit size and the PCell's plate
# ----------------------------------------------------------------------

import math

from ...kit import CMIM_AREA_FF, CMIM_EDGE_FF, CMIM_MAX_SIDE, CMIM_MIN_SIDE, GRID, QuarpError, rule, snap

# Vmim cuts as the cmim PCell draws them: its cut spacing of 0.84 um is written
# in the PCell's code, not in the rule table
VMIM_SIZE      = rule("TV1_a")
VMIM_SPACE     = 0.84
VMIM_PITCH     = round(VMIM_SIZE + VMIM_SPACE, 3)
VMIM_ENCLOSURE = rule("Mim_d")
PLATE_REACH    = round(rule("TV1_d") - VMIM_ENCLOSURE, 3)


def unit_cap(w, l):
    """cap_cmim at cap_typ, in fF."""
    return CMIM_AREA_FF * w * l + 2 * CMIM_EDGE_FF * (w + l)


def unit_side(unit_ff):
    """The square side in um, on the grid, whose cap_cmim is nearest unit_ff."""
    try:
        target = float(unit_ff)
    except (TypeError, ValueError):
        raise QuarpError(f"unit_ff {unit_ff!r} is not a number") from None
    if not math.isfinite(target) or target <= 0:
        raise QuarpError(f"unit_ff must be a positive capacitance in fF, not {unit_ff!r}")
    edge = 4 * CMIM_EDGE_FF
    exact = (-edge + math.sqrt(edge * edge + 4 * CMIM_AREA_FF * target)) / (2 * CMIM_AREA_FF)
    if exact < CMIM_MIN_SIDE - 1e-9:
        raise QuarpError(f"a {target:g} fF unit needs a side of {exact:.3f} um, under the kit's MIM minimum of {CMIM_MIN_SIDE:g} um "
                         f"({unit_cap(CMIM_MIN_SIDE, CMIM_MIN_SIDE):.2f} fF)")
    if exact > CMIM_MAX_SIDE + 1e-9:
        raise QuarpError(f"a {target:g} fF unit needs a side of {exact:.2f} um, over the {CMIM_MAX_SIDE:g} um that a unit may have "
                         f"({unit_cap(CMIM_MAX_SIDE, CMIM_MAX_SIDE):.0f} fF)")
    steps = [snap(exact - GRID), snap(exact), snap(exact + GRID)]
    return min(steps, key=lambda side: abs(unit_cap(side, side) - target))


def plate(w, l):
    """The cmim PCell's TopMetal1 plate, relative to its MIM's lower left corner."""
    def span(size):
        cuts = math.floor((size - 2 * VMIM_ENCLOSURE + VMIM_PITCH - VMIM_SIZE) / VMIM_PITCH + 0.001)
        used = cuts * VMIM_PITCH - (VMIM_PITCH - VMIM_SIZE) + 2 * VMIM_ENCLOSURE
        offset = math.floor((size - used) / 2 / GRID + 0.001) * GRID
        start = snap(offset - PLATE_REACH)
        return start, snap(start + cuts * VMIM_PITCH)

    x1, x2 = span(w)
    y1, y2 = span(l)
    return x1, y1, x2, y2


