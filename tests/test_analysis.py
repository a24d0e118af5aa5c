# ----------------------------------------------------------------------
# test_analysis.py   hand analysis of TunePLL
# ----------------------------------------------------------------------

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import sympy as sp

from quarp.analysis import (
    AnalysisError,
    characteristic_roots,
    current_table,
    cycle_matrix,
    decay_cycles,
    fc_limits,
    fc_ratio,
    format_table,
    hysteresis,
    lead_lag,
    loop_gains,
    response,
    side_settling,
    static_offset,
    symbolic,
    thvco,
)

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tunepll.limits.toml"
RATIO  = 15 / math.pi * math.log(1.5)

TABLE = """\
| Temperature | V_thvco         | I_tune at 2 kHz | I_tune at 50 kHz |
|-------------|-----------------|-----------------|------------------|
| -40 °C      | 10.8 to 14.8 mV | 65 to 89 pA     | 1.6 to 2.2 nA    |
| 27 °C       | 13.9 to 19.1 mV | 84 to 115 pA    | 2.1 to 2.9 nA    |
| 85 °C       | 16.6 to 22.8 mV | 100 to 137 pA   | 2.5 to 3.4 nA    |"""


# ======================================================================
# Ratio and locked limits
# ======================================================================

def test_ratio():
    assert fc_ratio() == pytest.approx(1.9360, abs=1e-4)
    assert fc_ratio() == pytest.approx(RATIO, rel=1e-12)
    assert fc_ratio(X=1, Y=2, cratio=8) == pytest.approx(8 / 15 * RATIO, rel=1e-12)


def test_symbolic_ratio():
    s = symbolic()
    closed = s.C_vco / (sp.pi * s.C_bias) * sp.log((1 + s.Y) / (1 + 1 / s.X))
    assert sp.simplify(s.ratio - closed) == 0
    value = s.ratio.subs({s.X: 1, s.Y: 2, s.C_vco: 15, s.C_bias: 1})
    assert float(value) == pytest.approx(RATIO, rel=1e-12)


@pytest.mark.parametrize("name", ["fc_ratio", "fc_ratio_ac"])
def test_locked_limits(name):
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    low, high = fc_limits(fc_ratio())
    assert specs[name]["min"] == pytest.approx(low, rel=1e-4)
    assert specs[name]["max"] == pytest.approx(high, rel=1e-4)
    assert low == pytest.approx(0.8 * RATIO, rel=1e-12)
    assert high == pytest.approx(1.2 * RATIO, rel=1e-12)


# ======================================================================
# Current table
# ======================================================================

def test_table_point():
    U_t = 1.380649e-23 * 300.15 / 1.602176634e-19
    V_thvco = 1.33 * U_t * math.log(1.5)
    I_tune = 2 * V_thvco * 1.5e-12 * 2e3
    assert V_thvco == pytest.approx(13.948e-3, abs=1e-6)
    assert I_tune == pytest.approx(83.69e-12, abs=1e-14)

    row = current_table(temperatures=[27])[0]
    assert row.thvco[0] == pytest.approx(V_thvco, rel=1e-12)
    assert row.itune[2e3][0] == pytest.approx(I_tune, rel=1e-12)
    assert f"{row.itune[2e3][0] * 1e12:.0f}" == "84"
    assert f"{row.thvco[0] * 1e3:.1f}" == "13.9"


def test_table_text():
    assert format_table(current_table()) == TABLE


def test_table_slope_order():
    rising = current_table(slope_factors=(1.33, 1.82))
    falling = current_table(slope_factors=(1.82, 1.33))
    mixed = current_table(slope_factors=(1.49, 1.82, 1.33, 1.44))
    assert rising == falling == mixed
    for row in rising:
        assert row.thvco[0] < row.thvco[1]
        assert row.thvco[1] / row.thvco[0] == pytest.approx(1.82 / 1.33, rel=1e-12)


# ======================================================================
# Loop gains
# ======================================================================

def test_K_I():
    gains = loop_gains(k_p=0.4, k_i=0.05, C_vco=1.5e-12, C_loop=0.7e-12, n_t=1.40, n_i=1.60)
    hand = 2 * math.log(1.5) * (1.40 / 1.60) * 0.05 * 1.5 / 0.7
    assert gains.lead.K_I == pytest.approx(hand, rel=1e-12)
    assert gains.lead.K_P == 0.4

    swapped = loop_gains(k_p=0.4, k_i=0.05, C_vco=1.5e-12, C_loop=0.7e-12, n_t=1.60, n_i=1.40)
    assert swapped.lead.K_I == pytest.approx(hand * (1.60 / 1.40) ** 2, rel=1e-12)

    s = symbolic()
    closed = 2 * sp.log((1 + s.Y) / (1 + 1 / s.X)) * s.n_t / s.n_i * s.k_i * s.C_vco / s.C_loop
    assert sp.simplify(s.K_I - closed) == 0
    assert s.K_P == s.k_p


def test_lag_gains():
    gains = loop_gains(k_p=0.4, k_i=0.05, C_vco=1.5e-12, C_loop=0.7e-12, n_t=1.40, n_i=1.60)
    assert gains.lead.K_I / gains.lag.K_I == pytest.approx(1.4, rel=1e-12)
    assert gains.lead.K_P / gains.lag.K_P == pytest.approx(1.4, rel=1e-12)

    start = lead_lag(0.4, 0.1)
    assert start.lag.K_P == pytest.approx(0.4 / 1.4, rel=1e-12)
    assert start.lag.K_I == pytest.approx(0.1 / 1.4, rel=1e-12)

    s = symbolic()
    assert sp.simplify(s.K_I_lag - s.K_I / (1 + s.k_p)) == 0
    assert sp.simplify(s.K_P_lag - s.K_P / (1 + s.k_p)) == 0


def test_static_offset():
    offset = static_offset(Q_p=1.3e-15, k_i=0.05, I_tune=120e-12, T_ref=500e-6, k_p=0.4)
    assert offset.Q_1 == pytest.approx(3.0e-15, rel=1e-12)
    assert offset.phi_0 == pytest.approx(1.3 / 3.0, rel=1e-12)
    assert offset.shift == pytest.approx(0.4 * 1.3 / 3.0, rel=1e-12)
    assert static_offset(-1.3e-15, 0.05, 120e-12, 500e-6, 0.4).shift == pytest.approx(-offset.shift)


# ======================================================================
# Per-cycle model
# ======================================================================

def test_roots_closed_form():
    for K_P, K_I in ((0.4, 0.1), (0.4 / 1.4, 0.1 / 1.4)):
        centre = (2 - K_P - K_I) / 2
        spread = math.sqrt((1 - K_P) - centre**2)
        roots = sorted(characteristic_roots(K_P, K_I), key=lambda root: root.imag)
        assert roots[0] == pytest.approx(complex(centre, -spread), abs=1e-12)
        assert roots[1] == pytest.approx(complex(centre, spread), abs=1e-12)
    assert sorted(characteristic_roots(0.4, 0.1), key=lambda root: root.imag)[1] == pytest.approx(
        complex(0.75, math.sqrt(0.0375)), abs=1e-12)


def test_decay_slowest_root():
    K_P, K_I = 0.9, 0.01
    slowest = (1.09 + math.sqrt(1.09**2 - 0.4)) / 2
    assert decay_cycles(K_P, K_I) == pytest.approx(math.log(0.02) / math.log(slowest), rel=1e-9)


def test_response_side():
    sides = lead_lag(0.4, 0.1)
    lead = response(sides, 1, phase=0.5)[1]
    lag = response(sides, 1, phase=-0.5)[1]
    assert lead == pytest.approx(cycle_matrix(0.4, 0.1) @ [0.5, 0.0], abs=1e-15)
    assert lag == pytest.approx(cycle_matrix(0.4 / 1.4, 0.1 / 1.4) @ [-0.5, 0.0], abs=1e-15)
    assert lead[0] == pytest.approx(0.25, abs=1e-15)
    assert lag[0] == pytest.approx(-0.5 * (1 - 0.5 / 1.4), abs=1e-15)


def test_settling():
    cycles = side_settling(lead_lag(0.4, 0.1))
    assert cycles.lead == 14
    assert cycles.lag == 25
    assert decay_cycles(0.4, 0.1) == pytest.approx(15.32, abs=0.01)
    assert decay_cycles(0.4 / 1.4, 0.1 / 1.4) == pytest.approx(23.25, abs=0.01)


# ======================================================================
# Refused inputs
# ======================================================================

REFUSED = {
    "X zero":              lambda: hysteresis(X=0, Y=2),
    "X negative":          lambda: hysteresis(X=-1, Y=2),
    "Y zero":              lambda: hysteresis(X=1e10, Y=0),
    "no hysteresis":       lambda: hysteresis(X=1, Y=1),
    "X not a number":      lambda: hysteresis(X=float("nan"), Y=2),
    "X garbled":           lambda: hysteresis(X="abc", Y=2),
    "Y a flag":            lambda: hysteresis(X=1, Y=True),
    "cratio one":          lambda: fc_ratio(cratio=1),
    "cratio infinite":     lambda: fc_ratio(cratio=float("inf")),
    "n zero":              lambda: thvco(27, 0),
    "absolute zero":       lambda: thvco(-273.15, 1.33),
    "temperature garbled": lambda: thvco("abc", 1.33),
    "n garbled":           lambda: current_table(slope_factors=(1.33, "abc")),
    "f_ref infinite":      lambda: current_table(frequencies=(2e3, float("inf"))),
    "k_p one":             lambda: lead_lag(1.0, 0.1),
    "offset whole cycle":  lambda: static_offset(3.1e-15, 0.05, 120e-12, 500e-6, 0.4),
}


@pytest.mark.parametrize("call", REFUSED.values(), ids=REFUSED.keys())
def test_refused(call):
    with pytest.raises(AnalysisError):
        call()


def test_accepted_at_limit():
    assert hysteresis(X=1e-9, Y=2e9) > 0
    assert hysteresis(X=1e10, Y=1e-9) > 0
    assert hysteresis(X=1, Y=1.0002) == pytest.approx(math.log(1.0001), rel=1e-9)
    assert fc_ratio(cratio=1.0001) > 0
    assert thvco(27, 1e-9) > 0
    assert thvco(-273.0, 1.33) > 0
    assert lead_lag(0.999, 0.1).lag.K_P == pytest.approx(0.999 / 1.999)


def test_error_is_value_error():
    assert issubclass(AnalysisError, ValueError)


# ======================================================================
# Command
# ======================================================================

def test_command():
    result = subprocess.run([sys.executable, "-m", "quarp.analysis"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert "1.93595" in result.stdout
    assert "1.54876 to 2.32314" in result.stdout
    assert TABLE in result.stdout


def test_range_takes_the_prefix_of_its_higher_value():
    from quarp.analysis.table import scaled

    assert scaled(813e-12, 1112e-12, "A") == "0.8 to 1.1 nA"
    assert scaled(65e-12, 89e-12, "A") == "65 to 89 pA"
    assert scaled(84e-12, 115e-12, "A") == "84 to 115 pA"
