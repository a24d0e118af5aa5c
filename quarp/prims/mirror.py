# ----------------------------------------------------------------------
# mirror.py   current mirror of unit devices with dummies
# ----------------------------------------------------------------------

from ..kit import MIN_L, MIN_W, MODELS, PCELLS, QuarpError, check_kit, snap
from .common import choice, count, length, ratio, spread, symmetric

RINGS = {"n": ("ptap", "none"), "p": ("ntap", "none")}


def plan(cell="mir", ratio_text="1:4", w=1.0, l=4.0, dummies=2, device="lv", kind="n",
         pattern="interdigitated", ring="ptap", kit="ihp-sg13g2"):
    """Devices, nets and the placement row of a mirror, input side first."""
    check_kit(kit)
    device = choice(device, "device family", ("lv", "hv"))
    kind = choice(kind, "device type", ("n", "p"))
    pattern = choice(pattern, "pattern", ("interdigitated", "centroid"))
    ring = choice(ring, "ring", ("ptap", "ntap", "none"))
    if ring not in RINGS[kind]:
        raise QuarpError(f"a {kind}MOS mirror takes the ring {' or '.join(RINGS[kind])}, not {ring}")
    sides = ratio(ratio_text)
    width = snap(length(w, "w", MIN_W[device]))
    gate = snap(length(l, "l", MIN_L[(device, kind)]))
    dummies = count(dummies, "dummies", 0, 8)
    if sum(sides) > 32:
        raise QuarpError(f"ratio {ratio_text} needs {sum(sides)} unit devices, more than the 32 of one row")

    rail = "vss" if kind == "n" else "vdd"
    groups = spread(sides) if pattern == "interdigitated" else symmetric(sides, f"ratio {ratio_text}")
    row = ["dummy"] * dummies + [("in", "out")[group] for group in groups] + ["dummy"] * dummies

    devices = []
    for index, role in enumerate(row):
        drain = rail if role == "dummy" else role
        gate_net = rail if role == "dummy" else "in"
        devices.append({"name": f"m{index}", "role": role, "d": drain, "g": gate_net, "s": rail, "b": rail})

    return {
        "primitive": "mirror", "cell": cell, "kit": kit,
        "model": MODELS[(device, kind)], "pcell": PCELLS[MODELS[(device, kind)]],
        "device": device, "type": kind, "w": width, "l": gate,
        "ratio": list(sides), "dummies": dummies, "pattern": pattern, "ring": ring,
        "ports": ["in", "out", rail], "rail": rail,
        "row": row, "devices": devices,
    }
