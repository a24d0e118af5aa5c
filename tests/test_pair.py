# ----------------------------------------------------------------------
# test_pair.py   pair, ring and route plans
# ----------------------------------------------------------------------

import pytest

from quarp.kit import QuarpError
from quarp.prims import pair, ring, route


def centroid(rows, role):
    places = [(column, row) for row, names in enumerate(rows) for column, name in enumerate(names) if name == role]
    return tuple(sum(axis) / len(places) for axis in zip(*places))


# ======================================================================
# Pair placement
# ======================================================================

def test_interdigitated_alternates_with_dummies():
    rows = pair.plan(fingers=3, dummies=1)["rows"]
    assert rows == [["dummy", "a", "b", "a", "b", "a", "b", "dummy"]]


def test_centroid_row_is_abba():
    rows = pair.plan(fingers=2, pattern="centroid", dummies=2)["rows"]
    assert rows == [["dummy", "dummy", "a", "b", "b", "a", "dummy", "dummy"]]
    assert centroid(rows, "a") == centroid(rows, "b")


def test_quad_is_abba_over_baab():
    rows = pair.plan(fingers=4, pattern="centroid", rows=2, dummies=1)["rows"]
    assert rows == [["dummy", "a", "b", "b", "a", "dummy"], ["dummy", "b", "a", "a", "b", "dummy"]]
    assert centroid(rows, "a") == centroid(rows, "b")


@pytest.mark.parametrize("fingers", [2, 6, 8])
def test_quad_shares_one_centroid_in_x_and_y(fingers):
    rows = pair.plan(fingers=fingers, pattern="centroid", rows=2)["rows"]
    assert centroid(rows, "a") == pytest.approx(centroid(rows, "b"))
    assert sum(row.count("a") for row in rows) == fingers


@pytest.mark.parametrize("options, says", [
    ({"fingers": 3, "pattern": "centroid"}, "even finger count"),
    ({"fingers": 3, "pattern": "centroid", "rows": 2}, "even finger count"),
    ({"rows": 2}, "--pattern centroid"),
    ({"fingers": 0}, "fingers"),
    ({"rows": 3}, "rows"),
    ({"device": "rppd", "w": 0.5, "l": 10, "rows": 2, "pattern": "centroid"}, "one row"),
])
def test_refused_patterns(options, says):
    with pytest.raises(QuarpError, match=says):
        pair.plan(**options)


# ======================================================================
# Pair nets
# ======================================================================

def test_mos_pair_nets_and_dummies():
    plan = pair.plan(kind="p", ring="ntap")
    assert plan["ports"] == ["da", "db", "ga", "gb", "s", "vdd"]
    for device in plan["devices"]:
        expected = {"a": ("da", "ga", "s"), "b": ("db", "gb", "s"), "dummy": ("vdd", "vdd", "vdd")}[device["role"]]
        assert (device["d"], device["g"], device["s"]) == expected and device["b"] == "vdd"


def test_rppd_pair_nets():
    plan = pair.plan(device="rppd", w=0.5, l=10, fingers=2, dummies=1)
    assert plan["ports"] == ["a1", "a2", "b1", "b2", "vss"] and plan["model"] == "rppd"
    ends = {device["role"]: (device["p"], device["n"]) for device in plan["devices"]}
    assert ends == {"a": ("a1", "a2"), "b": ("b1", "b2"), "dummy": ("vss", "vss")}


@pytest.mark.parametrize("options", [{"kind": "n", "ring": "ntap"}, {"kind": "p", "ring": "ptap"},
                                     {"device": "rppd", "w": 0.5, "l": 10, "ring": "ntap"}])
def test_ring_must_suit_the_device(options):
    with pytest.raises(QuarpError, match="ring"):
        pair.plan(**options)


@pytest.mark.parametrize("device, kind, least_w, least_l", [("lv", "n", 0.15, 0.13), ("hv", "n", 0.30, 0.45),
                                                            ("hv", "p", 0.30, 0.40), ("rppd", "n", 0.5, 0.5)])
def test_sizes_just_past_the_minimum(device, kind, least_w, least_l):
    ring_kind = "ntap" if kind == "p" else "ptap"
    plan = pair.plan(device=device, kind=kind, ring=ring_kind, w=least_w, l=least_l)
    assert (plan["w"], plan["l"]) == (least_w, least_l)
    for w, l in ((least_w - 0.005, least_l), (least_w, least_l - 0.005)):
        with pytest.raises(QuarpError, match="minimum"):
            pair.plan(device=device, kind=kind, ring=ring_kind, w=round(w, 3), l=round(l, 3))


# ======================================================================
# Ring and route
# ======================================================================

def test_ring_plan():
    plan = ring.plan(kind="ntap", w=4, h=6)
    assert plan["ports"] == ["vdd"] and plan["inner"] == [0.0, 0.0, 4.0, 6.0]
    assert plan["width"] >= 0.16 + 2 * 0.07


@pytest.mark.parametrize("options, says", [({"w": 0}, "positive"), ({"h": -1}, "positive"),
                                           ({"w": 0.2}, "minimum"), ({"kind": "nwell"}, "ring type")])
def test_ring_refused(options, says):
    with pytest.raises(QuarpError, match=says):
        ring.plan(**options)


def test_route_layers_and_spacing():
    plan = route.plan(layer="Metal3")
    assert (plan["below"], plan["above"]) == ("Metal2", "Metal4")
    signal = next(shape for shape in plan["shapes"] if shape["kind"] == "signal")
    shields = [shape for shape in plan["shapes"] if shape["kind"] == "shield"]
    assert len(shields) == 2
    for shield in shields:
        gap = max(shield["box"][1] - signal["box"][3], signal["box"][1] - shield["box"][3])
        assert gap == pytest.approx(0.21)
        assert (shield["box"][0], shield["box"][2]) == (0.0, 20.0)
    planes = {shape["layer"] for shape in plan["shapes"] if shape["kind"] == "plane"}
    assert planes == {"Metal2", "Metal4"}


def test_route_aggressors_sit_at_minimum_space_outside_the_shields():
    plan = route.plan(aggressors=True)
    shields = sorted(shape["box"] for shape in plan["shapes"] if shape["kind"] == "shield")
    aggressors = sorted(shape["box"] for shape in plan["shapes"] if shape["kind"] == "aggressor")
    assert shields[0][1] - aggressors[0][3] == pytest.approx(0.21)
    assert aggressors[1][1] - shields[1][3] == pytest.approx(0.21)
    crossing = next(shape for shape in plan["shapes"] if shape["kind"] == "crossing")
    assert crossing["layer"] == "Metal5" and plan["ports"] == ["sig", "vss", "vdd"]


@pytest.mark.parametrize("options, says", [
    ({"layer": "Metal1"}, "below"), ({"layer": "TopMetal2"}, "above"), ({"layer": "Poly"}, "not one of"),
    ({"length_um": 0}, "positive"), ({"length_um": -5}, "positive"), ({"width": 0.1}, "minimum"),
    ({"layer": "TopMetal1", "aggressors": True}, "two layers up"), ({"shield": "vdd", "aggressors": True}, "vss"),
    ({"shield": "sig"}, "shield net"),
])
def test_route_refused(options, says):
    with pytest.raises(QuarpError, match=says):
        route.plan(**options)


def test_route_length_just_past_its_minimum():
    assert route.plan(length_um=0.58)["length"] == 0.58
    with pytest.raises(QuarpError, match="minimum"):
        route.plan(length_um=0.575)


@pytest.mark.parametrize("kind, w, h, says", [
    ("ptap", 0.555, 0.56, "pSD.l"), ("ptap", 0.56, 0.555, "pSD.l"),
    ("ntap", 0.21, 0.71, "Act.e"), ("ntap", 0.71, 0.21, "Act.e"), ("ptap", 0.365, 5, "minimum of 0.37"),
])
def test_ring_hole_just_under_the_enclosed_area_rules(kind, w, h, says):
    with pytest.raises(QuarpError, match=says):
        ring.plan(kind=kind, w=w, h=h)


@pytest.mark.parametrize("kind, w, h", [("ptap", 0.56, 0.56), ("ntap", 0.21, 0.72), ("ntap", 0.72, 0.21), ("ptap", 0.37, 5)])
def test_ring_hole_at_the_enclosed_area_rules(kind, w, h):
    assert ring.plan(kind=kind, w=w, h=h)["inner"] == [0.0, 0.0, w, h]


def test_route_wide_lines_keep_the_wide_spacing():
    plan = route.plan(layer="Metal5", length_um=3)
    signal = next(shape["box"] for shape in plan["shapes"] if shape["kind"] == "signal")
    shield = next(shape["box"] for shape in plan["shapes"] if shape["kind"] == "shield" and shape["box"][1] > 0)
    assert plan["shield_width"] > 0.39
    assert shield[1] - signal[3] == pytest.approx(0.24)


def test_route_stack_pad_keeps_the_upper_layer_space_from_its_plane():
    plan = route.plan(layer="Metal5", length_um=3, aggressors=True)
    plane = next(shape["box"] for shape in plan["shapes"] if shape["kind"] == "plane" and shape["layer"] == "TopMetal1")
    pads = [shape["box"] for shape in plan["shapes"] if shape["kind"] == "stack" and shape["layer"] == "TopMetal1"]
    assert len(pads) == 2
    assert min(min(abs(pad[1] - plane[3]), abs(plane[1] - pad[3])) for pad in pads) >= 1.64 - 1e-9
