# ----------------------------------------------------------------------
# test_latchup.py   every part of a cell's Activ within the kit's latch-up distance of a tap
# ----------------------------------------------------------------------

import json

import pya
import pytest

from quarp.cli import main
from quarp.kit import rule
from quarp.layout.shapes import Canvas, beyond_latchup

REACH = rule("LU_b")


def cell_with(boxes):
    """A cell of (layer name, x1, y1, x2, y2) boxes in um."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    canvas = Canvas(layout, cell)
    for name, *box in boxes:
        canvas.box(name, *box)
    return layout, cell


def ptap_at(x):
    """A 0.5 um ptap bar whose right edge is at x, with its pSD."""
    return [("Activ", x - 0.5, 0, x, 1), ("pSD", x - 0.53, -0.03, x + 0.03, 1.03)]


@pytest.mark.parametrize("far, flagged", [(REACH - 0.01, False), (REACH, False), (REACH + 0.01, True)])
def test_nmos_activ_reaches_past_the_ptap_by_its_far_end(far, flagged):
    # the Activ begins 1 um from the tap, so only its far end can lie beyond the reach
    layout, cell = cell_with(ptap_at(0) + [("Activ", 1.0, 0, far, 1)])
    beyond = beyond_latchup(layout, cell, "ptap")
    assert beyond.is_empty() != flagged
    if flagged:
        box = beyond.bbox().to_dtype(layout.dbu)
        assert box.left == pytest.approx(REACH) and box.right == pytest.approx(far)


@pytest.mark.parametrize("order", ["near left", "near right"])
def test_only_the_far_device_is_flagged_in_either_order(order):
    near, far = (1.0, 5.0), (REACH + 2, REACH + 6)
    left, right = (near, far) if order == "near left" else (far, near)
    # the tap sits at x = 0 and the devices lie to its right, so the far one is beyond the reach
    layout, cell = cell_with(ptap_at(0) + [("Activ", left[0], 0, left[1], 1), ("Activ", right[0] + 6, 0, right[1] + 6, 1)])
    beyond = beyond_latchup(layout, cell, "ptap")
    box = beyond.bbox().to_dtype(layout.dbu)
    assert beyond.count() == 1
    assert box.right == pytest.approx(max(left[1], right[1] + 6))


def test_pmos_activ_needs_an_ntap_in_its_well():
    reach = rule("LU_a")
    well = ("NWell", -1, -1, reach + 3, 2)
    tap = ("Activ", -0.5, 0, 0, 1)
    device = [("Activ", 1, 0, reach + 1, 1), ("pSD", 0.9, -0.1, reach + 1.1, 1.1)]
    layout, cell = cell_with([well, tap] + device)
    beyond = beyond_latchup(layout, cell, "ntap")
    assert beyond.bbox().to_dtype(layout.dbu).left == pytest.approx(reach)
    # a ptap does not tie an NWell: the same cell has no N+ Activ outside its well to judge
    assert beyond_latchup(layout, cell, "ptap").is_empty()


def test_a_cell_without_taps_flags_all_its_activ():
    layout, cell = cell_with([("Activ", 0, 0, 2, 1)])
    assert beyond_latchup(layout, cell, "ptap").area() == 2 * 1 * 1e6


@pytest.mark.parametrize("kind", ["nokit", "", None])
def test_an_unknown_tap_kind_is_refused(kind):
    layout, cell = cell_with(ptap_at(0))
    with pytest.raises(ValueError, match="ptap or ntap"):
        beyond_latchup(layout, cell, kind)


def built(tmp_path, arguments):
    gds = tmp_path / "cell.gds"
    assert main(["prim", *arguments, "--schematic", "spice", "-o", str(gds)]) == 0
    layout = pya.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell(), json.loads(gds.with_suffix(".json").read_text())


def tap_pieces(layout, cell):
    region = pya.Region(cell.begin_shapes_rec(layout.find_layer(1, 0))) & pya.Region(cell.begin_shapes_rec(layout.find_layer(14, 0)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]


def test_a_long_row_without_a_ring_gets_a_bottom_bar(tmp_path):
    # the centroid 2:2 row of eight 4 um units is 45 um long, past twice the reach of its end bars
    layout, cell, plan = built(tmp_path, ["mirror", "--ratio", "2:2", "--pattern", "centroid", "--device", "hv", "--ring", "none"])
    assert beyond_latchup(layout, cell, "ptap").is_empty()
    pieces = tap_pieces(layout, cell)
    assert len(pieces) == 1
    body = cell.dbbox()
    assert pieces[0].width() == pytest.approx(body.width() - 0.06) and pieces[0].bottom == pytest.approx(body.bottom + 0.03)


def test_a_short_row_without_a_ring_keeps_its_end_bars_alone(tmp_path):
    layout, cell, plan = built(tmp_path, ["mirror", "--ratio", "1:1", "--w", "1", "--l", "1", "--dummies", "1", "--ring", "none"])
    assert beyond_latchup(layout, cell, "ptap").is_empty()
    assert len(tap_pieces(layout, cell)) == 2


def test_a_ring_too_wide_and_tall_for_its_middle_is_refused(tmp_path, capsys):
    # 45 um units in a row 69 um long: the middle of the row lies over 20 um from every side of the ring
    gds = tmp_path / "tall.gds"
    assert main(["prim", "mirror", "--ratio", "1:8", "--w", "45", "--l", "4", "--ring", "ptap",
                 "--schematic", "spice", "-o", str(gds)]) != 0
    assert "latch-up distance from the ring" in capsys.readouterr().err
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]
