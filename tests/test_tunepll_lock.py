# ----------------------------------------------------------------------
# test_tunepll_lock.py   the lock bench's criterion and measures on a made-up block
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parent.parent
BENCH      = ROOT / "benches" / "lock.sp"
STUB       = ROOT / "tests" / "cases" / "lock_stub.sp"
RELAXATION = ROOT / "tests" / "cases" / "lock_stub_relaxation.sp"
FIGURE     = re.compile(r"^([a-z_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

FREF = 50e3
T    = 1 / FREF
# a filter of f_c = 1.936 f_ref, and 1 uA through the stub's vdd resistor
TAU  = 1 / (2 * math.pi * 1.936 * FREF)


class LockError(Exception):
    pass


def run(folder, per=T, first=None, vc=0.6, it=100e-12, spike=0.0, steps=100, stub=STUB, bench=BENCH, whole=True):
    """Figures of the lock bench on the stub; first is fvco's first rise, by default 0.1 T after
    fref's first edge at T/2. A run that fails or gives no lock figure raises, unless whole is
    False, when the figures printed before the failure are returned."""
    first = 0.6 * T if first is None else first
    bench = bench.read_text().split("\n", 1)[1]
    params = (f".param vdd=1.2 fref={FREF:g} steps={steps} per={per:.12g} first={first:.12g} vc={vc:g} "
              f"it={it:g} spike={spike:g} tspike={T / 2 + 7.3 * T:.9g} tau={TAU:.9g} idd=1u\n")
    deck = folder / "lock.sp"
    # the bench's own .param line comes first, so these, last, are the ones that hold
    bench = bench.replace("\n.end\n", "\n" + params + ".end\n")
    deck.write_text("* lock bench on a made-up block\n" + stub.read_text() + bench)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if whole and (result.returncode != 0 or "lock_cycles" not in figures):
        raise LockError(f"no lock figure: {result.stdout[-600:]}{result.stderr[-600:]}")
    return figures


def test_period_just_inside_locks_when_fvco_lags_and_drifts_later(tmp_path):
    # 0.4 % long: every period within 0.5 %, the phase moves 0.4 % a cycle
    figures = run(tmp_path, per=T * 1.004)
    assert figures["lock_cycles"] == 3


def test_period_just_inside_locks_when_fvco_leads_and_drifts_earlier(tmp_path):
    figures = run(tmp_path, per=T * 0.996, first=0.4 * T)
    assert figures["lock_cycles"] == 3


def test_period_just_outside_never_locks_on_either_side(tmp_path):
    assert run(tmp_path, per=T * 1.006)["lock_cycles"] == 81
    assert run(tmp_path, per=T * 0.994, first=0.4 * T)["lock_cycles"] == 81


def test_phase_offset_has_the_sign_of_the_lag_in_both_orders(tmp_path):
    lag = run(tmp_path, first=0.7 * T)
    lead = run(tmp_path, first=0.3 * T)
    assert lag["phase_offset_pct"] == pytest.approx(20, abs=0.1)
    assert lead["phase_offset_pct"] == pytest.approx(-20, abs=0.1)
    assert lag["lock_cycles"] == lead["lock_cycles"] == 3


def test_figures_at_lock_against_their_hand_values(tmp_path):
    figures = run(tmp_path)
    assert figures["ftune_hz"] == pytest.approx(FREF, rel=1e-4)
    # one pole of f_c = 1.936 f_ref, by the step and by .ac; 1.2 V over 1.2 Mohm
    assert figures["fc_ratio"] == pytest.approx(1.936, rel=0.01)
    assert figures["fc_ratio_ac"] == pytest.approx(1.936, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ac_vdd"] == pytest.approx(1.2, abs=1e-6)
    assert figures["ac_itune_err_pct"] == pytest.approx(0, abs=0.01)
    assert figures["ripple_pct"] == pytest.approx(0, abs=0.01)


def test_a_free_relaxation_vco_held_at_its_ramp_gives_the_ac_figures(tmp_path):
    figures = run(tmp_path, stub=RELAXATION)
    assert figures["fc_ratio_ac"] == pytest.approx(1.936, rel=0.01)
    assert figures["ac_vdd"] == pytest.approx(1.2, abs=1e-6)
    assert figures["ac_itune_err_pct"] == pytest.approx(0, abs=2)


def test_a_free_relaxation_vco_without_the_ramp_hold_has_no_ac_point(tmp_path):
    hold = "  alter rramp resistance = 1\n"
    text = BENCH.read_text()
    assert text.count(hold) == 1
    bench = tmp_path / "lock_free.sp"
    bench.write_text(text.replace(hold, ""))
    # Newton's method, gmin and source stepping find no point of a free relaxation VCO, and
    # the pseudo-transient that follows, with vdd at vdd, runs the oscillator: op fails after
    # a lock, and no .ac figure comes
    figures = run(tmp_path, stub=RELAXATION, bench=bench, whole=False)
    assert figures["lock_cycles"] == 3
    assert "fc_ratio_ac" not in figures


def test_a_one_ns_spike_on_itune_is_averaged_over_a_hundredth_of_the_period(tmp_path):
    # 100 pA more for about 2 ns in the lock window: 0.2 pA s over T/100 = 200 ns is 1 pA, 1 %
    figures = run(tmp_path, spike=100e-12)
    assert 0.5 < figures["ripple_pct"] < 2


def test_a_vco_far_above_fref_ends_at_cycle_30(tmp_path):
    figures = run(tmp_path, per=T / 3)
    assert figures["lock_cycles"] == 81
    assert figures["early_end"] == 2


def test_a_vctrl_that_stays_at_0_v_ends_after_50_vco_periods(tmp_path):
    figures = run(tmp_path, per=T / 10, vc=0.0)
    assert figures["lock_cycles"] == 81
    assert figures["early_end"] == 1
    assert 50 < figures["vco_cycles"] < 52


def test_no_fvco_never_locks_and_prints_no_figure_that_needs_a_lock(tmp_path):
    figures = run(tmp_path, per=1.0, first=1.0)
    assert figures["lock_cycles"] == 81
    assert "fc_ratio" not in figures


def test_a_bench_without_its_block_fails(tmp_path):
    deck = tmp_path / "lock.sp"
    deck.write_text("* lock bench without the block\n.param vdd=1.2 fref=50e3\n"
                    + BENCH.read_text().split("\n", 1)[1])
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "fc_ratio" not in FIGURE.findall(result.stdout) and "lock_cycles = 81" not in result.stdout
