# ----------------------------------------------------------------------
# test_mirror.py   mirror plans: placement, rings, nets
# ----------------------------------------------------------------------

import pytest

from quarp.kit import QuarpError
from quarp.prims import mirror
from quarp.prims.common import spread, symmetric


def centroid(row, role):
    places = [index for index, name in enumerate(row) if name == role]
    return sum(places) / len(places)


# ======================================================================
# Placement
# ======================================================================

def test_default_row_has_dummies_at_both_ends():
    plan = mirror.plan()
    assert plan["row"][:2] == ["dummy", "dummy"] and plan["row"][-2:] == ["dummy", "dummy"]
    assert plan["row"].count("in") == 1 and plan["row"].count("out") == 4


def test_one_to_four_shares_its_centroid():
    row = mirror.plan(ratio_text="1:4")["row"]
    assert centroid(row, "in") == pytest.approx(centroid(row, "out"))


def test_centroid_pattern_is_a_mirror_image():
    row = mirror.plan(ratio_text="2:2", pattern="centroid")["row"]
    assert row == row[::-1]
    assert centroid(row, "in") == pytest.approx(centroid(row, "out"))


def test_interdigitated_alternates():
    assert spread([2, 2]) == [0, 1, 0, 1]
    assert spread([1, 4]) == [1, 1, 0, 1, 1]


def test_spread_keeps_counts_in_both_orders():
    assert spread([3, 1]).count(0) == 3 and spread([1, 3]).count(0) == 1


def test_centroid_refuses_two_odd_groups():
    with pytest.raises(QuarpError, match="odd"):
        symmetric([1, 3], "ratio 1:3")
    assert symmetric([1, 4], "ratio 1:4") == [1, 1, 0, 1, 1]


# ======================================================================
# Nets
# ======================================================================

def test_dummies_are_shorted_to_the_rail():
    plan = mirror.plan(kind="p", device="hv", ring="ntap", ratio_text="1:1")
    for device in plan["devices"]:
        if device["role"] == "dummy":
            assert {device[terminal] for terminal in "dgsb"} == {"vdd"}
    assert plan["ports"] == ["in", "out", "vdd"]
    assert plan["model"] == "sg13_hv_pmos"


def test_input_side_is_diode_connected():
    plan = mirror.plan()
    inputs = [device for device in plan["devices"] if device["role"] == "in"]
    assert all(device["d"] == "in" and device["g"] == "in" for device in inputs)


def test_ring_must_suit_the_device_type():
    with pytest.raises(QuarpError, match="ring"):
        mirror.plan(kind="n", ring="ntap")
    with pytest.raises(QuarpError, match="ring"):
        mirror.plan(kind="p", ring="ptap")
    assert mirror.plan(kind="p", ring="none")["ring"] == "none"


# ======================================================================
# Sizes
# ======================================================================

@pytest.mark.parametrize("device, kind, least", [("lv", "n", 0.13), ("hv", "n", 0.45), ("hv", "p", 0.40)])
def test_length_just_past_the_minimum(device, kind, least):
    ring = "ptap" if kind == "n" else "ntap"
    assert mirror.plan(device=device, kind=kind, ring=ring, l=least)["l"] == least
    with pytest.raises(QuarpError, match="minimum"):
        mirror.plan(device=device, kind=kind, ring=ring, l=round(least - 0.005, 3))


def test_width_just_past_the_minimum():
    assert mirror.plan(device="hv", w=0.30)["w"] == 0.30
    with pytest.raises(QuarpError, match="minimum"):
        mirror.plan(device="hv", w=0.295)


def test_too_many_units_for_one_row():
    assert len(mirror.plan(ratio_text="16:16", dummies=0)["row"]) == 32
    with pytest.raises(QuarpError, match="32"):
        mirror.plan(ratio_text="16:17")


def test_dummies_out_of_range():
    assert mirror.plan(dummies=8)["dummies"] == 8
    for bad in (-1, 9, "two"):
        with pytest.raises(QuarpError, match="dummies"):
            mirror.plan(dummies=bad)
