# ----------------------------------------------------------------------
# placement.py   unit grid of a two-capacitor array
# ----------------------------------------------------------------------

import math


def core_shape(units):
    """Rows and columns of the smallest near-square grid that holds the units."""
    columns = math.ceil(math.sqrt(units))
    return math.ceil(units / columns), columns


def placement(counts, rows, columns, centroid):
    """Core grid of net names (None for a filler), row 0 at the bottom.

    counts maps each net to its units, the larger group first. With centroid placement
    the smaller group grows from the centre and the fillers from the corners, each in
    mirrored pairs, so both groups share the array's centroid.
    """
    nets = list(counts)
    majority = max(nets, key=lambda net: (counts[net], -nets.index(net)))
    minority = next((net for net in nets if net != majority), None)
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    fillers = rows * columns - sum(counts.values())
    grid = [[None] * columns for _ in range(rows)]

    if not centroid:
        order = [net for net in nets for _ in range(counts[net])] + [None] * fillers
        for (row, column), net in zip(cells, order):
            grid[row][column] = net
        return grid

    centre = ((rows - 1) / 2, (columns - 1) / 2)
    near = sorted(cells, key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    taken = {}
    groups = [(None, fillers, near[::-1])]
    if minority is not None:
        groups.insert(0, (minority, counts[minority], near))
    for net, wanted, pool in groups:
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
