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

    # the hole must pass the Activ rules, and for ptap those of the pSD frame's own hole
    margin = rule("pSD_c1") if kind == "ptap" else 0.0
    least = max(rule("Act_b"), rule("pSD_b") + 2 * margin if margin else 0.0)
    inner_w = snap(length(w, "w", least, SIDE_LIMIT))
    inner_h = snap(length(h, "h", least, SIDE_LIMIT))
    if inner_w * inner_h < rule("Act_e") - 1e-9:
        raise QuarpError(f"the inner box of {inner_w:g} x {inner_h:g} um is under the kit's minimum enclosed Activ area "
                         f"of {rule('Act_e'):g} um2 (Act.e)")
    if margin and (inner_w - 2 * margin) * (inner_h - 2 * margin) < rule("pSD_l") - 1e-9:
        raise QuarpError(f"the inner box of {inner_w:g} x {inner_h:g} um leaves the pSD frame a hole under the kit's "
                         f"minimum enclosed area of {rule('pSD_l'):g} um2 (pSD.l)")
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
