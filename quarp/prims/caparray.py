# ----------------------------------------------------------------------
# caparray.py   common-centroid cap_cmim unit array
# ----------------------------------------------------------------------

import itertools
import math

from ..kit import CMIM_AREA_FF, CMIM_EDGE_FF, CMIM_MAX_SIDE, CMIM_MIN_SIDE, GRID, QuarpError, check_kit, snap
from .common import count, ratio

NETS = ("cvco", "cbias")
RAIL = "vss"
MAX_UNITS = 64

# TopMetal1 and TopVia1 rules, in um
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
VIA       = 0.42

# shields, stubs and buses, in um
WALL      = TM1_WIDTH
STUB      = TM1_WIDTH
BUS       = TM1_WIDTH
BUS_LIMIT = 12.0
PLANE_RIM = 1.0

# cmim PCell: Vmim cuts, their pitch and the plate's reach past them
VMIM_SIZE      = 0.42
VMIM_PITCH     = 1.26
VMIM_ENCLOSURE = 0.36
PLATE_REACH    = 0.06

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


# ======================================================================
# Units
# ======================================================================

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


# ======================================================================
# Placement
# ======================================================================

def core_shape(units):
    columns = math.ceil(math.sqrt(units))
    return math.ceil(units / columns), columns


def placement(counts, rows, columns, centroid):
    """Core grid of net names (None for a filler), row 0 at the bottom."""
    majority, minority = ("cvco", "cbias") if counts["cvco"] >= counts["cbias"] else ("cbias", "cvco")
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    fillers = rows * columns - sum(counts.values())
    grid = [[None] * columns for _ in range(rows)]

    if not centroid:
        order = ["cvco"] * counts["cvco"] + ["cbias"] * counts["cbias"] + [None] * fillers
        for (row, column), net in zip(cells, order):
            grid[row][column] = net
        return grid

    # minority from the centre and fillers from the corners, each in mirrored pairs
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    near = sorted(cells, key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    taken = {}
    for net, wanted, pool in ((minority, counts[minority], near), (None, fillers, near[::-1])):
        chosen = []
        if wanted % 2:
            chosen.append(next(cell for cell in pool if cell not in taken))
        for cell in pool:
            twin = (rows - 1 - cell[0], columns - 1 - cell[1])
            if len(chosen) + 2 > wanted or {cell, twin} & ({*taken, *chosen}) or twin == cell:
                continue
            chosen += [cell, twin]

        # a pool without free mirrored pairs is finished one cell at a time
        chosen += [cell for cell in pool if cell not in taken and cell not in chosen][:wanted - len(chosen)]
        for cell in chosen:
            taken[cell] = net
    for row, column in cells:
        grid[row][column] = taken.get((row, column), majority)
    return grid


def channels(grid, minority):
    """Each unit's stub side and each channel's net. Channel j lies west of grid column j.

    The minority takes as few channels as reach all its units, nearest the centre; every other
    unit stubs to the outer side of the array unless that channel is the minority's.
    """
    rows, columns = len(grid), len(grid[0])
    middle = (columns - 1) / 2
    majority = next(net for net in NETS if net != minority)
    present = [{grid[row][column] for row in range(rows)} - {None} for column in range(columns)]

    def distance(channel):
        return abs(channel - 1.5 - middle)

    def feasible(chosen):
        for column, found in enumerate(present):
            west, east = column + 1, column + 2
            if minority in found and not {west, east} & chosen:
                return False
            if majority in found and {west, east} <= chosen:
                return False
        return True

    candidates = range(1, columns + 2)
    picked = None
    for size in range(columns + 2):
        options = [set(group) for group in itertools.combinations(candidates, size) if feasible(set(group))]
        if options:
            picked = min(options, key=lambda group: (sum(distance(channel) for channel in group), sorted(group)))
            break
    if picked is None:
        raise QuarpError(f"the {minority} units of this placement cannot all reach a channel of their own: "
                         "choose another split or centroid placement")

    sides, nets = {}, {}
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column]
            if net is None:
                continue
            west, east = column + 1, column + 2
            if net == minority:
                usable = [channel for channel in (west, east) if channel in picked]
                channel = min(usable, key=lambda channel: (distance(channel), channel))
            else:
                channel = west if column <= middle else east
                if channel in picked:
                    channel = east if channel == west else west
            nets[channel] = net
            sides[(row, column)] = "west" if channel == west else "east"
    return sides, nets


# ======================================================================
# Geometry
# ======================================================================

def geometry(grid, sides, nets, side, widths, majority, minority):
    """TopMetal1 shapes, TopVia1 cuts, MIMs and the Metal5 plane of the whole array, in um."""
    rows, columns = len(grid) + 2, len(grid[0]) + 2
    inner = plate(side, side)
    size = snap(inner[2] - inner[0])
    space, wall = TM1_SPACE, WALL

    def width(channel):
        return widths.get(nets.get(channel), BUS)

    # Every plate sits one space inside a grounded wall. Each unit then sees the same
    # surroundings, and neither top plate sees the other.
    plate_x = [space + wall]
    for channel in range(1, columns):
        plate_x.append(snap(plate_x[-1] + size + 2 * (space + wall) + 2 * space + width(channel)))
    pitch_y = snap(size + 2 * space + wall)
    plate_y = [snap(space + wall + row * pitch_y) for row in range(rows)]
    left, right = 0.0, snap(plate_x[-1] + size + space + wall)
    bottom, top = 0.0, snap(plate_y[-1] + size + space + wall)

    wires, vias, mims, units = [], [], [], []

    def add(net, x1, y1, x2, y2, kind):
        wires.append({"net": net, "kind": kind, "box": [snap(x1), snap(y1), snap(x2), snap(y2)]})

    def cut(x, y):
        vias.append([snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2)])

    def bus_x(channel):
        low = plate_x[channel - 1] + size + 2 * space + wall
        return snap(low), snap(low + width(channel))

    # tiles: plates, stubs, walls with their openings
    for row in range(rows):
        for column in range(columns):
            x, y = plate_x[column], plate_y[row]
            core = 0 < row < rows - 1 and 0 < column < columns - 1
            net = grid[row - 1][column - 1] if core else None
            middle = snap(y + size / 2)
            units.append({"row": row, "column": column, "role": net or "dummy", "top": net or RAIL, "bottom": RAIL,
                          "w": side, "l": side, "x": snap(x - inner[0]), "y": snap(y - inner[1]), "plate": list(inner),
                          "stub": sides.get((row - 1, column - 1)) if net else None})
            mims.append((snap(x - inner[0]), snap(y - inner[1]), snap(x - inner[0] + side), snap(y - inner[1] + side)))
            add(net or RAIL, x, y, x + size, y + size, "plate")

            opening = None
            if net:
                stub = sides[(row - 1, column - 1)]
                low, high = bus_x(column if stub == "west" else column + 1)
                if stub == "west":
                    add(net, high, middle - STUB / 2, x, middle + STUB / 2, "stub")
                else:
                    add(net, x + size, middle - STUB / 2, low, middle + STUB / 2, "stub")
                opening = (stub, snap(middle - STUB / 2 - space), snap(middle + STUB / 2 + space))
            else:
                # dummy tab onto the nearest outer wall
                if column == 0 or column == columns - 1:
                    towards = "west" if column == 0 else "east"
                elif row == 0 or row == rows - 1:
                    towards = "south" if row == 0 else "north"
                else:
                    towards = "south"
                if towards == "west":
                    add(RAIL, x - space, middle - STUB / 2, x, middle + STUB / 2, "tab")
                elif towards == "east":
                    add(RAIL, x + size, middle - STUB / 2, x + size + space, middle + STUB / 2, "tab")
                else:
                    centre = snap(x + size / 2)
                    low = y - space if towards == "south" else y + size
                    add(RAIL, centre - STUB / 2, low, centre + STUB / 2, low + space, "tab")

            # side walls between the horizontal walls, split by an opening
            for face, x1 in (("west", x - space - wall), ("east", x + size + space)):
                y1, y2 = y - space, y + size + space
                if opening and opening[0] == face:
                    add(RAIL, x1, y1, x1 + wall, opening[1], "wall")
                    add(RAIL, x1, opening[2], x1 + wall, y2, "wall")
                else:
                    add(RAIL, x1, y1, x1 + wall, y2, "wall")

        # horizontal walls of this row, one a column, with a cut each
        for column in range(columns):
            x = plate_x[column]
            y1 = plate_y[row] - space - wall
            add(RAIL, x - space - wall, y1, x + size + space + wall, y1 + wall, "wall")
            cut(x + size / 2, y1 + wall / 2)
    for column in range(columns):
        x = plate_x[column]
        add(RAIL, x - space - wall, top - wall, x + size + space + wall, top, "wall")
        cut(x + size / 2, top - wall / 2)

    # channels: closed where no route leaves them
    routed = {"top": [], "bottom": []}
    for channel in range(1, columns):
        x1, x2 = snap(plate_x[channel - 1] + size + space + wall), snap(plate_x[channel] - space - wall)
        net = nets.get(channel)
        if net != majority:
            add(RAIL, x1, top - wall, x2, top, "wall")
        if net == majority:
            routed["top"].append(channel)
        if net != minority:
            add(RAIL, x1, bottom, x2, bottom + wall, "wall")
        else:
            routed["bottom"].append(channel)

    # majority buses run the whole channel, minority routes from their top stub down
    for channel in routed["top"]:
        low, high = bus_x(channel)
        add(majority, low, bottom + wall + space, high, top + space, "bus")
    for channel in routed["bottom"]:
        low, high = bus_x(channel)
        stubs = [wire["box"][3] for wire in wires if wire["kind"] == "stub" and wire["net"] == minority
                 and (wire["box"][0] == high or wire["box"][2] == low)]
        add(minority, low, bottom, high, max(stubs), "bus")

    # collector band above the array, closed by a cap wall with the port's opening
    centre = snap((left + right) / 2)
    band = snap(top + space + widths[majority] + space)
    outer = snap(band + wall)
    add(majority, left + wall + space, top + space, right - wall - space, top + space + widths[majority], "collector")
    add(RAIL, left, top, left + wall, outer, "wall")
    add(RAIL, right - wall, top, right, outer, "wall")
    add(RAIL, left + wall, band, centre - STUB / 2 - space, outer, "wall")
    add(RAIL, centre + STUB / 2 + space, band, right - wall, outer, "wall")
    add(majority, centre - STUB / 2, top + space + widths[majority], centre + STUB / 2, outer, "spur")
    for column in range(columns):
        if abs(plate_x[column] + size / 2 - centre) > STUB / 2 + space + VIA:
            cut(plate_x[column] + size / 2, band + wall / 2)
    labels = [{"net": majority, "layer": "TopMetal1", "x": centre, "y": snap(outer - STUB / 2)}]

    # minority: straight out through the bottom, or joined in a band below
    floor = bottom
    if len(routed["bottom"]) > 1:
        floor = snap(bottom - space - widths[minority] - space - wall)
        for wire in wires:
            if wire["net"] == minority and wire["kind"] == "bus":
                wire["box"][1] = snap(bottom - space)
        add(minority, left + wall + space, bottom - space - widths[minority], right - wall - space, bottom - space, "collector")
        add(RAIL, left, floor, left + wall, bottom, "wall")
        add(RAIL, right - wall, floor, right, bottom, "wall")
        add(RAIL, left + wall, floor, centre - STUB / 2 - space, floor + wall, "wall")
        add(RAIL, centre + STUB / 2 + space, floor, right - wall, floor + wall, "wall")
        add(minority, centre - STUB / 2, floor, centre + STUB / 2, bottom - space - widths[minority], "spur")
        for column in range(columns):
            if abs(plate_x[column] + size / 2 - centre) > STUB / 2 + space + VIA:
                cut(plate_x[column] + size / 2, floor + wall / 2)
        labels.append({"net": minority, "layer": "TopMetal1", "x": centre, "y": snap(floor + STUB / 2)})
    elif routed["bottom"]:
        low, high = bus_x(routed["bottom"][0])
        labels.append({"net": minority, "layer": "TopMetal1", "x": snap((low + high) / 2), "y": snap(bottom + STUB / 2)})

    plane = [snap(left - PLANE_RIM), snap(floor - PLANE_RIM), snap(right + PLANE_RIM), snap(outer + PLANE_RIM)]
    labels.append({"net": RAIL, "layer": "Metal5", "x": snap(left - PLANE_RIM / 2), "y": snap((floor + outer) / 2)})
    return {"units": units, "wires": wires, "vias": vias, "mims": mims, "plane": plane, "labels": labels,
            "size": [snap(plane[2] - plane[0]), snap(plane[3] - plane[1])]}


# ======================================================================
# Wiring capacitance by Magic's rules
# ======================================================================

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


def wiring(wires, mims, plane, nets=NETS):
    """TopMetal1 capacitance of each signal net to the others and to ground, in fF: {net: {other: fF}}.

    Area to Metal5, fringe to Metal5 shielded by the nearest TopMetal1 edge and by MIM, the rest of the
    fringe to substrate, and sidewall coupling within Magic's 8 um halo. Corners are not counted.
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

        # area over Metal5 and beyond it, none over the unit's own MIM
        for box in own:
            shielded = sum(overlap(box, mim) for mim in mims)
            over = overlap(box, plane) - shielded
            put(net, RAIL, OVER_M5 * over)
            put(net, "substrate", OVER_SUB * ((box[2] - box[0]) * (box[3] - box[1]) - over - shielded))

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
        substrate = (_fraction(reach_sub, [(0.0, reach)]) if blocked else 1.0) - _fraction(reach_sub, metal)
        put(net, "substrate", FRINGE_SUB * max(0.0, substrate) * length)


def estimate(wires, mims, plane, counts, units_by_net):
    """Hand figures of the wiring on each top plate, and the ratio that they give at cap_typ."""
    caps = wiring(wires, mims, plane)
    coupling = (caps["cvco"].get("cbias", 0.0) + caps["cbias"].get("cvco", 0.0)) / 2
    ground = {net: sum(value for other, value in caps[net].items() if other not in NETS) for net in NETS}
    device = {net: sum(unit_cap(unit["w"], unit["l"]) for unit in units_by_net[net]) for net in NETS}
    total = {net: device[net] + ground[net] + coupling for net in NETS}
    per_unit = {net: (ground[net] + coupling) / counts[net] for net in NETS}
    return {
        "cvco_fF": round(ground["cvco"], 3),
        "cbias_fF": round(ground["cbias"], 3),
        "coupling_fF": round(coupling, 3),
        "difference_fF": round(per_unit["cbias"] - per_unit["cvco"], 3),
        "ratio": round(total["cvco"] / total["cbias"], 5),
    }


# ======================================================================
# Plan
# ======================================================================

def balance_notes(plan, tolerance=0.005):
    """A warning where the routing could not be balanced, from the plan's own estimate."""
    first, second = plan["split"]
    wanted = first / second
    found = plan["estimate"]["ratio"]
    if abs(found / wanted - 1) <= tolerance:
        return []
    return [f"the routing of split {first}:{second} does not balance: the estimated node ratio is {found:.4g} "
            f"against {wanted:.4g}, {100 * (found / wanted - 1):+.2f} %"]


def plan(cell="cvco_cbias", units=16, split_text="15:1", centroid=True, unit_ff=100.0, kit="ihp-sg13g2"):
    """Units, nets, placement and TopMetal1 routing of a two-capacitor unit array."""
    check_kit(kit)
    units = count(units, "units", 2, MAX_UNITS)
    parts = ratio(split_text, "split")
    if sum(parts) != units:
        raise QuarpError(f"split {split_text} adds up to {sum(parts)} units, not the {units} asked for")
    side = unit_side(unit_ff)
    counts = dict(zip(NETS, parts))
    minority = "cbias" if counts["cbias"] <= counts["cvco"] else "cvco"
    majority = "cvco" if minority == "cbias" else "cbias"

    rows, columns = core_shape(units)
    grid = placement(counts, rows, columns, bool(centroid))
    sides, nets = channels(grid, minority)

    def build(widths):
        shapes = geometry(grid, sides, nets, side, widths, majority, minority)
        by_net = {net: [unit for unit in shapes["units"] if unit["top"] == net] for net in NETS}
        return shapes, estimate(shapes["wires"], shapes["mims"], shapes["plane"], counts, by_net)

    # The net with less wiring per unit gets wider buses until both carry the same per unit.
    widths = dict.fromkeys(NETS, BUS)
    shapes, found = build(widths)
    uncompensated = found
    wider = "cvco" if found["difference_fF"] > 0 else "cbias"

    def error(width):
        return build({**widths, wider: width})[1]["difference_fF"]

    # secant steps on a nearly linear error, then the best grid point
    points = [(BUS, found["difference_fF"]), (BUS_LIMIT, error(BUS_LIMIT))]
    if points[0][1] * points[1][1] < 0:
        for _ in range(4):
            (w1, e1), (w2, e2) = points[-2:]
            if abs(e2) < 0.002 or e1 == e2:
                break
            width = min(BUS_LIMIT, max(BUS, snap(w2 - e2 * (w2 - w1) / (e2 - e1))))
            points.append((width, error(width)))
        best = min(points, key=lambda point: abs(point[1]))[0]
        widths[wider] = min((snap(best - GRID), best, snap(best + GRID)), key=lambda width: abs(error(width)))
    elif abs(points[1][1]) < abs(points[0][1]):
        widths[wider] = BUS_LIMIT
    shapes, found = build(widths)

    named = [{"name": f"c{unit['row']}_{unit['column']}", **unit} for unit in shapes["units"]]
    return {
        "primitive": "caparray", "cell": cell, "kit": kit,
        "model": "cap_cmim", "pcell": "cmim",
        "ports": [*NETS, RAIL], "rail": RAIL,
        "split": list(parts), "unit_count": units, "unit_ff": float(unit_ff), "centroid": bool(centroid),
        "side": side, "unit_cap_fF": round(unit_cap(side, side), 3),
        "core": {"rows": rows, "columns": columns, "nets": grid},
        "grid": {"rows": rows + 2, "columns": columns + 2},
        "channels": {str(channel): net for channel, net in sorted(nets.items())},
        "bus_widths": widths,
        "units": named,
        "wires": shapes["wires"], "vias": shapes["vias"], "plane": shapes["plane"], "labels": shapes["labels"],
        "size_um": shapes["size"],
        "estimate": {**found, "uncompensated": uncompensated},
    }
