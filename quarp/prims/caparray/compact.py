# ----------------------------------------------------------------------
# compact.py   units at MIM spacing on one bottom plate
# ----------------------------------------------------------------------

import math
from collections import Counter

from ...kit import QuarpError, rule, snap
from .estimate import RAIL, estimate
from .units import VMIM_ENCLOSURE, VMIM_SIZE, VMIM_SPACE

GAP       = rule("Mim_b")     # MIM to MIM
RIM       = rule("Mim_c")     # Metal5 past every MIM
CLEAR     = rule("Mim_e")     # TopMetal1 to a MIM it does not lie on
STRIP     = rule("TM1_a")
TM1_SPACE = rule("TM1_b")
TV1_OVER  = rule("TV1_d")     # TopMetal1 past a TopVia1 or Vmim

# A strip ends this far inside its MIM, so that a tie lying CLEAR outside the unit
# keeps the TopMetal1 space to it.
END   = snap(TM1_SPACE - CLEAR)
EDGE  = STRIP                 # width of the dummy strips around the core


# ======================================================================
# Joining the units
# ======================================================================

def bridges(grid):
    """Vertical and horizontal links between same-net neighbours that join each net, fillers as the rail.

    Columns are joined first, then rows from the top, so that every column is one strip where it
    can be. Returns the links and the groups that stay apart.
    """
    rows, columns = len(grid), len(grid[0])
    parent = {(row, column): (row, column) for row in range(rows) for column in range(columns)}

    def find(cell):
        while parent[cell] != cell:
            parent[cell] = parent[parent[cell]]
            cell = parent[cell]
        return cell

    def net(cell):
        return grid[cell[0]][cell[1]] or RAIL

    links = []
    pairs = [((row, column), (row + 1, column)) for column in range(columns) for row in range(rows - 1)]
    pairs += [((row, column), (row, column + 1)) for row in reversed(range(rows)) for column in range(columns - 1)]
    for first, second in pairs:
        if net(first) == net(second) and find(first) != find(second):
            parent[find(first)] = find(second)
            links.append((first, second))

    groups = {}
    for cell in parent:
        groups.setdefault(find(cell), []).append(cell)
    return links, list(groups.values())


# ======================================================================
# Geometry
# ======================================================================

def geometry(grid, side, nets, edge):
    """MIMs, Vmim and TopVia1 cuts, TopMetal1 and the Metal5 plate of a compact array, in um."""
    rows, columns = len(grid), len(grid[0])
    pitch = snap(side + GAP)
    ring = snap(GAP + EDGE) if edge else 0.0
    left = bottom = snap(RIM + ring)
    width = snap(columns * side + (columns - 1) * GAP)
    height = snap(rows * side + (rows - 1) * GAP)
    right, top = snap(left + width), snap(bottom + height)
    half = STRIP / 2

    # one offset on the grid from a unit's corner to its middle, so that strips and links meet exactly
    middle_of = snap(side / 2)

    mims, vmims, vias, wires, units = [], [], [], [], []

    def add(net, kind, x1, y1, x2, y2):
        wires.append({"net": net, "kind": kind, "box": [snap(min(x1, x2)), snap(min(y1, y2)),
                                                         snap(max(x1, x2)), snap(max(y1, y2))]})

    def vmim(x, y):
        vmims.append([snap(x - VMIM_SIZE / 2), snap(y - VMIM_SIZE / 2), snap(x + VMIM_SIZE / 2), snap(y + VMIM_SIZE / 2)])

    def origin(row, column):
        return snap(left + column * pitch), snap(bottom + row * pitch)

    # units: MIM, a column of Vmim cuts and one TopMetal1 strip down the middle; the strip must be
    # as long as it is wide, and keep the TopMetal1 space to a tie beside its unit
    length = snap(side - 2 * END)
    cuts = math.floor((length - 2 * TV1_OVER + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-6)
    least = snap(2 * END + STRIP)
    if side < least - 1e-9 or cuts < 1:
        raise QuarpError(f"a unit of {side:g} um is too small for the compact style, whose strips need "
                         f"units of {least:g} um or more")
    span = cuts * VMIM_SIZE + (cuts - 1) * VMIM_SPACE
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column]
            if net is None and not edge:
                continue
            x, y = origin(row, column)
            centre = snap(x + middle_of)
            mims.append([x, y, snap(x + side), snap(y + side)])
            add(net or RAIL, "strip", centre - half, y + END, centre + half, y + side - END)
            first = y + middle_of - span / 2 + VMIM_SIZE / 2
            for index in range(cuts):
                vmim(centre, first + index * (VMIM_SIZE + VMIM_SPACE))
            units.append({"row": row, "column": column, "role": net or "filler", "top": net or RAIL, "bottom": RAIL,
                          "w": side, "l": side, "x": x, "y": y})

    # links: a strip carried across the gap, or a bar at mid-height from strip to strip
    links, groups = bridges(grid)
    for (row, column), (next_row, next_column) in links:
        net = grid[row][column] or RAIL
        if net == RAIL and not edge:
            continue
        x, y = origin(row, column)
        centre = snap(x + middle_of)
        if next_row != row:
            add(net, "link", centre - half, y + side - END, centre + half, y + side + GAP + END)
        else:
            middle = snap(y + middle_of)
            add(net, "link", centre + half, middle - half, centre + pitch - half, middle + half)
    pieces = Counter(grid[group[0][0]][group[0][1]] for group in groups)
    for net in nets:
        if pieces[net] > 1:
            raise QuarpError(f"the {net} units of this placement do not touch one another, so the compact style "
                             "cannot join them on TopMetal1: choose another split or the shielded style")

    # dummy strips around the core, their plates tied to the bottom plate at the corners
    if edge:
        outer_left, outer_bottom = snap(left - GAP - EDGE), snap(bottom - GAP - EDGE)
        outer_right, outer_top = snap(right + GAP + EDGE), snap(top + GAP + EDGE)
        strips = {
            "south": [left, outer_bottom, right, snap(bottom - GAP)],
            "north": [left, snap(top + GAP), right, outer_top],
            "west": [outer_left, bottom, snap(left - GAP), top],
            "east": [snap(right + GAP), bottom, outer_right, top],
        }
        for name, box in strips.items():
            mims.append(box)
            x1, y1, x2, y2 = box
            units.append({"row": None, "column": None, "role": f"edge_{name}", "top": RAIL, "bottom": RAIL,
                          "w": snap(x2 - x1), "l": snap(y2 - y1), "x": x1, "y": y1})

        # an edge strip too short for two ties a TopMetal1 space apart carries one, corner to corner
        reach = VMIM_ENCLOSURE + VMIM_SIZE + TV1_OVER
        short_row = width < 2 * reach + TM1_SPACE
        short_column = height < 2 * reach + TM1_SPACE
        corners = {("west", "south"): (outer_left, outer_bottom), ("east", "south"): (snap(right + GAP), outer_bottom),
                   ("west", "north"): (outer_left, snap(top + GAP)), ("east", "north"): (snap(right + GAP), snap(top + GAP))}
        for (across, along), (x, y) in corners.items():
            add(RAIL, "tie", x, y, x + EDGE, y + EDGE)
            vias.append([snap(x + EDGE / 2 - VMIM_SIZE / 2), snap(y + EDGE / 2 - VMIM_SIZE / 2),
                         snap(x + EDGE / 2 + VMIM_SIZE / 2), snap(y + EDGE / 2 + VMIM_SIZE / 2)])

            # onto the end of the row strip beside the corner and of the column strip
            row_strip, column_strip = strips[along], strips[across]
            end_x = left + reach if across == "west" else right - reach
            if short_row:
                end_x = right if across == "west" else left
            corner_column = 0 if across == "west" else columns - 1
            corner_row = 0 if along == "south" else rows - 1
            if grid[corner_row][corner_column] is None:
                centre = origin(corner_row, corner_column)[0] + middle_of
                end_x = max(end_x, centre + half) if across == "west" else min(end_x, centre - half)
            add(RAIL, "tie", x + EDGE / 2, row_strip[1], end_x, row_strip[3])
            vmim(left + VMIM_ENCLOSURE + VMIM_SIZE / 2 if across == "west" else right - VMIM_ENCLOSURE - VMIM_SIZE / 2,
                 (row_strip[1] + row_strip[3]) / 2)
            end_y = bottom + reach if along == "south" else top - reach
            if short_column:
                end_y = top if along == "south" else bottom
            add(RAIL, "tie", column_strip[0], y + EDGE / 2, column_strip[2], end_y)
            vmim((column_strip[0] + column_strip[2]) / 2,
                 bottom + VMIM_ENCLOSURE + VMIM_SIZE / 2 if along == "south" else top - VMIM_ENCLOSURE - VMIM_SIZE / 2)

        # fillers reach the nearest row strip straight down or up
        for group in groups:
            row, column = group[0]
            if grid[row][column] is not None:
                continue
            outer = [cell for cell in group if cell[0] in (0, rows - 1)]
            if not outer:
                raise QuarpError("a filler of this placement lies inside the core, where the compact style cannot tie it")
            row, column = min(outer)
            x, y = origin(row, column)
            centre = snap(x + middle_of)
            strip = strips["south" if row == 0 else "north"]
            if row == 0:
                add(RAIL, "link", centre - half, strip[1], centre + half, y + END)
            else:
                add(RAIL, "link", centre - half, y + side - END, centre + half, strip[3])
            if column not in (0, columns - 1):
                vmim(centre, (strip[1] + strip[3]) / 2)
        plane = [snap(outer_left - RIM), snap(outer_bottom - RIM), snap(outer_right + RIM), snap(outer_top + RIM)]
    else:
        plane = [snap(left - RIM), snap(bottom - RIM), snap(right + RIM), snap(top + RIM)]

    # ports on the strip of each net's unit nearest the centre
    labels = []
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    for net in nets:
        row, column = min(((row, column) for row in range(rows) for column in range(columns) if grid[row][column] == net),
                          key=lambda cell: ((cell[0] - middle[0]) ** 2 + (cell[1] - middle[1]) ** 2, cell))
        x, y = origin(row, column)
        labels.append({"net": net, "layer": "TopMetal1", "x": snap(x + middle_of), "y": snap(y + middle_of)})
    labels.append({"net": RAIL, "layer": "Metal5", "x": snap(plane[0] + RIM / 2), "y": snap((plane[1] + plane[3]) / 2)})

    return {"units": units, "mims": mims, "vmims": vmims, "vias": vias, "wires": wires, "plane": plane,
            "labels": labels, "size": [snap(plane[2] - plane[0]), snap(plane[3] - plane[1])]}


def route(grid, side, nets, edge=True):
    """Shapes of the compact array and the estimate of its wiring."""
    shapes = geometry(grid, side, nets, edge)
    found = estimate(shapes["wires"], shapes["mims"], shapes["plane"], shapes["units"], nets)
    return shapes, found, {"edge": edge}
