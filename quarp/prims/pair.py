# ----------------------------------------------------------------------
# pair.py   matched MOS or rppd pair with dummies
# ----------------------------------------------------------------------

from ..kit import MIN_L, MIN_W, MODELS, PCELLS, RPPD_MIN_L, RPPD_MIN_W, QuarpError, check_kit, snap
from .common import choice, count, length, spread, symmetric
from .ring import suits

ROLES = ("a", "b")
MAX_ROW = 32


def rows_of(fingers, pattern, rows):
    """Rows of device roles, bottom row first, dummies left out."""
    if rows == 1 and pattern == "interdigitated":
        return [[ROLES[group] for group in spread([fingers, fingers])]]
    if rows == 1:
        if fingers % 2:
            raise QuarpError(f"the centroid pattern in one row needs an even finger count, not {fingers}")
        return [[ROLES[group] for group in symmetric([fingers, fingers], "pair")]]
    if pattern != "centroid":
        raise QuarpError("two rows are drawn as the cross-coupled quad, so --rows 2 needs --pattern centroid")
    if fingers % 2:
        raise QuarpError(f"the cross-coupled quad puts half of each device in each row, so it needs an even finger count, not {fingers}")

    # ABBA over BAAB: the upper row is the lower one with A and B exchanged
    half = fingers // 2
    lower = symmetric([half, half], "pair") if half % 2 == 0 else spread([half, half])
    return [[ROLES[group] for group in lower], [ROLES[1 - group] for group in lower]]


def plan(cell="pair", w=2.0, l=1.0, fingers=4, dummies=2, device="lv", kind="n", pattern="interdigitated",
         rows=1, ring="ptap", kit="ihp-sg13g2"):
    """Devices, nets and the placement rows of a matched pair."""
    check_kit(kit)
    device = choice(device, "device family", ("lv", "hv", "rppd"))
    kind = "rppd" if device == "rppd" else choice(kind, "device type", ("n", "p"))
    pattern = choice(pattern, "pattern", ("interdigitated", "centroid"))
    ring = suits(kind, choice(ring, "ring", ("ptap", "ntap", "none")))
    fingers = count(fingers, "fingers", 1, MAX_ROW // 2)
    dummies = count(dummies, "dummies", 0, 8)
    rows = count(rows, "rows", 1, 2)
    if device == "rppd":
        width = snap(length(w, "w", RPPD_MIN_W))
        body = snap(length(l, "l", RPPD_MIN_L))
        if rows == 2:
            raise QuarpError("the rppd pair is drawn in one row; --rows 2 is the MOS quad")
    else:
        width = snap(length(w, "w", MIN_W[device]))
        body = snap(length(l, "l", MIN_L[(device, kind)]))
    placed = rows_of(fingers, pattern, rows)

    rail = "vdd" if kind == "p" else "vss"
    if device == "rppd":
        model, pcell = "rppd", "rppd"
        ports = ["a1", "a2", "b1", "b2", rail]
        terminals = {"a": ("a1", "a2"), "b": ("b1", "b2"), "dummy": (rail, rail)}
    else:
        model = MODELS[(device, kind)]
        pcell = PCELLS[model]
        ports = ["da", "db", "ga", "gb", "s", rail]
        terminals = {"a": ("da", "ga", "s"), "b": ("db", "gb", "s"), "dummy": (rail, rail, rail)}

    layout_rows, devices = [], []
    for row_index, roles in enumerate(placed):
        row = ["dummy"] * dummies + roles + ["dummy"] * dummies
        layout_rows.append(row)
        for index, role in enumerate(row):
            name = f"{'r' if device == 'rppd' else 'm'}{row_index}_{index}"
            nets = terminals[role]
            if device == "rppd":
                devices.append({"name": name, "role": role, "row": row_index, "p": nets[0], "n": nets[1], "b": rail})
            else:
                devices.append({"name": name, "role": role, "row": row_index,
                                "d": nets[0], "g": nets[1], "s": nets[2], "b": rail})

    return {
        "primitive": "pair", "cell": cell, "kit": kit,
        "model": model, "pcell": pcell, "device": device, "type": kind,
        "w": width, "l": body, "fingers": fingers, "dummies": dummies,
        "pattern": pattern, "rows": layout_rows, "ring": ring,
        "ports": ports, "rail": rail, "devices": devices,
    }
