# ----------------------------------------------------------------------
# route.py   signal wire between grounded shields and planes
# ----------------------------------------------------------------------

import math

from ..kit import QuarpError, check_kit, rule, snap
from .common import choice, length

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# width and space rule names of each metal
METAL_RULES = {"Metal1": ("M1_a", "M1_b"), "TopMetal1": ("TM1_a", "TM1_b"), "TopMetal2": ("TM2_a", "TM2_b")}
# wider spacing of wide lines over a long parallel run: space, width and run rule names
WIDE_RULES = {"Metal1": (("M1_e", "M1_e_w", "M1_e_cr"), ("M1_f", "M1_f_w", "M1_f_cr")),
              "TopMetal1": (), "TopMetal2": ()}
WIDE_METALN = (("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr"))
# size, space and the metal's enclosure of each cut, by rule name
VIA_RULES = {"Via1": ("V1_a", "V1_b", "V1_c1"), "TopVia1": ("TV1_a", "TV1_b", "TV1_d"),
             "TopVia2": ("TV2_a", "TV2_b", "TV2_d")}

EXIT = 1.0           # signal beyond the shielded span at each end
TIE_PITCH = 5.0      # shield-to-plane cuts along each shield wire
MAX_LENGTH = 1000.0


def metal_rules(name):
    width, space = METAL_RULES.get(name, ("Mn_a", "Mn_b"))
    return rule(width), rule(space)


def spacing(name, widths, run):
    """Space between two parallel lines of these widths over this run, wide-line rules included."""
    space = metal_rules(name)[1]
    for value, wide, parallel in WIDE_RULES.get(name, WIDE_METALN):
        if max(widths) >= rule(wide) - 1e-9 and run > rule(parallel):
            space = max(space, rule(value))
    return space


def via_rules(name):
    size, space, enclosure = VIA_RULES.get(name, ("Vn_a", "Vn_b", "Vn_c1"))
    return rule(size), rule(space), rule(enclosure)


def neighbours(layer):
    """(below, above) metals of a signal layer; refuses a layer at either end of the stack."""
    if layer not in METALS:
        raise QuarpError(f"layer {layer!r} is not one of {', '.join(METALS)}")
    index = METALS.index(layer)
    if index == 0:
        raise QuarpError(f"{layer} has no metal below it for the lower shield plane")
    if index == len(METALS) - 1:
        raise QuarpError(f"{layer} has no metal above it for the upper shield plane")
    return METALS[index - 1], METALS[index + 1]


def cut_between(low, high):
    return VIAS[METALS.index(low)]


def pad(*cuts):
    """The smallest metal square that encloses each of these cuts."""
    return snap(max(size + 2 * enclosure for size, _, enclosure in map(via_rules, cuts)))


def square(x, y, size):
    """A cut of the given size centred on (x, y), its corner on the grid."""
    x1, y1 = snap(x - size / 2), snap(y - size / 2)
    return [x1, y1, snap(x1 + size), snap(y1 + size)]


def ties(x1, x2, y, cut):
    """Cuts centred on y, spread along x1..x2 at most TIE_PITCH apart, the first and last at the ends."""
    size, _, enclosure = via_rules(cut)
    start, stop = x1 + enclosure + size / 2, x2 - enclosure - size / 2
    count = max(2, math.ceil((stop - start) / TIE_PITCH) + 1)
    step = (stop - start) / (count - 1)
    return [square(start + k * step, y, size) for k in range(count)]


def plan(cell="route", length_um=20.0, layer="Metal3", shield="vss", width=None, aggressors=False, kit="ihp-sg13g2"):
    """Geometry of a straight shielded route along x, its shielded span from 0 to the length."""
    check_kit(kit)
    below, above = neighbours(layer)
    shield = choice(shield, "shield net", ("vss", "vdd"))
    least = metal_rules(layer)[0]
    signal_width = snap(length(least if width is None else width, "width", least, 10.0))

    # shield wires hold the cuts to both planes, at least two along each
    down, up = cut_between(below, layer), cut_between(layer, above)
    shield_width = max(least, pad(down, up))
    run = snap(length(length_um, "length", 2 * pad(down, up), MAX_LENGTH))
    space = spacing(layer, (signal_width, shield_width), run + 2 * EXIT)
    half = signal_width / 2
    inner = snap(half + space)
    outer = snap(inner + shield_width)

    shapes = [{"layer": layer, "net": "sig", "kind": "signal", "box": [-EXIT, -half, snap(run + EXIT), half]}]
    for sign in (-1, 1):
        y1, y2 = sorted((sign * inner, sign * outer))
        shapes.append({"layer": layer, "net": shield, "kind": "shield", "box": [0.0, y1, run, y2]})
        centre = (y1 + y2) / 2
        shapes += [{"layer": down, "net": shield, "kind": "tie", "box": box} for box in ties(0.0, run, centre, down)]
        shapes += [{"layer": up, "net": shield, "kind": "tie", "box": box} for box in ties(0.0, run, centre, up)]
    shapes.append({"layer": below, "net": shield, "kind": "plane", "box": [0.0, -outer, run, outer]})
    shapes.append({"layer": above, "net": shield, "kind": "plane", "box": [0.0, -outer, run, outer]})
    labels = [{"layer": layer, "net": "sig", "x": -EXIT / 2, "y": 0.0},
              {"layer": layer, "net": shield, "x": run / 2, "y": (inner + outer) / 2}]
    ports = ["sig", shield]

    if aggressors:
        if shield == "vdd":
            raise QuarpError("the aggressors are on vdd, so the test route needs the shield on vss")
        index = METALS.index(above) + 1
        if index >= len(METALS):
            raise QuarpError(f"{layer} has no metal two layers up for the crossing aggressor")
        top = METALS[index]
        stack = cut_between(above, top)
        side = max(least, pad(up, stack))
        top_width = max(metal_rules(top)[0], pad(stack))
        gap = spacing(layer, (shield_width, side), run)
        near, wire_far = snap(outer + gap), snap(outer + gap + side)

        # the stack's pad on the upper layer keeps that layer's space from its plane
        lowest = snap(outer + metal_rules(above)[1])
        centre = max(near, lowest) + side / 2
        far = snap(max(wire_far, centre + side / 2))
        middle = snap(run / 2)
        along = max(side, math.ceil(rule("Mn_d") / side / 0.01) * 0.01)
        for sign in (-1, 1):
            y1, y2 = sorted((sign * near, sign * wire_far))
            shapes.append({"layer": layer, "net": "vdd", "kind": "aggressor", "box": [0.0, y1, run, y2]})
            s1, s2 = sorted((sign * snap(centre - side / 2), sign * snap(centre + side / 2)))
            if far > wire_far:
                stub = sorted((sign * near, sign * far))
                shapes.append({"layer": layer, "net": "vdd", "kind": "stack",
                               "box": [snap(middle - along / 2), stub[0], snap(middle + along / 2), stub[1]]})
            for cut in (up, stack):
                shapes.append({"layer": cut, "net": "vdd", "kind": "stack", "box": square(middle, sign * centre, via_rules(cut)[0])})
            shapes.append({"layer": above, "net": "vdd", "kind": "stack",
                           "box": [snap(middle - along / 2), s1, snap(middle + along / 2), s2]})
        shapes.append({"layer": top, "net": "vdd", "kind": "crossing",
                       "box": [snap(middle - top_width / 2), -far, snap(middle + top_width / 2), far]})
        labels.append({"layer": layer, "net": "vdd", "x": run / 4, "y": (near + wire_far) / 2})
        ports.append("vdd")

    return {
        "primitive": "route", "cell": cell, "kit": kit,
        "layer": layer, "below": below, "above": above, "shield": shield,
        "length": run, "width": signal_width, "space": space, "shield_width": shield_width,
        "span": [0.0, run], "aggressors": bool(aggressors),
        "ports": ports, "rail": shield, "shapes": shapes, "labels": labels,
    }
