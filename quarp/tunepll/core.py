# ----------------------------------------------------------------------
# core.py   TunePLL core: bias, VCO, filter and arrays
# ----------------------------------------------------------------------

from ..kit import MODELS
from ..prims.caparray.units import unit_cap, unit_side
from .params import TunePLLError

TOP = "tunepll_core"

HV_N = MODELS[("hv", "n")]
HV_P = MODELS[("hv", "p")]
LV_N = MODELS[("lv", "n")]
CAP  = "cap_cmim"

# ======================================================================
# Sizes in um
# ======================================================================

# copies of I_tune that set a time constant (both ramp currents, the filter's sinks,
# their masters and the monitor): one large unit each, for matching
MATCHED              = (2.5, 15.0)
# the other copies, of the same W/L but short: the follower's source and the feeds
# of the comparator and logic masters, whose ratio sets no time constant
SHORT                = (0.5, 3.0)
# comparator and logic bias: short masters at 4 I_tune, their copies scaled in width
FAST_W, FAST_L       = 1.0, 1.0
FAST_CURRENT         = 4

# gate capacitors that hold the fast bias lines through the VCO's edges
DECOUPLE             = (5.0, 5.0)

# V-to-I: weak inversion near lock; a long device with its gate on vss bounds the
# cold-start current with vctrl at 0 V
VTOI                 = (1.0, 2.0)
VTOI_BOUND           = (0.3, 50.0)

# comparator: pMOS threshold units on vc, steering switches, gain stage
THRESHOLD_UNIT       = (8.0, 1.6)
UNIT_SWITCH          = (1.0, 0.45)
REFERENCE_CURRENT    = 24           # I_R in I_tune
DIODE_SHARE          = 0.4          # share of I_R left in the diode at the trip
# the sense diode and the one gain device: a gain of 6 by length, so that the decision
# node carries one narrow drain
SENSE_DIODE          = (0.3, 3.6)
GAIN_DEVICE          = (0.3, 0.6)
# the gain stage's source copies a pMOS master GAIN_RATIO times; the master carries what
# a replica of the gain device draws from a replica of the sense diode at its share of I_R
# over GAIN_RATIO, so that the diode keeps its share at the trip whatever the ratio
GAIN_MASTER          = (0.3, 0.45)
GAIN_RATIO           = 4

# starved logic: each inverter's supply devices carry STARVE times I_tune
LOGIC                = (0.3, 0.45)
STARVE               = 16

# ramp switches and clamps: long, so that the off branch leaks little onto vc
RAMP_SWITCH          = (0.3, 3.0)

# filter: M1, M2 matched lv near the minimum; M3, M4 small hv in weak inversion
M12                  = (0.5, 0.5)
M34                  = (0.8, 1.0)
FOLLOWER             = (1.0, 1.0)
SOURCE_COPIES        = 3

PORTS = {
    "tunepll_caps":   ["cvco", "cbias", "vss"],
    "tunepll_bias":   ["vdd", "vss", "vctrl", "nbias", "pbias", "pfast", "nfast", "itune"],
    "tunepll_vco":    ["vdd", "vss", "nbias", "pbias", "pfast", "nfast", "vc", "fvco"],
    "tunepll_filter": ["vdd", "vss", "nbias", "pbias", "isens", "ibias", "vbias"],
    TOP:              ["vdd", "vss", "vctrl", "nbias", "fvco", "isens", "ibias", "itune"],
}


# ======================================================================
# Device records
# ======================================================================

def mos(name, model, d, g, s, b, size):
    w, l = size
    return {"name": name, "model": model, "d": d, "g": g, "s": s, "b": b, "w": round(w, 4), "l": round(l, 4)}


def nmos(name, d, g, s, size, model=HV_N):
    return mos(name, model, d, g, s, "vss", size)


def pmos(name, d, g, s, size, well="vdd"):
    return mos(name, HV_P, d, g, s, well, size)


def width(size, factor):
    """A size whose width is factor times the given one."""
    return (size[0] * factor, size[1])


def units(value, what):
    """A whole number of unit devices, or TunePLLError."""
    count = round(value)
    if count < 1 or abs(value - count) > 1e-9:
        raise TunePLLError(f"{what} = {value:g} must be a whole number of units, at least 1")
    return count


# ======================================================================
# Cells
# ======================================================================

def caps(params):
    """C_vco and C_bias as cap_cmim units of the compact array's size."""
    side = unit_side(params.unit_ff)
    count = units(params.cratio, "C_vco/C_bias")
    devices = [{"name": f"cv{index}", "model": CAP, "p": "cvco", "n": "vss", "w": side, "l": side}
               for index in range(count)]
    devices.append({"name": "cb0", "model": CAP, "p": "cbias", "n": "vss", "w": side, "l": side})
    return devices


def bias():
    fast = (FAST_W, FAST_L)
    return [
        # V-to-I into the master of the copies
        pmos("vtoibound", "vtoisource", "vss", "vdd", VTOI_BOUND),
        pmos("vtoi", "nbias", "vctrl", "vtoisource", VTOI),
        nmos("master", "nbias", "nbias", "vss", MATCHED),
        # pMOS master
        nmos("pfeed", "pbias", "nbias", "vss", MATCHED),
        pmos("pdiode", "pbias", "pbias", "vdd", MATCHED),
        # short masters at FAST_CURRENT times I_tune
        nmos("pfastfeed", "pfast", "nbias", "vss", width(SHORT, FAST_CURRENT)),
        pmos("pfastdiode", "pfast", "pfast", "vdd", fast),
        pmos("nfastfeed", "nfast", "pbias", "vdd", width(SHORT, FAST_CURRENT)),
        nmos("nfastdiode", "nfast", "nfast", "vss", fast),
        # monitor
        nmos("monitor", "itune", "nbias", "vss", MATCHED),
        # fast bias line capacitors; the matched copies' gates hold nbias and pbias
        nmos("nfastcap", "vss", "nfast", "vss", DECOUPLE),
        pmos("pfastcap", "vdd", "pfast", "vdd", DECOUPLE),
    ]


def fast_copy(size_factor):
    """Width factor of a device on pfast or nfast that carries size_factor times I_tune."""
    return size_factor / FAST_CURRENT


def vco(params):
    fast = (FAST_W, FAST_L)
    devices = [
        # ramp: I_tune up through a pMOS copy, down through an nMOS copy
        pmos("rampsource", "rampup", "pbias", "vdd", MATCHED),
        pmos("rampupswitch", "vc", "state", "rampup", RAMP_SWITCH),
        nmos("rampdownswitch", "vc", "state", "rampdown", RAMP_SWITCH),
        nmos("rampsink", "rampdown", "nbias", "vss", MATCHED),
        # the idle copy's current is steered into a clamp a threshold from the far rail, so
        # that neither copy leaves saturation at an edge; the clamp turns with the first
        # inverter's output, before the switch, and a copy of 2 I_tune in series bounds what
        # it can take from vc while both are on
        pmos("rampupdump", "updump", "stateb", "rampup", RAMP_SWITCH),
        nmos("updumplimit", "updump", "nbias", "vss", width(SHORT, 2)),
        nmos("rampdowndump", "downdump", "stateb", "rampdown", RAMP_SWITCH),
        pmos("downdumplimit", "downdump", "pbias", "vdd", width(SHORT, 2)),
    ]

    # threshold units: 1 + 1/X always on, Y - 1/X more while ramping up, so that the
    # units on are 1 + Y while ramping up and 1 + 1/X while ramping down; one group
    # switches, so the trip has no partly switched state
    base, extra = threshold_units(params)
    devices += [pmos(f"unit{index}", "sense", "vc", "vdd", THRESHOLD_UNIT) for index in range(base)]
    devices += [pmos(f"unity{index}", "ydrain", "vc", "vdd", THRESHOLD_UNIT) for index in range(extra)]
    devices += [
        # the switched group keeps its source on vdd and its current flowing: its drain is
        # steered into the sense node or dumped to vss, so no unit turns on or off at a trip
        pmos("ysteer", "sense", "state", "ydrain", UNIT_SWITCH),
        nmos("ydump", "ydrain", "state", "vss", UNIT_SWITCH),
    ]

    # sense node: a sink of (1 - DIODE_SHARE) I_R and a diode that keeps the rest; one gain
    # device pulls the decision node against the source
    share = DIODE_SHARE * REFERENCE_CURRENT
    devices += [
        nmos("sink", "sense", "nfast", "vss", width(fast, fast_copy(REFERENCE_CURRENT * (1 - DIODE_SHARE)))),
        nmos("sensediode", "sense", "sense", "vss", SENSE_DIODE),
        nmos("gain", "decide", "sense", "vss", GAIN_DEVICE),
        pmos("gainsource", "decide", "gainmaster", "vdd", width(GAIN_MASTER, GAIN_RATIO)),
        # the source's master, fed by replicas of the gain device and the sense diode
        pmos("gainmaster", "gainmaster", "gainmaster", "vdd", GAIN_MASTER),
        nmos("gainreplica", "gainmaster", "replica", "vss", GAIN_DEVICE),
        nmos("replicadiode", "replica", "replica", "vss", SENSE_DIODE),
        pmos("replicafeed", "replica", "pbias", "vdd", width(SHORT, share / GAIN_RATIO)),
    ]

    # starved inverters: decide -> stateb -> state, and the fvco buffer from the state, so that
    # fvco follows the node that turns the ramp and stateb carries only inv2 and the clamps
    for name, source, drain, starve in (("inv1", "decide", "stateb", STARVE), ("inv2", "stateb", "state", STARVE),
                                        ("inv3", "state", "fvcob", STARVE), ("inv4", "fvcob", "fvco", STARVE)):
        devices += [
            pmos(f"{name}starvep", f"{name}p", "pfast", "vdd", width(fast, fast_copy(starve))),
            pmos(f"{name}p", drain, source, f"{name}p", LOGIC),
            nmos(f"{name}n", drain, source, f"{name}n", LOGIC),
            nmos(f"{name}starven", f"{name}n", "nfast", "vss", width(fast, fast_copy(starve))),
        ]
    return devices


def filter_():
    return [
        nmos("m1", "isens", "isens", "vss", M12, model=LV_N),
        nmos("m2", "ibias", "vbias", "vss", M12, model=LV_N),
        pmos("m3", "vbias", "vbias", "follow", M34, well="follow"),
        pmos("m4", "m4drain", "isens", "follow", M34, well="follow"),
        nmos("m3sink", "vbias", "nbias", "vss", MATCHED),
        nmos("m4sink", "m4drain", "nbias", "vss", MATCHED),
        pmos("followsource", "follow", "pbias", "vdd", width(SHORT, SOURCE_COPIES)),
        nmos("follower", "follow", "m4drain", "vss", FOLLOWER),
    ]


def top_instances():
    bias_nets = ["nbias", "pbias", "pfast", "nfast"]
    return [
        {"name": "bias", "cell": "tunepll_bias", "nets": ["vdd", "vss", "vctrl"] + bias_nets + ["itune"]},
        {"name": "vco", "cell": "tunepll_vco", "nets": ["vdd", "vss"] + bias_nets + ["vc", "fvco"]},
        {"name": "filter", "cell": "tunepll_filter", "nets": ["vdd", "vss", "nbias", "pbias", "isens", "ibias", "vbias"]},
        {"name": "caps", "cell": "tunepll_caps", "nets": ["vc", "vbias", "vss"]},
    ]


def plan(params):
    """The core's cells, leaves first, each with its ports, devices and instances."""
    cells = [
        {"name": "tunepll_caps", "devices": caps(params), "instances": []},
        {"name": "tunepll_bias", "devices": bias(), "instances": []},
        {"name": "tunepll_vco", "devices": vco(params), "instances": []},
        {"name": "tunepll_filter", "devices": filter_(), "instances": []},
        {"name": TOP, "devices": [], "instances": top_instances()},
    ]
    for cell in cells:
        cell["ports"] = PORTS[cell["name"]]
    side = unit_side(params.unit_ff)
    return {
        "primitive": "block",
        "cell": TOP,
        "top": TOP,
        "cells": cells,
        "params": {"fref_hz": params.fref_hz, "X": params.X, "Y": params.Y, "cratio": params.cratio,
                   "unit_ff": params.unit_ff, "unit_side": side, "c_unit_ff": round(unit_cap(side, side), 4),
                   "fc_ratio": params.fc_ratio},
    }


def threshold_units(params):
    """Units always on (1 + 1/X) and units switched in while ramping up (Y - 1/X)."""
    base = units(1 + 1 / params.X, "1 + 1/X")
    extra = units(params.Y - 1 / params.X, "Y - 1/X")
    return base, extra

