# ----------------------------------------------------------------------
# test_tunepll_loop.py   the closed loop's records against the per-cycle model, and the plot
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from quarp.analysis.pll import acquisition, lock_index, loop_gains, static_offset
from quarp.tunepll import lockplot, report
from quarp.tunepll.core import AID, LOOP_UNITS, PUMP_RATIO
from quarp.tunepll.params import TunePLLError

CASES = Path(__file__).resolve().parent / "cases"

# typ, 27 degC: the V-to-I's locked vctrl and slope factor and the cold-start bound over the
# 50 kHz current (vtoi bench with the bound in series with the drain, run by hand at eb79eea);
# n_t of a threshold unit (the comparator run of tests/cases/tunepll_typ.txt, 057faba); k_p of
# the ramp diodes from the vco bench with UP held (f_vco 1.315 times, run by hand at eb79eea)
N_T, K_P = 1.56, 0.315
POINTS = {2e3: (0.791, 1.56, 12.12 * 25), 50e3: (0.661, 1.59, 12.12)}


def recorded(name):
    return (CASES / name).read_text(), report.figures(CASES / name)


def model(fref):
    v_lock, n_i, r_max = POINTS[fref]
    gains = loop_gains(K_P, 1 / PUMP_RATIO, 15, LOOP_UNITS, N_T, n_i)
    return acquisition(gains.lead.K_I, K_P, v_lock, n_i, 27, r_max, aid=AID)


def test_lock_cycles_at_50_khz_within_a_factor_of_1p5_of_the_model():
    _, figures = recorded("lock_typ_50k.txt")
    predicted = model(50e3).lock_cycle
    assert 1 / 1.5 <= figures["lock_cycles"] / predicted <= 1.5


def test_lock_cycles_at_2_khz_within_a_factor_of_1p5_of_the_model():
    _, figures = recorded("lock_typ_2k.txt")
    predicted = model(2e3).lock_cycle
    assert 1 / 1.5 <= figures["lock_cycles"] / predicted <= 1.5


@pytest.mark.parametrize("name", ["lock_typ_2k.txt", "lock_typ_50k.txt"])
def test_recorded_edges_give_the_recorded_lock_cycle(name):
    # the bench's own criterion, ten edges in a row in the lock state, read back from its edge lines
    text, figures = recorded(name)
    rows = lockplot.edges(text, name)
    run, found = 0, None
    for cycle, _, _, _, state in rows:
        run = run + 1 if state == 1 else 0
        if run == 10:
            found = cycle - 9
            break
    assert found == figures["lock_cycles"]


@pytest.mark.xfail(strict=True, reason="listed miss quarp:miss:phase_offset_charge: the record's move is 0.69 of Q_p/Q_1")
def test_phase_offset_moves_by_a_planted_charge_over_q1():
    # phi_0 = Q_p/Q_1, Q_1 = k_i I_tune T_ref ("QUARP Architecture", section 3): the record's qleak takes Q_p
    # from vctrl each cycle, which DN must give back, so fvco's edge comes Q_p/Q_1 of a cycle earlier than in
    # the record without it (phase_offset_pct is fvco's edge less fref's, in % of T_ref); the tolerance
    # catches half or twice the move and the other sense
    _, base = recorded("lock_typ_50k.txt")
    text, planted = recorded("lock_typ_50k_qleak.txt")
    found = re.search(r"qleak = (\S+) C", text)
    assert found, "the record names no qleak"
    hand = static_offset(float(found.group(1)), 1 / PUMP_RATIO, planted["itune_pa"] * 1e-12, 1 / 50e3, K_P).phi_0
    moved = (planted["phase_offset_pct"] - base["phase_offset_pct"]) / 100
    assert moved == pytest.approx(-hand, rel=0.3)
    assert not moved == pytest.approx(-2 * hand, rel=0.3)
    assert not moved == pytest.approx(-hand / 2, rel=0.3)
    assert moved < 0


def test_lock_index_just_inside_and_outside():
    inside = [k + 0.1 + 0.004 * k for k in range(1, 40)]
    outside = [k + 0.1 + 0.006 * k for k in range(1, 40)]
    assert lock_index(inside, 30) == 2
    assert lock_index(outside, 30) == 31
    # a lead drift of the same size, and a lag and a lead of a constant phase
    assert lock_index([k - 0.1 - 0.004 * k for k in range(1, 40)], 30) == 2
    assert lock_index([k + 0.3 for k in range(1, 40)], 30) == lock_index([k - 0.3 for k in range(1, 40)], 30) == 2


def test_lock_index_without_edges_never_locks():
    assert lock_index([], 30) == 31


def test_edges_refuse_a_log_without_edge_lines_and_a_garbled_line():
    with pytest.raises(TunePLLError):
        lockplot.edges("lock_cycles = 81\n")
    with pytest.raises(TunePLLError):
        lockplot.edges("edge 1 0.1 1.0 1e-10 1\nedge 3 0.1 1.0 1e-10 1\n")
    with pytest.raises(TunePLLError):
        lockplot.edges("edge 1 0.1 1.0 1e-10 2\n")


def test_plot_of_both_records(tmp_path):
    output = tmp_path / "lock.png"
    assert lockplot.main([f"2 kHz={CASES / 'lock_typ_2k.txt'}", f"50 kHz={CASES / 'lock_typ_50k.txt'}",
                          "-o", str(output)]) == 0
    assert output.stat().st_size > 10000
    assert lockplot.main([f"x={tmp_path / 'missing.log'}", "-o", str(output)]) == 1
