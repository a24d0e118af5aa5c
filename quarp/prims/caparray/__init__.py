# ----------------------------------------------------------------------
# __init__.py   common-centroid cap_cmim unit array
# ----------------------------------------------------------------------

import re

from ...kit import QuarpError, check_kit
from ..common import count, ratio
from . import compact, shielded
from .estimate import RAIL, estimate, extracted, wiring
from .placement import core_shape, placement
from .units import plate, unit_cap, unit_side

NETS      = ("cvco", "cbias")
MAX_UNITS = 64
STYLES    = ("compact", "shielded")

# widest outline in um that each style may draw; the compact array must fit TunePLL
OUTLINE   = {"compact": 50.0, "shielded": 200.0}


# ======================================================================
# Requests
# ======================================================================

def net_names(text, parts):
    """The capacitors' net names, one for each side of the split that holds units (cvco,cbias unless named)."""
    names = [name.strip() for name in str(text).split(",")] if text is not None else list(NETS)
    wanted = sum(part > 0 for part in parts)
    if any(not re.fullmatch(r"[a-z][a-z0-9_]*", name) for name in names) or len(set(names)) != len(names):
        raise QuarpError(f"nets {text!r} must be distinct lower-case names such as cvco,cbias")
    if RAIL in names:
        raise QuarpError(f"the net {RAIL} is the bottom plate and cannot name a capacitor")
    if len(names) != wanted:
        if wanted == 1:
            raise QuarpError(f"split {parts[0]}:{parts[1]} has a side of 0, so it makes one capacitor, "
                             f"but {len(names)} nets were named ({', '.join(names)})")
        raise QuarpError(f"split {parts[0]}:{parts[1]} makes two capacitors, so it needs two nets, not {', '.join(names)}")
    return names


# ======================================================================
# Plan
# ======================================================================

def balance_notes(plan, tolerance=0.005):
    """A warning where the routing could not be balanced, from the plan's own estimate."""
    if len(plan["nets"]) < 2:
        return []
    first, second = plan["split"]
    wanted = first / second
    found = plan["estimate"]["ratio"]
    if abs(found / wanted - 1) <= tolerance:
        return []
    return [f"the routing of split {first}:{second} does not balance: the estimated node ratio is {found:.4g} "
            f"against {wanted:.4g}, {100 * (found / wanted - 1):+.2f} %"]


def plan(cell="cvco_cbias", units=16, split_text="15:1", centroid=True, unit_ff=100.0, style="compact",
         nets=None, columns=None, edge=True, kit="ihp-sg13g2"):
    """Units, nets, placement and TopMetal1 routing of a one- or two-capacitor unit array."""
    check_kit(kit)
    if style not in STYLES:
        raise QuarpError(f"style {style!r} is not one of {', '.join(STYLES)}")
    units = count(units, "units", 2, MAX_UNITS)
    parts = ratio(split_text, "split", least=0)
    if sum(parts) != units:
        raise QuarpError(f"split {split_text} adds up to {sum(parts)} units, not the {units} asked for")
    names = net_names(nets, parts)
    if style == "shielded" and len(names) != 2:
        raise QuarpError("the shielded style draws two capacitors; use the compact style for one")
    if style == "shielded" and (columns is not None or not edge):
        raise QuarpError("the shielded style has its own shape and dummy ring; --columns and --no-edge are compact options")
    side = unit_side(unit_ff)
    counts = dict(zip(names, [part for part in parts if part > 0]))

    rows, wide = core_shape(units)
    if columns is not None:
        wide = count(columns, "columns", 1, units)
        rows = -(-units // wide)
    grid = placement(counts, rows, wide, bool(centroid))
    majority = max(names, key=lambda net: (counts[net], -names.index(net)))
    minority = next((net for net in names if net != majority), None)

    if style == "shielded":
        shapes, found, extra = shielded.route(grid, side, tuple(names), majority, minority)
        outer = {"rows": rows + 2, "columns": wide + 2}
    else:
        shapes, found, extra = compact.route(grid, side, tuple(names), edge=bool(edge))
        outer = {"rows": rows, "columns": wide}

    limit = OUTLINE[style]
    if max(shapes["size"]) > limit:
        raise QuarpError(f"the {style} array of {units} units of {float(unit_ff):g} fF measures "
                         f"{shapes['size'][0]:g} x {shapes['size'][1]:g} um, over the {limit:g} um that the {style} style allows")

    def name(unit):
        if unit["row"] is None:
            return f"c{unit['role']}"
        return f"c{unit['row']}_{unit['column']}"

    named = [{"name": name(unit), **unit} for unit in shapes["units"]]
    return {
        "primitive": "caparray", "cell": cell, "kit": kit, "style": style,
        "model": "cap_cmim", "pcell": "cmim" if style == "shielded" else None,
        "ports": [*names, RAIL], "rail": RAIL, "nets": names,
        "split": list(parts), "unit_count": units, "unit_ff": float(unit_ff), "centroid": bool(centroid),
        "side": side, "unit_cap_fF": round(unit_cap(side, side), 3),
        "core": {"rows": rows, "columns": wide, "nets": grid},
        "grid": outer,
        **extra,
        "units": named,
        "wires": shapes["wires"], "vias": shapes["vias"], "plane": shapes["plane"], "labels": shapes["labels"],
        "mims": shapes["mims"], "vmims": shapes.get("vmims", []),
        "size_um": shapes["size"],
        "estimate": found,
    }


__all__ = ["NETS", "RAIL", "STYLES", "OUTLINE", "MAX_UNITS", "balance_notes", "compact", "core_shape", "estimate",
           "extracted", "placement", "plan", "plate", "shielded", "unit_cap", "unit_side", "wiring"]
