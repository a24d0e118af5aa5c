# ----------------------------------------------------------------------
# pll.py   TunePLL design equations and per-cycle loop model
# ----------------------------------------------------------------------

import math
from functools import cache
from types import SimpleNamespace
from typing import NamedTuple

import numpy as np
import sympy as sp

from ..kit import QuarpError

# ======================================================================
# Constants and defaults
# ======================================================================

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
ZERO_C    = 273.15

X_RATIO   = 1.0
Y_RATIO   = 2.0
CRATIO    = 15.0
SPREAD    = 0.20

K_P_START = 0.4
K_I_START = 0.1
TOLERANCE = 0.02
LIMIT     = 1000


class AnalysisError(QuarpError):
    """A hand-analysis input that has no physical meaning."""


# ======================================================================
# Input checks
# ======================================================================

def number(value, what):
    """A finite float, or AnalysisError."""
    if isinstance(value, bool):
        raise AnalysisError(f"{what} must be a number, not {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise AnalysisError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(result):
        raise AnalysisError(f"{what} must be finite, not {value!r}")
    return result


def positive(value, what):
    result = number(value, what)
    if result <= 0:
        raise AnalysisError(f"{what} must be above 0, not {result:g}")
    return result


def above_one(value, what):
    result = number(value, what)
    if result <= 1:
        raise AnalysisError(f"{what} must be above 1, not {result:g}")
    return result


def kelvin(temperature):
    """Temperature in degC as kelvin."""
    result = number(temperature, "temperature") + ZERO_C
    if result <= 0:
        raise AnalysisError(f"temperature {temperature!r} degC is at or below absolute zero")
    return result


def proportional(k_p):
    """k_p from 0 up to, not including, 1."""
    result = number(k_p, "k_p")
    if not 0 <= result < 1:
        raise AnalysisError(f"k_p must lie from 0 up to 1 so that the ramp (1 - k_p) stays positive, not {result:g}")
    return result


# ======================================================================
# Symbolic forms
# ======================================================================

@cache
def symbolic():
    """sympy symbols and expressions of the hand analysis."""
    X, Y, n, n_t, n_i = sp.symbols("X Y n n_t n_i", positive=True)
    U_t, I_tune, T_ref = sp.symbols("U_t I_tune T_ref", positive=True)
    C_vco, C_bias, C_loop = sp.symbols("C_vco C_bias C_loop", positive=True)
    k_i, k_p, phi, Q_p = sp.symbols("k_i k_p phi Q_p", positive=True)

    # the logarithm is held as one symbol so that sympy does not expand it
    hysteresis = sp.log((1 + Y) / (1 + 1 / X))
    logarithm = sp.Symbol("L", positive=True)

    thvco = n_t * U_t * hysteresis
    f_tune = I_tune / (2 * thvco * C_vco)
    f_c = I_tune / (2 * sp.pi * n * U_t * C_bias)
    ratio = sp.cancel((f_c / f_tune).subs({n: n_t, hysteresis: logarithm})).subs(logarithm, hysteresis)

    # pulse widths, DN ends at fref and UP at the hastened fvco edge
    lead = phi * T_ref
    lag = phi * T_ref / (1 + k_p)

    # integral and proportional path over one cycle, I_tune at lock
    locked = 2 * thvco.subs(hysteresis, logarithm) * C_vco / T_ref
    gains = {}
    for side, width in (("lead", lead), ("lag", lag)):
        step = k_i * locked * width / C_loop
        gains[side] = (
            sp.cancel(k_p * width / T_ref / phi),
            sp.cancel(step / (n_i * U_t) / phi).subs(logarithm, hysteresis),
        )

    # static phase offset
    Q_1 = k_i * I_tune * T_ref
    phi_0 = Q_p / Q_1

    return SimpleNamespace(
        X=X, Y=Y, n=n, n_t=n_t, n_i=n_i, U_t=U_t, I_tune=I_tune, T_ref=T_ref,
        C_vco=C_vco, C_bias=C_bias, C_loop=C_loop, k_i=k_i, k_p=k_p, phi=phi, Q_p=Q_p,
        hysteresis=hysteresis, thvco=thvco, f_tune=f_tune, f_c=f_c, ratio=ratio,
        K_P=gains["lead"][0], K_I=gains["lead"][1],
        K_P_lag=gains["lag"][0], K_I_lag=gains["lag"][1],
        Q_1=Q_1, phi_0=phi_0, shift=k_p * phi_0,
    )


# ======================================================================
# Thresholds, frequencies and the ratio
# ======================================================================

def thermal_voltage(temperature):
    """U_t = kT/q in V, temperature in degC."""
    return BOLTZMANN * kelvin(temperature) / CHARGE


def hysteresis(X=X_RATIO, Y=Y_RATIO):
    """ln((1+Y)/(1+1/X)), which must be above 0."""
    X = positive(X, "X")
    Y = positive(Y, "Y")
    quotient = (1 + Y) / (1 + 1 / X)
    if quotient <= 1:
        raise AnalysisError(
            f"(1+Y)/(1+1/X) = {quotient:g} with X = {X:g}, Y = {Y:g} gives the comparator no hysteresis")
    return math.log(quotient)


def thvco(temperature, n_t, X=X_RATIO, Y=Y_RATIO):
    """V_thvco in V."""
    return positive(n_t, "n_t") * thermal_voltage(temperature) * hysteresis(X, Y)


def f_tune(I_tune, V_thvco, C_vco):
    """VCO frequency in Hz."""
    return positive(I_tune, "I_tune") / (2 * positive(V_thvco, "V_thvco") * positive(C_vco, "C_vco"))


def f_c(I_tune, temperature, n, C_bias):
    """Filter corner in Hz."""
    U_t = thermal_voltage(temperature)
    return positive(I_tune, "I_tune") / (2 * math.pi * positive(n, "n") * U_t * positive(C_bias, "C_bias"))


def fc_ratio(X=X_RATIO, Y=Y_RATIO, cratio=CRATIO):
    """f_c/f_tune for equal slope factors."""
    return above_one(cratio, "C_vco/C_bias") * hysteresis(X, Y) / math.pi


def fc_limits(ratio, spread=SPREAD):
    """Lower and upper limit of f_c/f_tune."""
    ratio = positive(ratio, "f_c/f_tune")
    spread = number(spread, "spread")
    if not 0 < spread < 1:
        raise AnalysisError(f"spread must lie between 0 and 1, not {spread:g}")
    return ratio * (1 - spread), ratio * (1 + spread)


def itune_at_lock(V_thvco, C_vco, f_ref):
    """I_tune in A that runs the VCO at f_ref."""
    return 2 * positive(V_thvco, "V_thvco") * positive(C_vco, "C_vco") * positive(f_ref, "f_ref")


# ======================================================================
# Loop gains
# ======================================================================

class Gains(NamedTuple):
    K_P: float
    K_I: float


class Sides(NamedTuple):
    lead: object
    lag: object


def lead_lag(K_P=K_P_START, K_I=K_I_START, k_p=None):
    """Lead-side gains and the lag-side gains, smaller by 1 + k_p."""
    K_P = positive(K_P, "K_P")
    K_I = positive(K_I, "K_I")
    k_p = proportional(K_P if k_p is None else k_p)
    return Sides(Gains(K_P, K_I), Gains(K_P / (1 + k_p), K_I / (1 + k_p)))


def loop_gains(k_p, k_i, C_vco, C_loop, n_t, n_i, X=X_RATIO, Y=Y_RATIO):
    """K_P and K_I per reference cycle on the lead (DN) and lag (UP) side."""
    k_p = proportional(k_p)
    if k_p == 0:
        raise AnalysisError("k_p must be above 0 for a proportional path")
    ratio = positive(n_t, "n_t") / positive(n_i, "n_i")
    K_I = 2 * hysteresis(X, Y) * ratio * positive(k_i, "k_i") * positive(C_vco, "C_vco") / positive(C_loop, "C_loop")
    return lead_lag(k_p, K_I, k_p)


class Offset(NamedTuple):
    Q_1: float
    phi_0: float
    shift: float


def static_offset(Q_p, k_i, I_tune, T_ref, k_p):
    """Pump pulse phi_0 in cycles that replaces Q_p, and the I_tune shift k_p*phi_0."""
    Q_p = number(Q_p, "Q_p")
    Q_1 = positive(k_i, "k_i") * positive(I_tune, "I_tune") * positive(T_ref, "T_ref")
    phi_0 = Q_p / Q_1
    if abs(phi_0) >= 1:
        raise AnalysisError(f"Q_p = {Q_p:g} C needs a pump pulse of {phi_0:g} cycles, which no loop can lock with")
    return Offset(Q_1, phi_0, proportional(k_p) * phi_0)


# ======================================================================
# Per-cycle model
# ======================================================================

# State per reference edge: phase error phi in cycles (positive with
# fvco leading, answered by DN) and relative frequency error nu.

def cycle_matrix(K_P, K_I):
    """State update [phi, nu] from one edge to the next."""
    K_P = positive(K_P, "K_P")
    K_I = positive(K_I, "K_I")
    return np.array([[1 - K_P - K_I, 1.0], [-K_I, 1.0]])


def characteristic_roots(K_P, K_I):
    """Poles of the per-cycle model, z^2 - (2 - K_P - K_I) z + 1 - K_P."""
    return np.linalg.eigvals(cycle_matrix(K_P, K_I))


def response(gains, cycles, phase=1.0, frequency=0.0):
    """States [phi, nu] over cycles + 1 edges.

    gains is a Gains pair used on both sides, or Sides of which the lead or
    lag pair is picked each cycle by the sign of phi."""
    if isinstance(gains, Sides):
        lead = cycle_matrix(*gains.lead)
        lag = cycle_matrix(*gains.lag)
    else:
        lead = lag = cycle_matrix(*gains)
    cycles = int(positive(cycles, "cycles"))
    states = np.empty((cycles + 1, 2))
    states[0] = number(phase, "phase"), number(frequency, "frequency")
    for index in range(cycles):
        matrix = lead if states[index, 0] >= 0 else lag
        states[index + 1] = matrix @ states[index]
    return states


def settling_cycles(gains, tolerance=TOLERANCE, phase=1.0, frequency=0.0, limit=LIMIT):
    """First cycle from which |phi| and |nu| stay within tolerance."""
    tolerance = positive(tolerance, "tolerance")
    states = response(gains, limit, phase, frequency)
    outside = np.flatnonzero(np.max(np.abs(states), axis=1) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] >= limit - 1:
        raise AnalysisError(f"the loop does not settle within {limit} cycles")
    return int(outside[-1]) + 1


def decay_cycles(K_P, K_I, tolerance=TOLERANCE):
    """Cycles for the envelope |z|^n of the slowest pole to fall to tolerance."""
    tolerance = positive(tolerance, "tolerance")
    if tolerance >= 1:
        raise AnalysisError(f"tolerance must be below 1, not {tolerance:g}")
    radius = float(np.max(np.abs(characteristic_roots(K_P, K_I))))
    if radius >= 1:
        raise AnalysisError(f"K_P = {K_P:g}, K_I = {K_I:g} give a pole at |z| = {radius:g}, which does not settle")
    return math.log(tolerance) / math.log(radius)


def side_settling(gains, tolerance=TOLERANCE):
    """Settling cycles of each side's own gains, from a phase error of one cycle."""
    return Sides(
        settling_cycles(gains.lead, tolerance, phase=1.0),
        settling_cycles(gains.lag, tolerance, phase=-1.0),
    )


# ======================================================================
# Acquisition from cold, in time steps of a reference cycle's fraction
# ======================================================================

# The closed loop from cold start, in units of T_ref and of the locked I_tune: vctrl starts at
# 0 V, where the V-to-I would give exp(v_lock/(n_i U_t)) times the locked current and the
# bound holds it at r_max; the phase detector, the pump with its aid and the proportional
# path act as in the block. It gives the lock cycle by the plan's criterion.

LOCK_WINDOW = 10
LOCK_SPREAD = 0.005


class Acquisition(NamedTuple):
    lock_cycle: int
    edges: list
    currents: list


def acquisition(K_I, k_p, v_lock, n_i, temperature, r_max, aid=8.0, cycles=80, steps=2000):
    """Lock cycle (cycles + 1 if none) of the loop from cold, with each VCO edge's time in T_ref
    and the mean I_tune over each cycle, in locked currents.

    K_I is the lead-side integral gain, k_p the proportional ramp change, v_lock the locked
    vctrl in V, r_max the bound's current over the locked one, aid the pump's gain over 1 while
    an fvco edge has found DN already high since the last fref edge."""
    K_I = positive(K_I, "K_I")
    k_p = proportional(k_p)
    height = positive(v_lock, "v_lock") / (positive(n_i, "n_i") * thermal_voltage(temperature))
    r_max = above_one(r_max, "r_max")
    aid = number(aid, "aid")
    if aid < 0:
        raise AnalysisError(f"aid must be 0 or more, not {aid:g}")
    cycles = int(positive(cycles, "cycles"))
    steps = int(positive(steps, "steps"))
    dt = 1.0 / steps
    # x = ln of the V-to-I's own current over the locked one; it falls as vctrl rises
    x = height
    theta = 0.0
    up = down = fast = False
    vco_edges, currents = [], []
    charge = 0.0
    for index in range(cycles * steps + steps // 2):
        time = index * dt
        r = min(math.exp(min(x, 700.0)), r_max)
        step_in_cycle = index % steps
        # fref rises at whole cycles from 1 and clears the aid's flip-flop
        if step_in_cycle == 0 and index > 0:
            up = True
            fast = False
        theta += r * (1 + k_p * (up - down)) * dt
        if theta >= 1.0:
            theta -= 1.0
            vco_edges.append(time)
            fast = fast or down
            down = True
        if up and down:
            up = down = False
        x -= (down * (1 + aid * fast) - up) * K_I * r * dt
        charge += r * dt
        if step_in_cycle == steps - 1:
            currents.append(charge)
            charge = 0.0
    return Acquisition(lock_index(vco_edges, cycles), vco_edges, currents)


def lock_index(vco_edges, cycles, window=LOCK_WINDOW, spread=LOCK_SPREAD):
    """First reference edge n (from 1) from which window edges in a row each have a VCO period
    within spread of T_ref and a phase that moves by less than spread from the edge before;
    cycles + 1 if there is none. Edges are times in T_ref, fref's edge k at time k."""
    edges = sorted(number(edge, "edge time") for edge in vco_edges)
    run = 0
    previous_phase = None
    for k in range(1, cycles + 1):
        nearest = [edge for edge in edges if k - 0.5 <= edge < k + 0.5]
        if not nearest:
            run, previous_phase = 0, None
            continue
        edge = nearest[0]
        before = [other for other in edges if k - 1.5 <= other < edge]
        phase = edge - k
        good = bool(before) and abs(edge - before[-1] - 1) <= spread and previous_phase is not None \
            and abs(phase - previous_phase) < spread
        run = run + 1 if good else 0
        previous_phase = phase
        if run >= window:
            return k - window + 1
    return cycles + 1
