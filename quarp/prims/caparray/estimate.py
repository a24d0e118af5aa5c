# ----------------------------------------------------------------------
# estimate.py   TopMetal1 wiring capacitance by Magic's coefficients
# ----------------------------------------------------------------------

import math

from .units import unit_cap

RAIL = "vss"

# Magic's TopMetal1 coefficients in aF (ihp-sg13g2-extract.tech, nominal)
OVER_M5       = 42.708
FRINGE_M5     = 65.859
OVER_SUB      = 5.649
FRINGE_SUB    = 37.383
SIDEWALL      = 162.172
SIDEWALL_GAP  = 0.343
HALO          = 8.0
FRINGE_SHAPE  = 0.6366
FRINGE_REACH  = 0.02


def _fraction(reach, spans):
    """Share of an edge's fringe that lands on the given spans of distance from it."""
    return FRINGE_SHAPE * sum(math.atan(reach * far) - math.atan(reach * near) for near, far in spans if far > near)


def _minus(span, holes):
    """Parts of one interval outside a set of intervals."""
    pieces = [span]
    for low, high in holes:
        pieces = [part for near, far in pieces
                  for part in ((near, min(far, low)), (max(near, high), far)) if part[1] > part[0]]
    return pieces


def wiring(wires, mims, plane, nets):
    """TopMetal1 capacitance of each signal net to the others and to ground, in fF: {net: {other: fF}}.

    Area to Metal5, fringe to Metal5 shielded by the nearest TopMetal1 edge and by MIM, the rest of the
    area and fringe to substrate, and sidewall coupling within Magic's 8 um halo. Magic holds a MIM in
    place of Metal5, so TopMetal1 over a MIM counts to substrate as it does there. Corners are not counted.
    """
    boxes = [(wire["net"], *wire["box"]) for wire in wires]
    found = {net: {} for net in nets}
    reach_m5, reach_sub = OVER_M5 * FRINGE_REACH, OVER_SUB * FRINGE_REACH

    def put(net, other, attofarads):
        found[net][other] = found[net].get(other, 0.0) + attofarads / 1000

    def overlap(a, b):
        return max(0.0, min(a[2], b[2]) - max(a[0], b[0])) * max(0.0, min(a[3], b[3]) - max(a[1], b[1]))

    for net in nets:
        own = [box[1:] for box in boxes if box[0] == net]

        # area over Metal5, and elsewhere to substrate: Magic holds a MIM in place of Metal5
        for box in own:
            over = overlap(box, plane) - sum(overlap(box, mim) for mim in mims)
            put(net, RAIL, OVER_M5 * over)
            put(net, "substrate", OVER_SUB * ((box[2] - box[0]) * (box[3] - box[1]) - over))

        # outer edges: (axis of the edge line, its place, outward sign, span)
        edges = {}
        for x1, y1, x2, y2 in own:
            for axis, place, sign, low, high in (("x", x1, -1, y1, y2), ("x", x2, 1, y1, y2),
                                                 ("y", y1, -1, x1, x2), ("y", y2, 1, x1, x2)):
                covered = []
                for a1, b1, a2, b2 in own:
                    if axis == "x" and a1 <= place + sign * 1e-4 <= a2:
                        covered.append((b1, b2))
                    if axis == "y" and b1 <= place + sign * 1e-4 <= b2:
                        covered.append((a1, a2))
                for part in _minus((low, high), covered):
                    edges.setdefault((axis, place, sign), []).append(part)

        for (axis, place, sign), parts in edges.items():
            for low, high in _merged(parts):
                _edge(net, axis, place, sign, low, high, boxes, mims, plane, put, reach_m5, reach_sub)
    return found


def _merged(parts):
    merged = []
    for low, high in sorted(parts):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _edge(net, axis, place, sign, low, high, boxes, mims, plane, put, reach_m5, reach_sub):
    """Sidewall, fringe and substrate capacitance of one straight piece of a net's outline."""
    def across(box):
        # (near distance, far distance, low, high) of a box seen from the edge
        x1, y1, x2, y2 = box
        if axis == "x":
            near, far, a, b = (x1 - place, x2 - place, y1, y2) if sign > 0 else (place - x2, place - x1, y1, y2)
        else:
            near, far, a, b = (y1 - place, y2 - place, x1, x2) if sign > 0 else (place - y2, place - y1, x1, x2)
        return near, far, a, b

    if axis == "x":
        window = (place, low, place + HALO, high) if sign > 0 else (place - HALO, low, place, high)
    else:
        window = (low, place, high, place + HALO) if sign > 0 else (low, place - HALO, high, place)

    def near_edge(box):
        return box[0] <= window[2] and box[2] >= window[0] and box[1] <= window[3] and box[3] >= window[1]

    facing = []
    for other, *box in boxes:
        if not near_edge(box):
            continue
        near, far, a, b = across(box)
        if -1e-6 <= near < HALO and b > low and a < high:
            facing.append((near, other, a, b))
    shields = [across(mim) for mim in mims if near_edge(mim)]
    shields = [(max(0.0, near), far, a, b) for near, far, a, b in shields if far > 0 and near < HALO and b > low and a < high]
    ground = across(plane)
    marks = {low, high, ground[2], ground[3]}
    marks |= {value for _, _, a, b in facing for value in (a, b)}
    marks |= {value for _, _, a, b in shields for value in (a, b)}
    marks = sorted(value for value in marks if low <= value <= high)

    for start, end in zip(marks, marks[1:]):
        length, middle = end - start, (start + end) / 2
        if length <= 1e-9:
            continue
        seen = [(near, other) for near, other, a, b in facing if a < middle < b]
        blocked = min(seen) if seen else None
        reach = blocked[0] if blocked else HALO
        if blocked and blocked[1] != net:
            put(net, blocked[1], SIDEWALL / (blocked[0] + SIDEWALL_GAP) * length)
        metal = []
        if ground[2] < middle < ground[3]:
            metal = [(max(0.0, ground[0]), min(reach, ground[1]))]
        holes = [(near, far) for near, far, a, b in shields if a < middle < b]
        open_metal = [piece for span in metal for piece in _minus(span, holes)]
        put(net, RAIL, FRINGE_M5 * _fraction(reach_m5, open_metal) * length)
        substrate = (_fraction(reach_sub, [(0.0, reach)]) if blocked else 1.0) - _fraction(reach_sub, open_metal)
        put(net, "substrate", FRINGE_SUB * max(0.0, substrate) * length)


def estimate(wires, mims, plane, units, nets):
    """Hand figures of the wiring on each top plate, and the ratio of the first net to the second at cap_typ.

    units lists the plan's units (their top net and size); nets names the one or two capacitors.
    """
    caps = wiring(wires, mims, plane, nets)
    coupling = 0.0
    if len(nets) == 2:
        first, second = nets
        coupling = (caps[first].get(second, 0.0) + caps[second].get(first, 0.0)) / 2
    ground = {net: sum(value for other, value in caps[net].items() if other not in nets) for net in nets}
    counts = {net: sum(unit["top"] == net for unit in units) for net in nets}
    device = {net: sum(unit_cap(unit["w"], unit["l"]) for unit in units if unit["top"] == net) for net in nets}
    total = {net: device[net] + ground[net] + coupling for net in nets}
    found = {f"{net}_fF": round(ground[net], 3) for net in nets}
    found["coupling_fF"] = round(coupling, 3)
    if len(nets) == 2:
        per_unit = {net: (ground[net] + coupling) / counts[net] for net in nets}
        found["difference_fF"] = round(per_unit[second] - per_unit[first], 3)
        found["ratio"] = round(total[first] / total[second], 5)
    return found


# ======================================================================
# Magic's figures, for comparison
# ======================================================================

def extracted(text, nets):
    """Wiring capacitance in fF of each net in a netlist extracted by Magic: {net: {other: fF}}.

    Only the Cw elements count; a Cw line that does not read as 'Cw<n> a b farads' is an error.
    """
    found = {net: {} for net in nets}
    seen = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("Cw"):
            continue
        try:
            first, second, farads = words[1], words[2], float(words[3])
        except (IndexError, ValueError):
            raise ValueError(f"line {number} is not a wiring capacitor: {line.strip()!r}") from None
        if len(words) != 4 or farads < 0:
            raise ValueError(f"line {number} is not a wiring capacitor: {line.strip()!r}")
        seen = True
        for net, other in ((first, second), (second, first)):
            if net in found:
                found[net][other] = found[net].get(other, 0.0) + farads * 1e15
    if not seen:
        raise ValueError("the netlist holds no wiring capacitor")
    missing = [net for net in nets if not found[net]]
    if missing:
        raise ValueError(f"the netlist holds no wiring on {', '.join(missing)}")
    return found

