# ----------------------------------------------------------------------
# mirror.py   drawing of a mirror row with its ring
# ----------------------------------------------------------------------

from .shapes import Canvas, grid, shapes_of, tap_ring

GAP = 0.6          # active to active between units
RAIL_Y = (-0.70, -0.30)
HEAD = 0.44        # poly above or below the channel's end, for its contact


def draw(layout, plan):
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)
    width, gate = plan["w"], plan["l"]
    unit = layout.create_cell(plan["pcell"], "SG13_dev", {"w": f"{width}u", "l": f"{gate}u", "ng": 1, "m": 1})
    if unit is None:
        raise RuntimeError(f"the kit's PCell {plan['pcell']} could not be placed")

    # unit geometry
    active = max(shapes_of(layout, unit, (1, 0)), key=lambda box: box.width() * box.height())
    poly = shapes_of(layout, unit, (5, 0))[0]
    strips = sorted(shapes_of(layout, unit, (8, 0)), key=lambda box: box.left)
    source, drain = strips[0], strips[-1]
    pitch = grid(active.width() + GAP)

    # units, with their implant, well and oxide layers merged over the row
    lanes = []
    for index, device in enumerate(plan["devices"]):
        x = grid(index * pitch)
        canvas.place(unit, x, 0)
        lanes.append((x, device))
    last = lanes[-1][0]
    for name, layer in (("pSD", (14, 0)), ("NWell", (31, 0)), ("ThickGateOx", (44, 0))):
        for box in shapes_of(layout, unit, layer):
            canvas.box(name, box.left, box.bottom, last + box.right, box.top)

    # the buses sit above the highest of channel, contacts and drain pad
    middle = grid(width / 2)
    ceiling = max(width, source.top, drain.top, middle + 0.15)
    gate_top = grid(max(poly.top, ceiling) + HEAD)
    gate_bus = (grid(ceiling + 0.30), grid(ceiling + 0.70))
    in_bus = (grid(ceiling + 1.10), grid(ceiling + 1.50))
    out_bus = (grid(ceiling + 1.90), grid(ceiling + 2.30))
    rail = plan["rail"]

    active_x = [x for x, device in lanes if device["role"] != "dummy"]
    for x, device in lanes:
        px1, px2 = x + poly.left, x + poly.right
        centre = (px1 + px2) / 2
        pad = max(poly.width(), 0.30)
        sx, dx = x + source.center().x, x + drain.center().x

        # source strip down to the rail
        canvas.box("Metal1", x + source.left, RAIL_Y[0], x + source.right, source.top)
        if device["role"] == "dummy":
            canvas.box("Metal1", x + drain.left, RAIL_Y[0], x + drain.right, drain.top)
            canvas.box("GatPoly", px1, RAIL_Y[0] + 0.08, px2, poly.bottom)
            canvas.box("GatPoly", centre - pad / 2, RAIL_Y[0] + 0.08, centre + pad / 2, RAIL_Y[0] + 0.38)
            canvas.cuts("Cont", centre - 0.15, RAIL_Y[0] + 0.08, centre + 0.15, RAIL_Y[0] + 0.38)
            continue

        # gate up to the gate bus
        canvas.box("GatPoly", px1, poly.top, px2, gate_top)
        canvas.box("GatPoly", centre - pad / 2, gate_top - 0.30, centre + pad / 2, gate_top)
        canvas.cuts("Cont", centre - 0.15, gate_top - 0.30, centre + 0.15, gate_top)

        # drain riser to its bus; the input side also meets the gate bus
        bus = in_bus if device["d"] == "in" else out_bus
        canvas.box("Metal1", dx - 0.15, min(middle - 0.15, drain.bottom), dx + 0.15, max(middle + 0.15, drain.top))
        canvas.via("Metal1", "Metal2", dx, middle)
        canvas.box("Metal2", dx - 0.15, middle, dx + 0.15, bus[1])
        canvas.via("Metal2", "Metal3", dx, (bus[0] + bus[1]) / 2)
        if device["d"] == "in":
            canvas.via("Metal1", "Metal2", dx, (gate_bus[0] + gate_bus[1]) / 2)

    # buses
    left = active_x[0] + poly.left - 0.2
    right = active_x[-1] + drain.right + 0.2
    canvas.box("Metal1", left, gate_bus[0], right, gate_bus[1])
    canvas.box("Metal3", left, in_bus[0], right, in_bus[1])
    canvas.box("Metal3", left, out_bus[0], right, out_bus[1])

    # ring or end taps
    body = top.dbbox()
    margin = 1.0
    inner = (grid(body.left - margin), grid(RAIL_Y[0] - margin), grid(body.right + margin), grid(out_bus[1] + margin))
    inner = (inner[0], min(inner[1], grid(body.bottom - margin)), inner[2], max(inner[3], grid(body.top - margin)))
    # without a ring, tap bars at both ends of the row tie the body, and a bar along the bottom
    # joins them where the row is too long for the kit's latch-up distance
    kind = plan["ring"] if plan["ring"] != "none" else ("ptap" if plan["type"] == "n" else "ntap")
    outer = tap_ring(canvas, inner, kind, closed=plan["ring"] != "none", strip=True)
    canvas.box("Metal1", outer[0], RAIL_Y[0], outer[2], RAIL_Y[1])

    # labels
    canvas.label("Metal3", "in", left + 0.2, (in_bus[0] + in_bus[1]) / 2)
    canvas.label("Metal3", "out", left + 0.2, (out_bus[0] + out_bus[1]) / 2)
    canvas.label("Metal1", rail, outer[0] + 0.25, (outer[1] + outer[3]) / 2)
    return top
