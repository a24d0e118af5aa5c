# ----------------------------------------------------------------------
# test_caparray.py   cap array plan, wiring estimate and netlist
# ----------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from quarp.kit import QuarpError
from quarp.netlist.spice import devices, netlist
from quarp.prims import caparray

CASES     = Path(__file__).resolve().parent / "cases"
EXTRACTED = CASES / "caparray_extracted.txt"
COMPACT   = CASES / "caparray_compact_extracted.txt"
CENTRE    = {(2, 2), (2, 3), (3, 2), (3, 3)}
MIDDLE    = {(1, 1), (1, 2), (2, 1), (2, 2)}


@pytest.fixture(scope="module")
def default():
    return caparray.plan(style="shielded")


@pytest.fixture(scope="module")
def compact():
    return caparray.plan()


def magic():
    rows = [line.split() for line in EXTRACTED.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = ["cvco_fF", "cbias_fF", "coupling_fF", "ratio_typ"]
    return {row[0]: dict(zip(names, map(float, row[1:]))) for row in rows}


def ring(plan):
    last_row, last_column = plan["grid"]["rows"] - 1, plan["grid"]["columns"] - 1
    return [unit for unit in plan["units"] if unit["row"] in (0, last_row) or unit["column"] in (0, last_column)]


# ======================================================================
# Shielded style: placement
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
    plan = caparray.plan(centroid=False, style="shielded")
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
    {"style": "dense"},
    {"style": ""},
    {"split_text": "16:0"},
    {"split_text": "0:0"},
    {"split_text": "7:0", "units": 7, "nets": "cvco,cbias"},
    {"split_text": "7:0", "units": 7, "nets": "cloop", "style": "shielded"},
    {"nets": "cvco"},
    {"nets": "cvco,cvco"},
    {"nets": "cvco,vss"},
    {"nets": "Cvco,cbias"},
    {"unit_ff": 400},
    {"unit_ff": 1000, "style": "shielded"},
    {"columns": 0},
    {"columns": "two"},
    {"columns": 4, "style": "shielded"},
    {"edge": False, "style": "shielded"},
])
def test_refused(options):
    with pytest.raises(QuarpError):
        caparray.plan(**options)


def test_limits_accepted():
    assert caparray.plan(units=2, split_text="1:1")["unit_count"] == 2
    assert caparray.plan(units=2, split_text="1:1", style="shielded")["unit_count"] == 2
    assert caparray.unit_side(2.14) >= 1.14
    assert caparray.unit_side(2400) <= 40


def test_smallest_compact_unit():
    # strips of 1.64 um that end 1.04 um inside their MIM need 3.72 um sides: 21.4 fF gives 3.725 um, 21.3 fF 3.715 um
    assert caparray.plan(units=4, split_text="3:1", unit_ff=21.4)["side"] == 3.725
    with pytest.raises(QuarpError, match="3.72 um or more"):
        caparray.plan(units=4, split_text="3:1", unit_ff=21.3)


def test_outline_limit_of_each_style():
    # 16 units of 171 fF (10.625 um) give a 49.98 um compact array, 172 fF (10.655 um) one of 50.1 um
    assert caparray.plan(unit_ff=171)["size_um"] == [49.98, 49.98]
    with pytest.raises(QuarpError, match="50.1 x 50.1 um, over the 50 um that the compact style allows"):
        caparray.plan(unit_ff=172)


# ======================================================================
# Compact style
# ======================================================================

def core_units(plan):
    return [unit for unit in plan["units"] if unit["row"] is not None]


def test_compact_centroid(compact):
    bias = [(unit["row"], unit["column"]) for unit in core_units(compact) if unit["top"] == "cbias"]
    assert len(bias) == 1 and bias[0] in MIDDLE
    assert sum(unit["top"] == "cvco" for unit in core_units(compact)) == 15
    assert compact["ports"] == ["cvco", "cbias", "vss"]


def test_compact_outline_by_hand(compact):
    # four units of 8.11 um, three MIM spaces, an edge strip of 1.64 um a MIM space out, and Metal5 past it
    side = 8.11
    expected = 4 * side + 3 * 0.6 + 2 * (0.6 + 1.64) + 2 * 0.6
    assert compact["side"] == side
    assert compact["size_um"] == [pytest.approx(expected), pytest.approx(expected)]
    assert expected ** 2 < 1600


def test_compact_units_at_mim_spacing(compact):
    core = core_units(compact)
    xs = sorted({unit["x"] for unit in core})
    ys = sorted({unit["y"] for unit in core})
    assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {round(compact["side"] + 0.6, 3)}
    assert {round(b - a, 3) for a, b in zip(ys, ys[1:])} == {round(compact["side"] + 0.6, 3)}

    # the edge strips lie one MIM space outside the core on every side
    edges = {unit["role"]: unit for unit in compact["units"] if unit["role"].startswith("edge_")}
    assert set(edges) == {"edge_south", "edge_north", "edge_west", "edge_east"}
    assert round(xs[0] - (edges["edge_west"]["x"] + edges["edge_west"]["w"]), 3) == 0.6
    assert round(edges["edge_east"]["x"] - (xs[-1] + compact["side"]), 3) == 0.6
    assert round(ys[0] - (edges["edge_south"]["y"] + edges["edge_south"]["l"]), 3) == 0.6
    assert round(edges["edge_north"]["y"] - (ys[-1] + compact["side"]), 3) == 0.6
    assert all(unit["top"] == unit["bottom"] == "vss" for unit in edges.values())


def test_compact_strips_alike(compact):
    sizes = {(round(box[2] - box[0], 3), round(box[3] - box[1], 3))
             for box in (wire["box"] for wire in compact["wires"] if wire["kind"] == "strip")}
    assert sizes == {(1.64, round(compact["side"] - 2 * 1.04, 3))}


def test_compact_joins_each_net(compact):
    links, groups = caparray.compact.bridges(compact["core"]["nets"])
    assert len(groups) == 2
    assert len(links) == 14


def test_compact_refuses_nets_apart():
    with pytest.raises(QuarpError, match="do not touch one another"):
        caparray.plan(split_text="8:8")


def test_compact_fillers_tied_to_the_edge():
    plan = caparray.plan(cell="cloop", units=7, split_text="7:0", nets="cloop")
    fillers = [unit for unit in plan["units"] if unit["role"] == "filler"]
    assert len(fillers) == 2 and all(unit["top"] == "vss" for unit in fillers)
    assert plan["ports"] == ["cloop", "vss"]

    # without the edge a filler is left out
    bare = caparray.plan(cell="cloop", units=7, split_text="7:0", nets="cloop", columns=4, edge=False)
    assert [unit["top"] for unit in bare["units"]] == ["cloop"] * 7
    assert bare["core"]["rows"] == 2


def compact_magic():
    rows = [line.split() for line in COMPACT.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[0]: dict(zip(["cvco_fF", "cbias_fF", "coupling_fF"], map(float, row[1:]))) for row in rows}


@pytest.mark.parametrize("cell, unit_ff", [("cvco_cbias", 100), ("cvco_cbias_u50", 50), ("cvco_cbias_u65", 65),
                                            ("cvco_cbias_u80", 80)])
def test_compact_estimate_against_magic(cell, unit_ff):
    found = compact_magic()[cell]
    hand = caparray.plan(unit_ff=unit_ff)["estimate"]
    assert hand["cvco_fF"] == pytest.approx(found["cvco_fF"], rel=0.25)
    assert hand["cbias_fF"] == pytest.approx(found["cbias_fF"], rel=0.25)
    assert hand["coupling_fF"] == pytest.approx(found["coupling_fF"], abs=0.05)


# ======================================================================
# Magic's netlist, read back
# ======================================================================

def test_extracted_wiring_by_hand():
    text = "X1 cvco vss cap_cmim\nCw0 cbias cvco 4.4e-16\nCw1 cvco vss 2e-15\nCw2 vss cvco 1e-15\nCw3 cbias vss 1e-16\n"
    caps = caparray.extracted(text, ("cvco", "cbias"))
    assert caps["cvco"] == {"cbias": pytest.approx(0.44), "vss": pytest.approx(3.0)}
    assert caps["cbias"] == {"cvco": pytest.approx(0.44), "vss": pytest.approx(0.1)}


@pytest.mark.parametrize("text", ["", "X1 a b cap_cmim\n", "Cw0 cvco vss\n", "Cw0 cvco vss x\n", "Cw0 cvco vss 1e-15 2\n",
                                  "Cw0 cvco vss -1e-15\n", "Cw0 cvco vss 1e-15\n"])
def test_extracted_wiring_garbled(text):
    with pytest.raises(ValueError):
        caparray.extracted(text, ("cvco", "cbias"))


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


def test_compact_spice_devices(compact):
    found = devices(netlist(compact))
    assert len(found) == 20
    assert Counter(nets for _, nets, *_ in found) == {("cvco", "vss"): 15, ("cbias", "vss"): 1, ("vss", "vss"): 4}
    strips = sorted((w, l) for _, nets, w, l, _ in found if nets == ("vss", "vss"))
    long = round(4 * 8.11 + 3 * 0.6, 3)
    assert strips == sorted([(long, 1.64), (long, 1.64), (1.64, long), (1.64, long)])


# ======================================================================
# Routing balance of other splits
# ======================================================================

def test_balance_note_just_past_its_tolerance():
    plan = {"split": [15, 1], "nets": ["cvco", "cbias"], "estimate": {"ratio": 15 * 1.0049}}
    assert caparray.balance_notes(plan) == []
    plan["estimate"]["ratio"] = 15 * 1.0051
    assert "+0.51 %" in caparray.balance_notes(plan)[0]
    plan["estimate"]["ratio"] = 15 * 0.9949
    assert "-0.51 %" in caparray.balance_notes(plan)[0]


def test_default_split_needs_no_note():
    assert caparray.balance_notes(caparray.plan()) == []
    assert caparray.balance_notes(caparray.plan(style="shielded")) == []


MISS = pytest.mark.xfail(strict=True, reason="listed miss quarp:miss:caparray_split_balance in signoff/pending")


@pytest.mark.parametrize("style, split", [
    ("compact", "12:4"),
    pytest.param("compact", "8:8", marks=MISS),
    pytest.param("shielded", "8:8", marks=MISS),
    pytest.param("shielded", "12:4", marks=MISS),
])
def test_other_splits_balance(style, split):
    assert caparray.balance_notes(caparray.plan(split_text=split, style=style)) == []


@pytest.mark.parametrize("split, centre, ratio", [("15:1", "cbias", 15), ("1:15", "cvco", 1 / 15)])
def test_smaller_group_takes_the_centre_in_either_order(split, centre, ratio):
    plan = caparray.plan(split_text=split)
    middle = [(unit["row"], unit["column"]) for unit in core_units(plan) if unit["top"] == centre]
    assert len(middle) == 1 and middle[0] in MIDDLE
    assert plan["estimate"]["ratio"] == pytest.approx(ratio, rel=0.005)
