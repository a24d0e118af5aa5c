# ----------------------------------------------------------------------
# test_checks.py   guard ring and shielded route check
# ----------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from quarp.checks import check, run
from quarp.checks.__main__ import main
from quarp.checks.rings import gap_limit
from quarp.kit import rule

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "PolyRes": (128, 0),
}

# lengths in nm, the database unit
SIZE  = round(rule("Cnt_a") * 1000)
SPACE = round(rule("Cnt_b") * 1000)
LIMIT = SIZE + 2 * SPACE
WIDTH = 500
INNER = db.Box(0, 0, 6000, 6000)


class Sketch:
    """One flat top cell, drawn in nm."""

    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def draw(self, name, *shapes):
        index = self.layout.layer(*LAYERS[name])
        for shape in shapes:
            self.cell.shapes(index).insert(shape)

    def save(self, folder, plan):
        gds = folder / f"{self.cell.name}.gds"
        self.layout.write(str(gds))
        gds.with_suffix(".json").write_text(json.dumps({"cell": self.cell.name, "kit": "ihp-sg13g2", **plan}))
        return gds


def frame(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width))


# ======================================================================
# Drawing
# ======================================================================

def row(start, stop, spaces=None):
    """Left edges of cuts from start to stop, with the spaces given by index widened."""
    spaces = spaces or {}
    edges = [start]
    while edges[-1] + 2 * SIZE + spaces.get(len(edges) - 1, SPACE) <= stop:
        edges.append(edges[-1] + SIZE + spaces.get(len(edges) - 1, SPACE))
    return edges


def ring(sketch, kind="ptap", skip=(), spaces=None, slot=False):
    outer = INNER.enlarged(WIDTH)
    band = frame(outer, WIDTH)
    if slot:
        band -= db.Region(db.Box(outer.right - WIDTH, 3000, outer.right, 3005))
    sketch.draw("Activ", band)
    sketch.draw("Metal1", band)
    if kind == "ptap":
        sketch.draw("pSD", frame(outer.enlarged(30), WIDTH + 60))
    else:
        sketch.draw("NWell", frame(outer.enlarged(310), WIDTH + 620))

    # contacts centred across the ring
    margin = (WIDTH - SIZE) // 2
    low, high = outer.left + margin, outer.right - margin
    for side in ("bottom", "top", "left", "right"):
        if side in skip:
            continue
        across = {"bottom": outer.bottom, "top": outer.top - WIDTH, "left": outer.left, "right": outer.right - WIDTH}[side]
        for edge in row(low, high, spaces if side == "bottom" else None):
            if side in ("bottom", "top"):
                sketch.draw("Cont", db.Box(edge, across + margin, edge + SIZE, across + margin + SIZE))
            else:
                sketch.draw("Cont", db.Box(across + margin, edge, across + margin + SIZE, edge + SIZE))


def device(sketch, kind="n", x=3000, y=3000):
    if kind == "rppd":
        sketch.draw("PolyRes", db.Box(x - 500, y - 1000, x + 500, y + 1000))
        return
    sketch.draw("Activ", db.Box(x - 1000, y - 500, x + 1000, y + 500))
    sketch.draw("GatPoly", db.Box(x - 200, y - 700, x + 200, y + 700))
    if kind == "p":
        sketch.draw("NWell", db.Box(x - 1300, y - 800, x + 1300, y + 800))


def mirror(tmp_path, kind="n", ring_kind="ptap", plan_ring=None, **options):
    sketch = Sketch()
    ring(sketch, ring_kind, **options)
    device(sketch, kind)
    return sketch.save(tmp_path, {"primitive": "mirror", "ring": plan_ring or ring_kind, "type": kind, "w": 1.0})


def um(value):
    return value / 1000


def route(tmp_path, short=0, planes=("Metal2", "Metal4"), cuts=("Via2", "Via3"), slot=False, bridge=False,
          tapped=None):
    """A Metal3 signal along x from 0 to 10 um between shields and planes."""
    sketch = Sketch()
    signal = db.Box(-1000, -100, 11000, 100)
    upper, lower = db.Box(0, 310, 10000, 810), db.Box(0, -810, 10000, -310)
    plane = db.Box(0, -810, 10000, 810)
    ties = [db.Box(x - 95, y - 95, x + 95, y + 95) for x in (500, 5000, 9500) for y in (560, -560)]

    wires = db.Region(signal) + db.Region(db.Box(0, 310, 10000 - short, 810)) + db.Region(lower)
    if slot:
        wires -= db.Region(db.Box(6000, -810, 6005, -310))
    if bridge:
        wires += db.Region(db.Box(4000, 100, 4200, 310))
    sketch.draw("Metal3", wires)
    for name in planes:
        sketch.draw(name, plane)
    for name in cuts:
        sketch.draw(name, *ties)
    if tapped:
        sketch.draw(tapped, db.Box(4905, -95, 5095, 95))

    def shape(layer, kind, box, net="vss"):
        return {"layer": layer, "net": net, "kind": kind, "box": [um(box.left), um(box.bottom), um(box.right), um(box.top)]}

    shapes = [shape("Metal3", "signal", signal, "sig"), shape("Metal3", "shield", upper), shape("Metal3", "shield", lower),
              shape("Metal2", "plane", plane), shape("Metal4", "plane", plane)]
    shapes += [shape(name, "tie", box) for name in ("Via2", "Via3") for box in ties]
    return sketch.save(tmp_path, {
        "primitive": "route", "layer": "Metal3", "below": "Metal2", "above": "Metal4",
        "span": [0.0, 10.0], "width": 0.2, "space": 0.21, "shield_width": 0.5, "shield": "vss",
        "labels": [{"layer": "Metal3", "net": "sig", "x": -0.5, "y": 0.0}], "shapes": shapes,
    })


def fails(gds, *phrases):
    failures = check(gds)
    assert failures, "the check passed"
    for phrase in phrases:
        assert any(phrase in failure for failure in failures), failures
    return failures


# ======================================================================
# Rings
# ======================================================================

@pytest.mark.parametrize("kind, ring_kind", [("n", "ptap"), ("p", "ntap"), ("rppd", "ptap")])
def test_clean_rings_pass(tmp_path, kind, ring_kind):
    assert check(mirror(tmp_path, kind, ring_kind)) == []


def test_empty_ring_passes(tmp_path):
    sketch = Sketch()
    ring(sketch, "ntap")
    assert check(sketch.save(tmp_path, {"primitive": "ring", "ring": "ntap", "inner": [0.5, 0.5, 5.5, 5.5]})) == []


def test_side_without_contacts(tmp_path):
    fails(mirror(tmp_path, skip=("left",)), "no contacts on the left side")


def test_slot_opens_the_ring(tmp_path):
    fails(mirror(tmp_path, slot=True), "no closed ptap ring")


def test_ntap_around_nmos(tmp_path):
    fails(mirror(tmp_path, "n", "ntap", plan_ring="ptap"), "the ring is ntap", "nMOS devices need a ptap ring")


def test_device_outside_the_ring(tmp_path):
    sketch = Sketch()
    ring(sketch)
    device(sketch)
    device(sketch, x=9000)
    gds = sketch.save(tmp_path, {"primitive": "mirror", "ring": "ptap", "type": "n"})
    fails(gds, "nMOS at (9, 3) lies outside the ring")


def test_gap_limit_follows_the_rules():
    assert gap_limit() == pytest.approx(rule("Cnt_a") + 2 * rule("Cnt_b"))


@pytest.mark.parametrize("gap, passes", [(LIMIT - 5, True), (LIMIT, False), (LIMIT + 5, False)])
def test_contact_gap_at_the_limit(tmp_path, gap, passes):
    failures = check(mirror(tmp_path, spaces={6: gap}))
    assert (failures == []) == passes, failures


@pytest.mark.parametrize("spaces", [{3: LIMIT + 5, 10: LIMIT - 5}, {3: LIMIT - 5, 10: LIMIT + 5}])
def test_widest_gap_is_reported(tmp_path, spaces):
    failures = fails(mirror(tmp_path, spaces=spaces), f"bottom side of the ring has {um(LIMIT + 5):g} um")
    assert len(failures) == 1


# ======================================================================
# Shielded routes
# ======================================================================

def test_clean_route_passes(tmp_path):
    assert check(route(tmp_path)) == []


@pytest.mark.parametrize("options, phrase", [
    ({"short": 100}, "no upper shield wire on Metal3 runs unbroken over x = 0..10"),
    ({"slot": True}, "no lower shield wire"),
    ({"bridge": True}, "upper shield wire touches the signal"),
    ({"planes": ("Metal4",)}, "no Metal2 plane below"),
    ({"planes": ("Metal2",)}, "no Metal4 plane above"),
    ({"cuts": ("Via3",)}, "no Via2 cut ties the lower shield wire to the Metal2 plane"),
    ({"tapped": "Via2"}, "a Via2 cut lands on the signal wire and joins it to the Metal2 plane"),
    ({"tapped": "Via3"}, "a Via3 cut lands on the signal wire and joins it to the Metal4 plane"),
])
def test_broken_route_fails(tmp_path, options, phrase):
    fails(route(tmp_path, **options), phrase)


# ======================================================================
# Inputs
# ======================================================================

def without_layout(gds):
    gds.unlink()


def unreadable(gds):
    gds.write_bytes(b"not a stream file")


def without_plan(gds):
    gds.with_suffix(".json").unlink()


def garbled(gds):
    gds.with_suffix(".json").write_text('{"primitive": "mirror", ')


def two_tops(gds):
    sketch = Sketch()
    sketch.layout.create_cell("other")
    ring(sketch)
    sketch.layout.write(str(gds))


def plan_with(**fields):
    def change(gds):
        plan = json.loads(gds.with_suffix(".json").read_text())
        plan.update(fields)
        gds.with_suffix(".json").write_text(json.dumps({key: value for key, value in plan.items() if value is not None}))
    return change


@pytest.mark.parametrize("spoil, phrase", [
    (without_layout, "no layout"),
    (unreadable, "cannot be read"),
    (without_plan, "no plan"),
    (garbled, "cannot be read"),
    (two_tops, "2 top cells"),
    (plan_with(type=None), "no device type"),
    (plan_with(primitive="inductor"), "unknown primitive 'inductor'"),
    (plan_with(cell="mir"), "the plan is for cell 'mir'"),
])
def test_unusable_inputs_fail(tmp_path, spoil, phrase):
    gds = mirror(tmp_path)
    spoil(gds)
    fails(gds, phrase)


@pytest.mark.parametrize("plan", [{"primitive": "caparray"}, {"primitive": "mirror", "ring": "none", "type": "p"}])
def test_not_applicable(tmp_path, plan):
    sketch = Sketch()
    device(sketch, "p")
    outcome = run(sketch.save(tmp_path, plan))
    assert outcome.passed and not outcome.applicable


# ======================================================================
# Command line
# ======================================================================

def test_command_line(tmp_path, capsys):
    good = mirror(tmp_path)
    bad = Sketch("open")
    ring(bad, slot=True)
    bad = bad.save(tmp_path, {"primitive": "ring", "ring": "ptap", "inner": [0, 0, 6, 6]})
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "rings  cell  pass"
    assert lines[-3] == "rings  cell  pass" and lines[-2].startswith("rings  open  FAIL: no closed ptap ring")
    assert lines[-1] == "1 passed, 1 failed"
    assert main([]) == 1
