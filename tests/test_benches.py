# ----------------------------------------------------------------------
# test_benches.py   bench decks on ideal stand-in cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE  = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
TIGHT   = 1e-3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# ======================================================================
# Runner and stand-in cells
# ======================================================================

class BenchError(Exception):
    pass


def simulate(deck, cells, folder, wanted):
    lines = (BENCHES / deck).read_text().splitlines(keepends=True)
    copy  = folder / deck
    copy.write_text(lines[0] + ".param vdd=1.2\n" + cells + "".join(lines[1:]))

    # -n keeps any .spiceinit, the kit's included, out of the run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-n", copy.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}\n{result.stderr}")

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}\n{result.stderr}")
    return figures


def pair_cell(name, drain, gate, load=(1, 1)):
    rail = "vdd" if name == "pair_p" else "vss"
    sink = "vdd" if name == "pair_p" else "s"
    return (f".subckt {name} da db ga gb s {rail}\n"
            f"cda da {rail} {drain[0]}f\n"
            f"cdb db {rail} {drain[1]}f\n"
            f"cga ga {rail} {gate[0]}f\n"
            f"cgb gb {rail} {gate[1]}f\n"
            f"rda da {sink} {load[0]}meg\n"
            f"rdb db {sink} {load[1]}meg\n"
            f".ends\n")


def rppd_cell(resistance):
    return (".subckt pair_rppd a1 a2 b1 b2 vss\n"
            f"ra a1 a2 {resistance[0]}\n"
            f"rb b1 b2 {resistance[1]}\n"
            ".ends\n")


def route_cell(ground, coupling):
    return (".subckt route_test sig vss vdd\n"
            f"cground sig vss {ground}a\n"
            f"ccouple sig vdd {coupling}a\n"
            "csupply vdd vss 5f\n"
            ".ends\n")


# ======================================================================
# pair.sp
# ======================================================================

# the ac plots lose the omega that the op plot defined

CAPACITANCE = [
    "drain_diff_pct", "gate_diff_pct",
    "pair_cda_ff", "pair_cga_ff", "pair_drain_diff_pct", "pair_gate_diff_pct",
    "pair_p_cda_ff", "pair_p_cga_ff", "pair_p_drain_diff_pct", "pair_p_gate_diff_pct",
]

#  pair drain      pair gate         pair_p drain  pair_p gate   drain %             gate %
BALANCE = [
    ((100, 101),    (50, 50.25),    (200, 203),   (80, 80.2),   (1.0,      1.5),      (0.5,      0.25)),
    ((101, 100),    (50.25, 50),    (203, 200),   (80.2, 80),   (0.990099, 1.477833), (0.497512, 0.249377)),
]


@pytest.mark.parametrize("drain, gate, drain_p, gate_p, drain_pct, gate_pct", BALANCE,
                         ids=["b_larger", "a_larger"])
def test_pair_balance(tmp_path, drain, gate, drain_p, gate_p, drain_pct, gate_pct):
    cells = pair_cell("pair", drain, gate) + pair_cell("pair_p", drain_p, gate_p)
    figures = simulate("pair.sp", cells, tmp_path, CAPACITANCE)

    # pair first, then pair_p
    assert figures["drain_diff_pct"] == pytest.approx(list(drain_pct), rel=TIGHT)
    assert figures["gate_diff_pct"] == pytest.approx(list(gate_pct), rel=TIGHT)

    assert figures["pair_cda_ff"] == pytest.approx([drain[0]], rel=TIGHT)
    assert figures["pair_cga_ff"] == pytest.approx([gate[0]], rel=TIGHT)
    assert figures["pair_drain_diff_pct"] == pytest.approx([drain_pct[0]], rel=TIGHT)
    assert figures["pair_gate_diff_pct"] == pytest.approx([gate_pct[0]], rel=TIGHT)
    assert figures["pair_p_cda_ff"] == pytest.approx([drain_p[0]], rel=TIGHT)
    assert figures["pair_p_cga_ff"] == pytest.approx([gate_p[0]], rel=TIGHT)
    assert figures["pair_p_drain_diff_pct"] == pytest.approx([drain_pct[1]], rel=TIGHT)
    assert figures["pair_p_gate_diff_pct"] == pytest.approx([gate_pct[1]], rel=TIGHT)


def test_pair_past_row_limit(tmp_path):
    cells = pair_cell("pair", (100, 102.01), (50, 50)) + pair_cell("pair_p", (200, 204.02), (80, 80))
    figures = simulate("pair.sp", cells, tmp_path, CAPACITANCE)

    assert figures["drain_diff_pct"] == pytest.approx([2.01, 2.01], rel=TIGHT)
    assert min(figures["drain_diff_pct"]) > 2


#  pair load (Mohm)  pair_p load (Mohm)  offsets in mV
OFFSET = [
    ((1.01, 1),   (1, 1.02),   1.0,  -2.0),
    ((1, 1.02),   (1.01, 1),   -2.0, 1.0),
]


@pytest.mark.parametrize("load, load_p, offset, offset_p", OFFSET, ids=["opposite", "swapped"])
def test_pair_offset(tmp_path, load, load_p, offset, offset_p):
    # the larger load takes the larger V_GS, and for pair_p V_GS is vdd - v
    cells = (pair_cell("pair", (100, 100), (50, 50), load)
             + pair_cell("pair_p", (200, 200), (80, 80), load_p))
    figures = simulate("pair.sp", cells, tmp_path, ["pair_offset_mv", "pair_p_offset_mv"])

    assert figures["pair_offset_mv"] == pytest.approx([offset], rel=TIGHT)
    assert figures["pair_p_offset_mv"] == pytest.approx([offset_p], rel=TIGHT)


# ======================================================================
# rppd.sp
# ======================================================================

@pytest.mark.parametrize("resistance, error", [((1010, 1000), 1.0), ((1000, 1010), -0.990099)],
                         ids=["a_larger", "b_larger"])
def test_rppd_ratio(tmp_path, resistance, error):
    figures = simulate("rppd.sp", rppd_cell(resistance), tmp_path, ["ratio_err_pct", "pair_rppd_ohm"])

    assert figures["ratio_err_pct"] == pytest.approx([error], rel=TIGHT)
    assert figures["pair_rppd_ohm"] == pytest.approx([resistance[0]], rel=TIGHT)


# ======================================================================
# route.sp
# ======================================================================

@pytest.mark.parametrize("ground, coupling, per_um", [(300, 7, 15.35), (450, 12, 23.1)],
                         ids=["within", "past_row_limit"])
def test_route_coupling(tmp_path, ground, coupling, per_um):
    figures = simulate("route.sp", route_cell(ground, coupling), tmp_path, ["coupling", "cap_af_per_um"])

    assert figures["coupling"] == pytest.approx([coupling], rel=TIGHT)
    assert figures["cap_af_per_um"] == pytest.approx([per_um], rel=TIGHT)


# ======================================================================
# caparray.sp
# ======================================================================

def array_cell(vco, bias, coupling):
    """Stand-in array: capacitances in fF to ground from each top plate, and between them."""
    return (".subckt cvco_cbias cvco cbias vss\n"
            f"cv cvco vss {vco}f\ncb cbias vss {bias}f\ncc cvco cbias {coupling}f\n"
            ".ends cvco_cbias\n")


# C_vco and C_bias each hold the coupling, so the ratio is (1500 + c)/(100 + c) and the share c/(100 + c)
@pytest.mark.parametrize("coupling, ratio, share", [(0.44, 1500.44 / 100.44, 100 * 0.44 / 100.44),
                                                    (1.02, 1501.02 / 101.02, 100 * 1.02 / 101.02)],
                         ids=["within", "past_row_limit"])
def test_array_ratio_and_coupling(tmp_path, coupling, ratio, share):
    figures = simulate("caparray.sp", array_cell(1500, 100, coupling), tmp_path, ["ratio", "coupling_pct"])
    assert figures["ratio"] == pytest.approx([ratio], rel=TIGHT)
    assert figures["coupling_pct"] == pytest.approx([share], rel=TIGHT)


def test_array_plates_told_apart(tmp_path):
    # C_bias larger than C_vco: the ratio falls below 1, so the plates are not read the wrong way round
    figures = simulate("caparray.sp", array_cell(100, 1500, 0.5), tmp_path, ["ratio", "coupling_pct"])
    assert figures["ratio"] == pytest.approx([100.5 / 1500.5], rel=TIGHT)
    assert figures["coupling_pct"] == pytest.approx([100 * 0.5 / 1500.5], rel=TIGHT)


# ======================================================================
# Runner
# ======================================================================

def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="exited"):
        simulate("rppd.sp", "", tmp_path, ["ratio_err_pct"])


# ======================================================================
# Decks and the Makefile
# ======================================================================

def test_route_deck_span_is_the_built_length():
    makefile = (BENCHES.parent / "Makefile").read_text()
    built = re.search(r"prim route --length (\S+) .*-o \$@", makefile)
    deck = re.search(r"^let span_um = (\S+)$", (BENCHES / "route.sp").read_text(), re.MULTILINE)
    assert built and deck
    assert float(built[1]) == float(deck[1])
