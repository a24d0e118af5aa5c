# ----------------------------------------------------------------------
# test_netlist.py   Hdl21 and plain SPICE schematics agree
# ----------------------------------------------------------------------

import re

import pytest

from quarp import build
from quarp.netlist import spice
from quarp.prims import caparray, mirror, pair, ring, route

needs_hdl21 = pytest.mark.skipif(build.hdl21_python() is None, reason="the Hdl21 venv is not set up")

PLANS = {
    "mir": lambda: mirror.plan(cell="mir"),
    "mir_hv": lambda: mirror.plan(cell="mir_hv", ratio_text="1:1", device="hv", kind="p", ring="ntap"),
    "mir_odd": lambda: mirror.plan(cell="mir_odd", ratio_text="3:5", w=0.3, l=0.45, device="hv", dummies=1),
    "cvco_cbias": lambda: caparray.plan(),
    "cvco_cbias_shielded": lambda: caparray.plan(cell="cvco_cbias_shielded", style="shielded"),
    "cloop": lambda: caparray.plan(cell="cloop", units=7, split_text="7:0", nets="cloop", columns=4, edge=False),
    "cloop_edge": lambda: caparray.plan(cell="cloop_edge", units=7, split_text="7:0", nets="cloop", unit_ff=65),
    "cap_row": lambda: caparray.plan(cell="cap_row", units=4, split_text="3:1", centroid=False, unit_ff=50),
    "pair_quad": lambda: pair.plan(cell="pair_quad", device="hv", pattern="centroid", rows=2),
    "pair_p": lambda: pair.plan(cell="pair_p", kind="p", ring="ntap", fingers=3),
    "pair_rppd": lambda: pair.plan(cell="pair_rppd", device="rppd", w=0.5, l=10, dummies=1),
}


def test_template_lists_every_unit():
    plan = PLANS["mir"]()
    found = spice.devices(spice.netlist(plan))
    assert len(found) == len(plan["row"])
    assert found[4] == ("sg13_lv_nmos", ("in", "in", "vss", "vss"), 1.0, 4.0, 1)


@needs_hdl21
@pytest.mark.parametrize("name", sorted(PLANS))
def test_both_writers_give_the_same_devices(tmp_path, name):
    plan = PLANS[name]()
    assert build.write_schematic(plan, tmp_path / "h.spice", "hdl21") == "hdl21"
    assert build.write_schematic(plan, tmp_path / "s.spice", "spice") == "spice"
    assert spice.devices((tmp_path / "h.spice").read_text()) == spice.devices((tmp_path / "s.spice").read_text())


def test_device_reader_sees_a_changed_size():
    text = spice.netlist(PLANS["mir"]())
    assert spice.devices(text) != spice.devices(text.replace("l=4u", "l=4.1u", 1))


@pytest.mark.parametrize("text, says", [
    ("", "no instance"),
    (".subckt a x\n.ends\n", "no instance"),
    ("xm1 a b c d sg13_lv_nmos w=1u\n", "no w or l"),
    ("xm1 a b c d sg13_lv_nmos w=1q l=1u\n", "not a number"),
])
def test_device_reader_refuses_garbled_input(text, says):
    with pytest.raises(ValueError, match=says):
        spice.devices(text)


def test_hdl21_asked_for_but_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "hdl21_python", lambda: None)
    with pytest.raises(build.QuarpError, match="Hdl21"):
        build.write_schematic(PLANS["mir"](), tmp_path / "h.spice", "hdl21")


def test_rppd_template_line():
    found = spice.devices(spice.netlist(PLANS["pair_rppd"]()))
    assert found[1] == ("rppd", ("a1", "a2", "vss"), 0.5, 10.0, 1)
    assert found[0] == ("rppd", ("vss", "vss", "vss"), 0.5, 10.0, 1)


@needs_hdl21
@pytest.mark.parametrize("plan", [ring.plan(kind="ntap"), route.plan(aggressors=True)], ids=["ring", "route"])
def test_deviceless_cells_keep_their_ports_in_both_writers(tmp_path, plan):
    for writer in ("hdl21", "spice"):
        text = (tmp_path / f"{writer}.spice")
        build.write_schematic(plan, text, writer)
        words = re.sub(r"\n\+", " ", text.read_text()).split()
        start = [word.lower() for word in words].index(".subckt")
        assert words[start + 1] == plan["cell"]
        assert words[start + 2:start + 2 + len(plan["ports"])] == plan["ports"]
        assert not [line for line in text.read_text().splitlines() if line.lower().startswith("x")]
