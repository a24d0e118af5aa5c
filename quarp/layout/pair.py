# ----------------------------------------------------------------------
# pair.py   drawing of a matched MOS or rppd pair
# ----------------------------------------------------------------------

import pya

from .shapes import Canvas, grid, shapes_of, tap_ring

GAP     = 0.6      # active to active, or body to body, between units
RAIL_Y  = (-0.70, -0.30)
TRACK   = 0.4      # channel track width
PITCH   = 0.8      # channel track pitch
MARGIN  = 1.0      # drawing to the ring's inner edge
STRAP   = 0.3      # vertical straps of the quad

# channel tracks outward from a row: rail guards on both sides, so that the
# a and b tracks each face one rail track and the other side's track
TRACKS = ("rail", "a", "b", "rail")


def draw(layout, plan):
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)
    row = resistor_row if plan["device"] == "rppd" else mos_row
    unit = _unit(layout, plan)

    # rows in local cells; the upper row of the quad is the lower one mirrored about the last track
    rows = []
    for index, roles in enumerate(plan["rows"]):
        cell = layout.create_cell(f"{plan['cell']}_row{index}")
        rows.append(row(layout, Canvas(layout, cell), unit, plan, index, roles))
    first = rows[0]
    canvas.place(first["cell"], 0, 0)
    if len(rows) == 2:
        mirror_y = first["tracks"][-1]
        top.insert(pya.DCellInstArray(rows[1]["cell"].cell_index(), pya.DCplxTrans(1, 0, True, 0, 2 * mirror_y)))
        _quad_straps(canvas, plan, first, mirror_y)

    # ring, then the rail tracks and dummy bars out to it
    body = top.dbbox()
    inner = (grid(body.left - MARGIN), grid(body.bottom - MARGIN), grid(body.right + MARGIN), grid(body.top + MARGIN))
    kind = plan["ring"] if plan["ring"] != "none" else ("ntap" if plan["type"] == "p" else "ptap")
    outer = tap_ring(canvas, inner, kind, closed=plan["ring"] != "none")
    for shape in first["to_rail"]:
        _out_to_ring(canvas, shape, outer, 1)
    if len(rows) == 2:
        for shape in rows[1]["to_rail"]:
            _out_to_ring(canvas, shape, outer, -1, 2 * mirror_y)

    # labels of the lower row's tracks and buses
    for net, (layer, x, y) in first["labels"].items():
        canvas.label(layer, net, x, y)
    canvas.label("Metal1", plan["rail"], outer[0] + 0.25, (outer[1] + outer[3]) / 2)
    return top


# ======================================================================
# Units
# ======================================================================

def _unit(layout, plan):
    if plan["device"] == "rppd":
        params = {"w": f"{plan['w']}u", "l": f"{plan['l']}u", "b": 0, "ps": "0.18u"}
    else:
        params = {"w": f"{plan['w']}u", "l": f"{plan['l']}u", "ng": 1, "m": 1}
    cell = layout.create_cell(plan["pcell"], "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {plan['pcell']} could not be placed")
    return cell


def _merge_layers(canvas, layout, unit, last, names):
    """Implant, well and marker layers of the units, merged over the row."""
    for name, layer in names:
        for box in shapes_of(layout, unit, layer):
            canvas.box(name, box.left, box.bottom, last + box.right, box.top)


def _tracks(ceiling):
    """Centre heights of the channel tracks above a row."""
    return [grid(ceiling + 0.3 + TRACK / 2 + k * PITCH) for k in range(len(TRACKS))]


def _track_wires(canvas, layer, tracks, left, right):
    """Draws the a and b tracks from left to right; returns the rail tracks, open at both ends for the ring."""
    wires = []
    for role, y in zip(TRACKS, tracks):
        if role == "rail":
            wires.append((layer, None, y - TRACK / 2, None, y + TRACK / 2))
        else:
            canvas.box(layer, left, y - TRACK / 2, right, y + TRACK / 2)
    return wires


# ======================================================================
# MOS row
# ======================================================================

def mos_row(layout, canvas, unit, plan, index, roles):
    width = plan["w"]
    active = max(shapes_of(layout, unit, (1, 0)), key=lambda box: box.width() * box.height())
    poly = shapes_of(layout, unit, (5, 0))[0]
    strips = sorted(shapes_of(layout, unit, (8, 0)), key=lambda box: box.left)
    source, drain = strips[0], strips[-1]
    pitch = grid(active.width() + GAP)
    lanes = [(grid(k * pitch), role) for k, role in enumerate(roles)]
    for x, _ in lanes:
        canvas.place(unit, x, 0)
    last = lanes[-1][0]
    _merge_layers(canvas, layout, unit, last, (("pSD", (14, 0)), ("NWell", (31, 0)), ("ThickGateOx", (44, 0))))

    # channel above the highest of channel, contacts and drain pad
    middle = grid(width / 2)
    ceiling = max(width, source.top, drain.top, middle + 0.15, poly.top)
    tracks = _tracks(ceiling)
    reach = tracks[2] + TRACK / 2 + 0.1
    pad = max(poly.width(), 0.30)

    actives = [x for x, role in lanes if role != "dummy"]
    to_rail = []
    for x, role in lanes:
        px1, px2 = x + poly.left, x + poly.right
        centre = (px1 + px2) / 2
        dx = x + drain.center().x
        canvas.box("Metal1", x + source.left, RAIL_Y[0], x + source.right, source.top)
        if role == "dummy":
            canvas.box("Metal1", x + drain.left, RAIL_Y[0], x + drain.right, drain.top)
            canvas.box("GatPoly", px1, RAIL_Y[0] + 0.08, px2, poly.bottom)
            canvas.box("GatPoly", centre - pad / 2, RAIL_Y[0] + 0.08, centre + pad / 2, RAIL_Y[0] + 0.38)
            canvas.cuts("Cont", centre - 0.15, RAIL_Y[0] + 0.08, centre + 0.15, RAIL_Y[0] + 0.38)
            continue

        # gate poly up through both gate tracks, contacted on its own
        own = tracks[TRACKS.index(role)]
        canvas.box("GatPoly", px1, poly.top, px2, reach)
        canvas.box("GatPoly", centre - pad / 2, own - 0.15, centre + pad / 2, own + 0.15)
        canvas.cuts("Cont", centre - 0.15, own - 0.15, centre + 0.15, own + 0.15)

        # drain riser up through both drain tracks, cut to its own
        canvas.box("Metal1", dx - 0.15, min(middle - 0.15, drain.bottom), dx + 0.15, max(middle + 0.15, drain.top))
        canvas.via("Metal1", "Metal2", dx, middle)
        canvas.box("Metal2", dx - 0.15, middle, dx + 0.15, tracks[2] + 0.15)
        canvas.via("Metal2", "Metal3", dx, own)

    # dummy bars and the source bus along the bottom
    left = actives[0] + poly.left - 0.3
    right = actives[-1] + drain.right + 0.3
    source_bus = (actives[0] + source.left, RAIL_Y[0], actives[-1] + source.right, RAIL_Y[1])
    canvas.box("Metal1", *source_bus)
    to_rail += _dummy_bars(lanes, actives, source.left, drain.right, *RAIL_Y)

    # channel tracks: gates on Metal1, drains on Metal3
    strap = _strap_x(lanes, poly, drain) if len(plan["rows"]) == 2 else None
    if strap:
        left, right = min(left, strap[0] - 0.3), max(right, strap[1] + 0.3)
    to_rail += _track_wires(canvas, "Metal1", tracks, left, right)
    to_rail += _track_wires(canvas, "Metal3", tracks, left, right)

    labels = {}
    if index == 0:
        labels = {
            "ga": ("Metal1", left + 0.2, tracks[1]), "gb": ("Metal1", left + 0.2, tracks[2]),
            "da": ("Metal3", left + 0.2, tracks[1]), "db": ("Metal3", left + 0.2, tracks[2]),
            "s": ("Metal1", source_bus[0] + 0.1, (RAIL_Y[0] + RAIL_Y[1]) / 2),
        }
    return {"cell": canvas.cell, "tracks": tracks, "to_rail": to_rail, "labels": labels,
            "source_x": (actives[0] + source.center().x, actives[-1] + source.center().x), "strap": strap}


def _strap_x(lanes, poly, drain):
    """Strap centres of the quad, beyond the outermost units of the row."""
    first, last = lanes[0][0], lanes[-1][0]
    return grid(first + poly.left - 0.8), grid(last + drain.right + 0.8)


def _quad_straps(canvas, plan, first, mirror_y):
    """Join the quad's two gate tracks and two drain tracks of each side, and its two source buses."""
    tracks = first["tracks"]
    upper = [grid(2 * mirror_y - y) for y in tracks]
    bottom, top = tracks[1] - STRAP / 2, upper[1] + STRAP / 2
    for side, x in zip(("a", "b"), first["strap"]):
        canvas.box("Metal2", x - STRAP / 2, bottom, x + STRAP / 2, top)
        canvas.box("Metal4", x - STRAP / 2, bottom, x + STRAP / 2, top)
        for y in (tracks[TRACKS.index(side)], upper[TRACKS.index(side)]):
            canvas.via("Metal1", "Metal2", x, y)
            canvas.via("Metal3", "Metal4", x, y)

    # source buses of both rows, by Metal4 straps at both ends of the bus
    centre = (RAIL_Y[0] + RAIL_Y[1]) / 2
    for x in first["source_x"]:
        low, high = centre, 2 * mirror_y - centre
        canvas.via("Metal1", "Metal4", x, low)
        canvas.via("Metal1", "Metal4", x, high)
        canvas.box("Metal4", x - STRAP / 2, low - 0.15, x + STRAP / 2, high + 0.15)


# ======================================================================
# rppd row
# ======================================================================

def resistor_row(layout, canvas, unit, plan, index, roles):
    body = shapes_of(layout, unit, (128, 0))[0]
    heads = sorted(shapes_of(layout, unit, (8, 0)), key=lambda box: box.bottom)
    heads = [heads[0], heads[-1]]
    pitch = grid(body.width() + GAP + 0.4)
    lanes = [(grid(k * pitch), role) for k, role in enumerate(roles)]
    for x, _ in lanes:
        canvas.place(unit, x, 0)
    last = lanes[-1][0]
    _merge_layers(canvas, layout, unit, last, (("pSD", (14, 0)), ("SalBlock", (28, 0)), ("EXTBlock", (111, 0))))

    # tracks above the top heads for a1 and b1, and mirrored below the bottom heads for a2 and b2
    above = _tracks(heads[1].top)
    below = [grid(heads[0].bottom - (y - heads[1].top)) for y in above]
    actives = [x for x, role in lanes if role != "dummy"]
    centre = body.center().x
    left = actives[0] + body.left - 0.3
    right = actives[-1] + body.right + 0.3
    to_rail = []
    for x, role in lanes:
        if role == "dummy":
            continue
        cx = x + centre
        for head, tracks, sign in ((heads[1], above, 1), (heads[0], below, -1)):
            hy = head.center().y
            own = tracks[TRACKS.index(role)]
            far = tracks[2] + sign * 0.15
            canvas.via("Metal1", "Metal2", cx, hy)
            canvas.box("Metal2", cx - 0.15, min(hy, far), cx + 0.15, max(hy, far))
            canvas.via("Metal2", "Metal3", cx, own)

    # dummy heads out to the ring on Metal1
    for head in heads:
        to_rail += _dummy_bars(lanes, actives, head.left, head.right, head.bottom, head.top)

    to_rail += _track_wires(canvas, "Metal3", above, left, right)
    to_rail += _track_wires(canvas, "Metal3", below, left, right)
    labels = {
        "a1": ("Metal3", left + 0.2, above[1]), "b1": ("Metal3", left + 0.2, above[2]),
        "a2": ("Metal3", left + 0.2, below[1]), "b2": ("Metal3", left + 0.2, below[2]),
    }
    return {"cell": canvas.cell, "tracks": above, "to_rail": to_rail, "labels": labels}


# ======================================================================
# Rail connections
# ======================================================================

def _dummy_bars(lanes, actives, near, far, y1, y2):
    """Metal1 bars from each end's dummies to the ring, open at the ring's side.

    near and far are the unit's left and right edges of what the bar must reach.
    """
    dummies = [x for x, role in lanes if role == "dummy"]
    low = [x for x in dummies if x < actives[0]]
    high = [x for x in dummies if x > actives[-1]]
    bars = []
    if low:
        bars.append(("Metal1", None, y1, low[-1] + far, y2))
    if high:
        bars.append(("Metal1", high[0] + near, y1, None, y2))
    return bars


def _out_to_ring(canvas, shape, outer, sign, offset=0.0):
    """A rail wire of a row (its open ends marked None) carried out to the ring; Metal3 drops to it by a via stack."""
    layer, x1, y1, x2, y2 = shape
    if sign < 0:
        y1, y2 = offset - y2, offset - y1
    to_left, to_right = x1 is None, x2 is None
    x1 = outer[0] if to_left else x1
    x2 = outer[2] if to_right else x2
    canvas.box(layer, x1, y1, x2, y2)
    if layer == "Metal3":
        middle = (y1 + y2) / 2
        for x in (outer[0] + 0.25, outer[2] - 0.25):
            canvas.via("Metal1", "Metal3", x, middle)
