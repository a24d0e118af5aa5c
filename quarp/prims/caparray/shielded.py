# ----------------------------------------------------------------------
# shielded.py   routing with a grounded wall around every unit
# ----------------------------------------------------------------------

import itertools

from ...kit import GRID, QuarpError, rule, snap
from .estimate import RAIL, estimate
from .units import plate

# TopMetal1 and TopVia1 rules, in um
TM1_WIDTH = rule("TM1_a")
TM1_SPACE = rule("TM1_b")
VIA       = rule("TV1_a")

# shields, stubs and buses, in um
WALL      = TM1_WIDTH
STUB      = TM1_WIDTH
BUS       = TM1_WIDTH
BUS_LIMIT = 12.0
PLANE_RIM = 1.0


# ======================================================================
# Channels
# ======================================================================

def channels(grid, majority, minority):
    """Each unit's stub side and each channel's net. Channel j lies west of grid column j.

    The minority takes as few channels as reach all its units, nearest the centre; every other
    unit stubs to the outer side of the array unless that channel is the minority's.
    """
    rows, columns = len(grid), len(grid[0])
    middle = (columns - 1) / 2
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
# Balanced buses
# ======================================================================

def route(grid, side, nets, majority, minority):
    """Shapes of the shielded array, its buses widened until both nets carry the same wiring per unit."""
    sides, channel_nets = channels(grid, majority, minority)

    def build(widths):
        shapes = geometry(grid, sides, channel_nets, side, widths, majority, minority)
        return shapes, estimate(shapes["wires"], shapes["mims"], shapes["plane"], shapes["units"], nets)

    # the net with less wiring per unit gets wider buses until both carry the same per unit
    widths = dict.fromkeys(nets, BUS)
    shapes, found = build(widths)
    uncompensated = found
    wider = nets[0] if found["difference_fF"] > 0 else nets[1]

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
    extra = {"channels": {str(channel): net for channel, net in sorted(channel_nets.items())}, "bus_widths": widths}
    return shapes, {**found, "uncompensated": uncompensated}, extra
