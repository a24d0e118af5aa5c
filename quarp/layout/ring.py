# ----------------------------------------------------------------------
# ring.py   drawing of a guard ring cell
# ----------------------------------------------------------------------

from .shapes import Canvas, tap_ring


def draw(layout, plan):
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)
    outer = tap_ring(canvas, plan["inner"], plan["ring"], width=plan["width"])
    canvas.label("Metal1", plan["net"], outer[0] + plan["width"] / 2, (outer[1] + outer[3]) / 2)
    return top
