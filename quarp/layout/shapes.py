# ----------------------------------------------------------------------
# shapes.py   SG13G2 layers, vias, rings and labels
# ----------------------------------------------------------------------

import math

import pya

from quarp.kit import rule

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "PolyRes": (128, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "Metal5.pin": (67, 2),
    "TopMetal1.pin": (126, 2), "TopMetal2.pin": (134, 2), "prBoundary": (189, 4),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
         "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# cut size, spacing and the metal's reach past them, by the kit's rule names
CUTS = {
    "Cont": (rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")),
    "Via1": (rule("V1_a"), rule("V1_b"), rule("V1_c1")),
    "Via2": (rule("Vn_a"), rule("Vn_b"), rule("Vn_c1")),
    "Via3": (rule("Vn_a"), rule("Vn_b"), rule("Vn_c1")),
    "Via4": (rule("Vn_a"), rule("Vn_b"), rule("Vn_c1")),
}
# the kit's latch-up distance from a tap to the Activ it ties: N+ Activ for ptap, P+ Activ in NWell for ntap
LATCHUP = {"ptap": "LU_b", "ntap": "LU_a"}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, name):
        layer, datatype = LAYERS[name] if name in LAYERS else TEXTS[name.split(".")[0]]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def frame(self, name, outer, width):
        """A closed ring of the given width inside the outer box."""
        x1, y1, x2, y2 = outer
        ring = pya.Region(pya.Box(*(round(v / self.dbu) for v in (x1, y1, x2, y2))))
        ring -= pya.Region(pya.Box(*(round(v / self.dbu) for v in (x1 + width, y1 + width, x2 - width, y2 - width))))
        self.cell.shapes(self.index(name)).insert(ring)

    def cuts(self, name, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred, with the rule's enclosure."""
        size, space, enclosure = CUTS[name]
        span_x, span_y = x2 - x1 - 2 * enclosure, y2 - y1 - 2 * enclosure
        count_x = max(1, int((span_x + space) / (size + space) + 1e-6))
        count_y = max(1, int((span_y + space) / (size + space) + 1e-6))
        start_x = (x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = grid(start_x + i * (size + space))
                y = grid(start_y + j * (size + space))
                self.box(name, x, y, x + size, y + size)

    def via(self, low, high, x, y, size=0.3):
        """A via stack from one metal to another, centred on (x, y), with square pads.

        Pads on the metals between the two ends carry nothing else, so they are
        grown to the kit's minimum metal area.
        """
        first, last = STACK.index(low), STACK.index(high)
        inner = max(size, math.ceil(math.sqrt(rule("Mn_d")) / 0.01) * 0.01)
        for position, name in enumerate(STACK[first:last + 1], start=first):
            half = (inner if first < position < last else size) / 2
            if name.startswith("Via"):
                self.cuts(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            else:
                self.box(name, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y, pin=None):
        self.cell.shapes(self.index(f"{metal}.text")).insert(pya.DText(text, pya.DTrans(x, y)))
        if pin:
            self.box(f"{metal}.pin", *pin)

    def place(self, child, x, y, mirror=False):
        trans = pya.DCplxTrans(1, 0, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def grid(value, step=0.005):
    return round(round(value / step) * step, 3)


def shapes_of(layout, cell, layer):
    """Boxes of one layer in a cell and its children, in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    walk = cell.begin_shapes_rec(index)
    while not walk.at_end():
        found.append(walk.shape().dbox.transformed(walk.dtrans()))
        walk.next()
    return found


def extent(layout, cell):
    box = cell.dbbox()
    return box.left, box.bottom, box.right, box.top


def row_of_cuts(canvas, axis, low, high, across, size, space):
    """Cuts centred on the line 'across', spread evenly from low to high along x or y, each on the grid."""
    room = high - low
    count = max(1, int((room + space + 0.01) / (size + space + 0.01) + 1e-6))
    pitch = (room - size) / (count - 1) if count > 1 else 0.0
    first = low if count > 1 else (low + high - size) / 2
    for k in range(count):
        along = grid(first + k * pitch)
        side = grid(across - size / 2)
        if axis == "x":
            canvas.box("Cont", along, side, along + size, side + size)
        else:
            canvas.box("Cont", side, along, side + size, along + size)


def beyond_latchup(layout, cell, kind):
    """Parts of the cell's device Activ farther than the kit's latch-up distance from every tap of the kind.

    For ptap the parts are N+ Activ outside NWell and the reach is LU_b; for ntap they are P+ Activ
    inside NWell and the reach is LU_a. The rules speak of every portion of the Activ, so the taps
    are grown by the reach with octagonal corners and what Activ is left outside them is returned,
    as merged polygons in database units.
    """
    if kind not in LATCHUP:
        raise ValueError(f"a tap is ptap or ntap, not {kind!r}")
    found = {}
    for name in ("Activ", "pSD", "NWell"):
        index = layout.find_layer(*LAYERS[name])
        found[name] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        found[name].merge()
    active, implant, well = found["Activ"], found["pSD"], found["NWell"]
    if kind == "ptap":
        taps, parts = (active & implant) - well, active - implant - well
    else:
        taps, parts = (active & well) - implant, active & implant & well
    return parts - taps.sized(round(rule(LATCHUP[kind]) / layout.dbu), 1)


def tap_ring(canvas, inner, kind, width=0.5, closed=True, strip=False):
    """A contacted ptap or ntap ring around the inner box, or its two side bars alone; returns its outer box.

    The contacts run at one even pitch along every side and through the corners, so that no
    stretch of the ring is left with room for a missing contact. Every part of the cell's Activ
    must lie within the kit's latch-up distance of the taps. Side bars alone that leave a part
    beyond it are joined by a bar along the bottom when strip is set, and are refused otherwise.
    """
    x1, y1, x2, y2 = inner
    outer = (grid(x1 - width), grid(y1 - width), grid(x2 + width), grid(y2 + width))
    ox1, oy1, ox2, oy2 = outer
    if closed:
        pieces = [(ox1, oy1, ox2, oy2)]
        canvas.frame("Activ", outer, width)
        canvas.frame("Metal1", outer, width)
    else:
        pieces = [(ox1, oy1, ox1 + width, oy2), (ox2 - width, oy1, ox2, oy2)]
    margin = rule("pSD_c1")

    def draw_pieces(chosen):
        for px1, py1, px2, py2 in chosen:
            if not closed:
                canvas.box("Activ", px1, py1, px2, py2)
                canvas.box("Metal1", px1, py1, px2, py2)
            if kind == "ptap" and closed:
                canvas.frame("pSD", (px1 - margin, py1 - margin, px2 + margin, py2 + margin), width + 2 * margin)
            elif kind == "ptap":
                canvas.box("pSD", px1 - margin, py1 - margin, px2 + margin, py2 + margin)

    draw_pieces(pieces)
    if kind == "ntap":
        canvas.box("NWell", ox1 - 0.31, oy1 - 0.31, ox2 + 0.31, oy2 + 0.31)
    bottom = False
    beyond = beyond_latchup(canvas.layout, canvas.cell, kind)
    if not beyond.is_empty() and not closed and strip:
        bottom = True
        draw_pieces([(ox1, oy1, ox2, oy1 + width)])
        beyond = beyond_latchup(canvas.layout, canvas.cell, kind)
    if not beyond.is_empty():
        box = beyond.bbox().to_dtype(canvas.dbu)
        reach = rule(LATCHUP[kind])
        shape = "ring" if closed else ("side bars and bottom bar" if bottom else "tap bars at its ends")
        advice = "" if closed or bottom else "; draw it with a ring"
        raise RuntimeError(f"{beyond.count()} part(s) of the row's Activ, within x = {box.left:.2f}..{box.right:.2f} um, "
                           f"lie beyond the kit's {reach:g} um latch-up distance from the {shape}{advice}")

    # contacts: full rows along the bottom and top, the side columns between them
    size, space = CUTS["Cont"][:2]
    edge = (width - size) / 2
    middle = width / 2
    if closed:
        row_of_cuts(canvas, "x", ox1 + edge, ox2 - edge, oy1 + middle, size, space)
        row_of_cuts(canvas, "x", ox1 + edge, ox2 - edge, oy2 - middle, size, space)
        low, high = oy1 + edge + size + space, oy2 - edge - size - space
    elif bottom:
        row_of_cuts(canvas, "x", ox1 + edge, ox2 - edge, oy1 + middle, size, space)
        low, high = oy1 + edge + size + space, oy2 - edge
    else:
        low, high = oy1 + edge, oy2 - edge
    row_of_cuts(canvas, "y", low, high, ox1 + middle, size, space)
    row_of_cuts(canvas, "y", low, high, ox2 - middle, size, space)
    return outer
