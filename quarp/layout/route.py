# ----------------------------------------------------------------------
# route.py   drawing of a shielded route
# ----------------------------------------------------------------------

from .shapes import Canvas


def draw(layout, plan):
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)
    for shape in plan["shapes"]:
        canvas.box(shape["layer"], *shape["box"])
    for label in plan["labels"]:
        canvas.label(label["layer"], label["net"], label["x"], label["y"])
    return top
