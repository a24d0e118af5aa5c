# ----------------------------------------------------------------------
# rings.py   closed, contacted guard rings around devices
# ----------------------------------------------------------------------

import klayout.db as db

from ..kit import rule

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "PolyRes": (128, 0),
}

NEEDS = {"n": "ptap", "p": "ntap", "rppd": "ptap"}
DEVICES = {"n": "nMOS", "p": "pMOS", "rppd": "rppd"}


def gap_limit():
    """Run of ring without a cut, in um, that leaves room for one more contact."""
    return rule("Cnt_a") + 2 * rule("Cnt_b")


# ======================================================================
# Layers and geometry
# ======================================================================

def layer_regions(layout, cell):
    """Merged shapes of every checked layer, flattened, in database units."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found.merge()
        regions[name] = found
    return regions


def number(value, dbu):
    return f"{round(value * dbu, 3):g}"


def where(region, dbu):
    box = region.bbox()
    return f"({number(box.center().x, dbu)}, {number(box.center().y, dbu)})"


def widest_gap(covers, start, stop):
    """Widest stretch of start..stop that no (low, high) cover reaches, as (low, high)."""
    widest, edge = (start, start), start
    for low, high in sorted(covers):
        low = min(low, stop)
        if low - edge > widest[1] - widest[0]:
            widest = (edge, low)
        edge = max(edge, high)
    if stop - edge > widest[1] - widest[0]:
        widest = (edge, stop)
    return widest


# ======================================================================
# Rings and devices
# ======================================================================

class Ring:
    """One merged Activ polygon with a hole."""

    def __init__(self, polygon):
        self.band = db.Region(polygon)
        self.hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        self.enclosed = self.hull - self.band
        self.area = self.hull.area()

    def holds(self, region):
        return (region - self.enclosed).is_empty()

    def kind(self, layers):
        band = self.band
        if (band - layers["pSD"]).is_empty() and (band & layers["NWell"]).is_empty():
            return "ptap"
        if (band - layers["NWell"]).is_empty() and (band & layers["pSD"]).is_empty():
            return "ntap"
        return None


def closed_rings(layers):
    return [Ring(polygon) for polygon in layers["Activ"].each_merged() if polygon.holes()]


def devices(layers):
    """(type, region) of every MOS channel and rppd body."""
    found = []
    for polygon in (layers["GatPoly"] & layers["Activ"]).each_merged():
        channel = db.Region(polygon)
        found.append(("p" if (channel - layers["NWell"]).is_empty() else "n", channel))
    for polygon in layers["PolyRes"].each_merged():
        found.append(("rppd", db.Region(polygon)))
    return found


# ======================================================================
# Contacts
# ======================================================================

def side_gaps(ring, layers, dbu):
    """Failures of the ring's contact rows, one side at a time."""
    limit = round(gap_limit() / dbu)
    cover = ring.band & layers["Metal1"]
    inner = ring.enclosed.bbox()
    covers = {"bottom": [], "top": [], "left": [], "right": []}
    for polygon in layers["Cont"].inside(cover).each():
        cut = polygon.bbox()
        middle = cut.center()
        if middle.y < inner.bottom:
            covers["bottom"].append((cut.left, cut.right))
        if middle.y > inner.top:
            covers["top"].append((cut.left, cut.right))
        if middle.x < inner.left:
            covers["left"].append((cut.bottom, cut.top))
        if middle.x > inner.right:
            covers["right"].append((cut.bottom, cut.top))

    failures = []
    for side, found in covers.items():
        across = side in ("bottom", "top")
        start, stop = (inner.left, inner.right) if across else (inner.bottom, inner.top)
        inside = [(low, high) for low, high in found if high > start and low < stop]
        if not inside:
            failures.append(f"no contacts on the {side} side of the ring")
            continue
        low, high = widest_gap(inside, start, stop)
        if high - low >= limit:
            axis = "x" if across else "y"
            failures.append(f"the {side} side of the ring has {number(high - low, dbu)} um without contacts "
                            f"at {axis} = {number(low, dbu)}..{number(high, dbu)} "
                            f"(one more contact fits in {number(limit, dbu)} um)")
    return failures


# ======================================================================
# Check
# ======================================================================

def check(plan, layers, dbu):
    """Failures of the guard ring a mirror, pair or ring plan asks for."""
    want = plan["ring"]
    rings = closed_rings(layers)
    if not rings:
        return [f"no closed {want} ring: no Activ loop around a hole"]

    failures = []
    if plan["primitive"] == "ring":
        x1, y1, x2, y2 = (round(value / dbu) for value in plan["inner"])
        inner = db.Region(db.Box(x1, y1, x2, y2))
        around = [ring for ring in rings if ring.holds(inner)]
        if not around:
            return [f"no closed ring around the inner box {', '.join(map(str, plan['inner']))}"]
        ring = min(around, key=lambda candidate: candidate.area)
        types = []
    else:
        kind = plan["type"]
        if NEEDS[kind] != want:
            failures.append(f"the plan's ring is {want}, but {DEVICES[kind]} devices need {NEEDS[kind]}")
        parts = devices(layers)
        if not parts:
            failures.append("no devices: no GatPoly over Activ and no PolyRes")
        for other, region in parts:
            if other != kind:
                failures.append(f"{DEVICES[other]} at {where(region, dbu)} in a cell of {DEVICES[kind]} devices")

        # the ring that holds the most devices, innermost first
        ring = max(rings, key=lambda candidate: (sum(candidate.holds(region) for _, region in parts), -candidate.area))
        for other, region in parts:
            if not ring.holds(region):
                failures.append(f"{DEVICES[other]} at {where(region, dbu)} lies outside the ring")
        types = sorted({other for other, region in parts if ring.holds(region)})

    # ring type
    found = ring.kind(layers)
    if found is None:
        failures.append("the ring is neither ptap (Activ under pSD, clear of NWell) "
                        "nor ntap (Activ inside NWell, clear of pSD)")
    else:
        if found != want:
            failures.append(f"the ring is {found}, but the plan asks for {want}")
        for other in types:
            if NEEDS[other] != found:
                failures.append(f"{DEVICES[other]} devices need a {NEEDS[other]} ring, but the ring is {found}")

    # metal loop over the ring
    loop = layers["Metal1"] & ring.band
    if not any(polygon.holes() and (ring.enclosed - db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty()
               for polygon in loop.each_merged()):
        failures.append("the Metal1 over the ring is not a closed loop")

    return failures + side_gaps(ring, layers, dbu)
