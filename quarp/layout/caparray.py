# ----------------------------------------------------------------------
# caparray.py   drawing of a cap_cmim unit array
# ----------------------------------------------------------------------

from .shapes import Canvas, shapes_of

TOLERANCE = 0.0005


def draw(layout, plan):
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)

    # shielded: one PCell variant a unit size, its plate where the plan expects it;
    # compact: MIMs drawn as boxes, each with its own column of Vmim cuts under a strip
    if plan["style"] == "shielded":
        variants = {}
        for unit in plan["units"]:
            key = (unit["w"], unit["l"])
            if key not in variants:
                variants[key] = _unit(layout, plan["pcell"], *key, unit["plate"])
            canvas.place(variants[key], unit["x"], unit["y"])
    else:
        for box in plan["mims"]:
            canvas.box("MIM", *box)
        for box in plan["vmims"]:
            canvas.box("Vmim", *box)

    # bottom plates, shields and top-plate routing
    canvas.box("Metal5", *plan["plane"])
    for wire in plan["wires"]:
        if wire["kind"] != "plate":
            canvas.box("TopMetal1", *wire["box"])
    for via in plan["vias"]:
        canvas.box("TopVia1", *via)

    # ports
    for label in plan["labels"]:
        canvas.label(label["layer"], label["net"], label["x"], label["y"])
    return top


def _unit(layout, pcell, w, l, expected):
    unit = layout.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    if unit is None:
        raise RuntimeError(f"the kit's PCell {pcell} could not be placed")
    plates = shapes_of(layout, unit, (126, 0))
    if len(plates) != 1:
        raise RuntimeError(f"the {pcell} PCell of {w:g} x {l:g} um drew {len(plates)} TopMetal1 plates, not one")
    found = (plates[0].left, plates[0].bottom, plates[0].right, plates[0].top)
    if any(abs(a - b) > TOLERANCE for a, b in zip(found, expected)):
        raise RuntimeError(f"the {pcell} PCell of {w:g} x {l:g} um put its plate at {found}, not at {tuple(expected)}")
    return unit
