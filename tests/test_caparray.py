# ----------------------------------------------------------------------
# test_caparray.py   cap array plan, wiring estimate and netlist
# ----------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from quarp.kit import QuarpError
from quarp.netlist.spice import devices, netlist
from quarp.prims import caparray

EXTRACTED = Path(__file__).resolve().parent / "cases" / "caparray_extracted.txt"
CENTRE    = {(2, 2), (2, 3), (3, 2), (3, 3)}


@pytest.fixture(scope="module")
def default():
    return caparray.plan()


def magic():
    rows = [line.split() for line in EXTRACTED.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = ["cvco_fF", "cbias_fF", "coupling_fF", "ratio_typ"]
    return {row[0]: dict(zip(names, map(float, row[1:]))) for row in rows}


def ring(plan):
    last_row, last_column = plan["grid"]["rows"] - 1, plan["grid"]["columns"] - 1
    return [unit for unit in plan["units"] if unit["row"] in (0, last_row) or unit["column"] in (0, last_column)]


# ======================================================================
# Placement
# ======================================================================

def test_centroid_placement(default):
    outer = ring(default)
    core = [unit for unit in default["units"] if unit not in outer]
    bias = [(unit["row"], unit["column"]) for unit in core if unit["top"] == "cbias"]
    assert len(bias) == 1 and bias[0] in CENTRE
    assert sum(unit["top"] == "cvco" for unit in core) == 15
    assert len(outer) == 20
    assert all(unit["top"] == unit["bottom"] == "vss" for unit in outer)


def test_plain_row_order():
    plan = caparray.plan(centroid=False)
    core = [unit for unit in plan["units"] if unit not in ring(plan)]
    order = [unit["top"] for unit in sorted(core, key=lambda unit: (unit["row"], unit["column"]))]
    assert order == ["cvco"] * 15 + ["cbias"]


def test_every_stub_alike(default):
    lengths = {round(wire["box"][2] - wire["box"][0], 3) for wire in default["wires"]
               if wire["kind"] == "stub" and wire["net"] == "cvco"}
    assert len(lengths) == 1
    assert default["estimate"]["coupling_fF"] == 0


# ======================================================================
# Refused requests
# ======================================================================

@pytest.mark.parametrize("options", [
    {"split_text": "14:1"},
    {"split_text": "abc"},
    {"split_text": "1:0"},
    {"split_text": "0:4"},
    {"units": 1},
    {"units": 65, "split_text": "64:1"},
    {"units": "many"},
    {"unit_ff": 0},
    {"unit_ff": -100},
    {"unit_ff": "abc"},
    {"unit_ff": float("nan")},
    {"unit_ff": 2.12},
    {"unit_ff": 2410},
    {"kit": "nokit"},
])
def test_refused(options):
    with pytest.raises(QuarpError):
        caparray.plan(**options)


def test_limits_accepted():
    assert caparray.plan(units=2, split_text="1:1")["unit_count"] == 2
    assert caparray.unit_side(2.14) >= 1.14
    assert caparray.unit_side(2400) <= 40


# ======================================================================
# Unit size and the wiring estimate
# ======================================================================

def test_unit_side(default):
    side = caparray.unit_side(100)
    assert side == default["side"]
    assert abs(caparray.unit_cap(side, side) - 100) < 0.1
    assert caparray.plate(side, side) == (0.275, 0.275, 7.835, 7.835)


def test_estimate_against_magic(default):
    found = magic()
    for layout, hand in (("balanced", default["estimate"]), ("uncompensated", default["estimate"]["uncompensated"])):
        for net in ("cvco", "cbias"):
            assert hand[f"{net}_fF"] == pytest.approx(found[layout][f"{net}_fF"], rel=0.03)
        assert hand["coupling_fF"] == pytest.approx(found[layout]["coupling_fF"], abs=0.05)
        assert hand["ratio"] == pytest.approx(found[layout]["ratio_typ"], rel=0.001)

    raw = found["uncompensated"]
    difference = raw["cbias_fF"] - raw["cvco_fF"] / 15
    assert default["estimate"]["uncompensated"]["difference_fF"] == pytest.approx(difference, rel=0.15)
    assert abs(default["estimate"]["difference_fF"]) < 0.05


# ======================================================================
# Netlist
# ======================================================================

def test_spice_devices(default):
    found = devices(netlist(default))
    assert len(found) == 36
    assert {(model, w, l, m) for model, _, w, l, m in found} == {("cap_cmim", 8.11, 8.11, 1)}
    assert Counter(nets for _, nets, *_ in found) == {("cvco", "vss"): 15, ("cbias", "vss"): 1, ("vss", "vss"): 20}


# ======================================================================
# Routing balance of other splits
# ======================================================================

def test_balance_note_just_past_its_tolerance():
    plan = {"split": [15, 1], "estimate": {"ratio": 15 * 1.0049}}
    assert caparray.balance_notes(plan) == []
    plan["estimate"]["ratio"] = 15 * 1.0051
    assert "+0.51 %" in caparray.balance_notes(plan)[0]
    plan["estimate"]["ratio"] = 15 * 0.9949
    assert "-0.51 %" in caparray.balance_notes(plan)[0]


def test_default_split_needs_no_note():
    assert caparray.balance_notes(caparray.plan()) == []


@pytest.mark.xfail(strict=True, reason="listed miss quarp:miss:caparray_split_balance in signoff/pending")
@pytest.mark.parametrize("split", ["8:8", "12:4"])
def test_other_splits_balance(split):
    assert caparray.balance_notes(caparray.plan(split_text=split)) == []
