# ----------------------------------------------------------------------
# ring.py   closed ptap or ntap guard ring
# ----------------------------------------------------------------------

from ..kit import QuarpError, check_kit, rule, snap
from .common import choice, length

NETS = {"ptap": "vss", "ntap": "vdd"}
SIDE_LIMIT = 400.0


def width():
    """Ring width: one contact with the Activ and Metal1 enclosure on both sides, rounded up."""
    least = rule("Cnt_a") + 2 * max(rule("Cnt_c"), rule("M1_c1"))
    return max(0.5, snap(least))


def plan(cell="ring", kind="ptap", w=10.0, h=10.0, kit="ihp-sg13g2"):
    """A closed, contacted guard ring around an inner box of w by h um."""
    check_kit(kit)
    kind = choice(kind, "ring type", ("ptap", "ntap"))
    least = rule("Act_b")
    inner_w = snap(length(w, "w", least, SIDE_LIMIT))
    inner_h = snap(length(h, "h", least, SIDE_LIMIT))
    net = NETS[kind]
    return {
        "primitive": "ring", "cell": cell, "kit": kit,
        "ring": kind, "net": net, "rail": net, "ports": [net],
        "inner": [0.0, 0.0, inner_w, inner_h], "width": width(),
    }


def suits(kind, ring):
    """Refuses a ring that cannot tie the body of devices of this type."""
    allowed = {"n": ("ptap", "none"), "p": ("ntap", "none"), "rppd": ("ptap", "none")}[kind]
    if ring not in allowed:
        raise QuarpError(f"a {kind if kind == 'rppd' else kind + 'MOS'} device takes the ring "
                         f"{' or '.join(allowed)}, not {ring}")
    return ring
