# ----------------------------------------------------------------------
# shields.py   shield wires, planes and ties of a route
# ----------------------------------------------------------------------

import klayout.db as db

from ..prims.route import METALS, VIAS
from .rings import number


def cut_between(low, high):
    """The cut layer that joins two neighbouring metals, or None."""
    first, second = sorted((METALS.index(low), METALS.index(high)))
    return VIAS[first] if second == first + 1 else None


def bands(metal, x0, x1):
    """(low, high) ranges of y in which the metal runs unbroken from x0 to x1."""
    if metal.is_empty():
        return []
    extent = metal.bbox()
    window = db.Region(db.Box(x0, extent.bottom, x1, extent.top))
    broken = sorted((piece.bbox().bottom, piece.bbox().top)
                    for piece in (window - metal).decompose_trapezoids_to_region().each())
    found, edge = [], extent.bottom
    for low, high in broken:
        if low > edge:
            found.append((edge, low))
        edge = max(edge, high)
    if extent.top > edge:
        found.append((edge, extent.top))
    return found


def scaled(box, dbu):
    x1, y1, x2, y2 = (round(value / dbu) for value in box)
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# ======================================================================
# Check
# ======================================================================

def check(plan, layers, dbu):
    """Failures of a shielded route: shield wires, planes and their ties."""
    layer, below, above = plan["layer"], plan["below"], plan["above"]
    x0, x1 = (round(value / dbu) for value in plan["span"])
    span = f"x = {number(x0, dbu)}..{number(x1, dbu)}"
    label = next(item for item in plan["labels"] if item["net"] == "sig")
    point = db.Point(round(label["x"] / dbu), round(label["y"] / dbu))

    metal = layers[layer]
    signal = db.Region([polygon for polygon in metal.each_merged() if polygon.inside(point)])
    if signal.is_empty():
        return [f"no {layer} signal wire at the sig label ({label['x']:g}, {label['y']:g})"]

    # a cut on the signal would join it to a plane
    joined = [f"a {cut} cut lands on the signal wire and joins it to the {plane} plane"
              for plane in (below, above) for cut in [cut_between(layer, plane)]
              if not layers[cut].interacting(signal).is_empty()]

    # signal band and the planned shield wires on each side
    runs = bands(metal, x0, x1)
    own = next(((low, high) for low, high in runs if low <= point.y <= high), None)
    if own is None:
        own = (signal.bbox().bottom, signal.bbox().top)
    planned = {"lower": [], "upper": []}
    for shape in plan["shapes"]:
        if shape.get("kind") == "shield" and shape.get("layer") == layer:
            box = scaled(shape["box"], dbu)
            planned["upper" if box.center().y > point.y else "lower"].append(box)

    failures, wires, outer = joined, {}, {}
    for side in ("lower", "upper"):
        if side == "lower":
            found = sorted(((low, high) for low, high in runs if high <= own[0]), key=lambda run: -run[1])
        else:
            found = sorted(((low, high) for low, high in runs if low >= own[1]), key=lambda run: run[0])
        if planned[side]:
            found = [(low, high) for low, high in found
                     if any(low < box.top and high > box.bottom for box in planned[side])]
        if found:
            low, high = found[0]
            wires[side] = db.Box(x0, low, x1, high)
            outer[side] = low if side == "lower" else high
            if not signal.interacting(db.Region(wires[side])).is_empty():
                failures.append(f"the {side} shield wire touches the signal")
            continue
        if planned[side]:
            outer[side] = min(box.bottom for box in planned[side]) if side == "lower" \
                else max(box.top for box in planned[side])
        if any(not signal.interacting(db.Region(box)).is_empty() for box in planned[side]):
            failures.append(f"the {side} shield wire touches the signal")
        else:
            failures.append(f"no {side} shield wire on {layer} runs unbroken over {span}")

    # planes over the full width of the shields
    if len(outer) < 2:
        return failures
    need = db.Region(db.Box(x0, outer["lower"], x1, outer["upper"]))
    for place, plane in (("below", below), ("above", above)):
        sheet = layers[plane].interacting(need)
        if sheet.is_empty():
            failures.append(f"no {plane} plane {place} the route over {span}")
            continue
        missing = need - sheet
        if not missing.is_empty():
            hole = missing.bbox()
            failures.append(f"the {plane} plane {place} the route leaves x = {number(hole.left, dbu)}.."
                            f"{number(hole.right, dbu)}, y = {number(hole.bottom, dbu)}..{number(hole.top, dbu)} "
                            f"of the shielded width uncovered")

        # ties from each shield wire to the plane
        cut = cut_between(layer, plane)
        for side, box in wires.items():
            wire = metal.interacting(db.Region(box))
            if layers[cut].inside(wire & sheet).is_empty():
                failures.append(f"no {cut} cut ties the {side} shield wire to the {plane} plane")
    return failures
