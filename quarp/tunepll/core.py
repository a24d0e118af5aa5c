# ----------------------------------------------------------------------
# core.py   TunePLL: bias, VCO, filter, arrays, phase detector and charge pump
# ----------------------------------------------------------------------

from ..kit import MODELS
from ..prims.caparray.units import unit_cap, unit_side
from .params import TunePLLError

TOP = "tunepll"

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

# V-to-I: weak inversion near lock; a long device with its gate on vss, in series with its
# drain, bounds the cold-start current with vctrl at 0 V and leaves the source on vdd, so
# that the V-to-I stays exponential up to the largest locked current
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

# proportional path: K_P I_tune as PROP_COPY units of SHORT copying diodes of PROP_DIODE units,
# which a matched copy of I_tune feeds, steered into the ramp copies' diodes during UP or DN;
# ratios of one geometry, because SHORT itself carries 1.6 I_tune against MATCHED's master
# (tt, 27 degC)
PROP_DIODE           = 5
PROP_COPY            = 2

# phase detector and aid logic: each gate starved by copies of LOGIC_STARVE I_tune
LOGIC_STARVE         = 16

# charge pump: I_tune/PUMP_RATIO, one SHORT unit copying diodes of PUMP_RATIO units that matched
# copies of I_tune feed; the aid adds AID units to DN's while the VCO runs above fref
PUMP_RATIO           = 16
AID                  = 8
# held switches of the C_unit study's length at 100 fF, and charge-cancelling dummies of
# half their length
PUMP_SWITCH          = (0.3, 4.4)
PUMP_DUMMY           = (0.3, 2.2)
# the buffer that holds the off side of the pump at vctrl
BUF_INPUT            = (2.0, 1.0)
BUF_LOAD             = (1.0, 2.0)
BUF_CURRENT          = 2

LOOP_UNITS           = 7

# filter: M1, M2 matched lv near the minimum; M3, M4 small hv in weak inversion
M12                  = (0.5, 0.5)
M34                  = (0.8, 1.0)
FOLLOWER             = (1.0, 1.0)
SOURCE_COPIES        = 3

PORTS = {
    "tunepll_caps":   ["cvco", "cbias", "vss"],
    "tunepll_bias":   ["vdd", "vss", "vctrl", "nbias", "pbias", "pfast", "nfast", "itune"],
    "tunepll_vco":    ["vdd", "vss", "nbias", "pbias", "pfast", "nfast", "vc", "fvco", "up", "upb", "dn", "dnb"],
    "tunepll_filter": ["vdd", "vss", "nbias", "pbias", "isens", "ibias", "vbias"],
    "tunepll_loop":   ["vdd", "vss", "fref", "fvco", "nbias", "pbias", "pfast", "nfast", "vctrl",
                       "up", "upb", "dn", "dnb"],
    "tunepll_cloop":  ["vctrl", "vss"],
    TOP:              ["vdd", "vss", "fref", "fvco", "isens", "ibias", "itune", "vctrl"],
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
        pmos("vtoi", "vtoidrain", "vctrl", "vdd", VTOI),
        pmos("vtoibound", "nbias", "vss", "vtoidrain", VTOI_BOUND),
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
        # the ramp's own masters, fed by matched copies of I_tune, so that the proportional
        # path can scale both ramp currents from their diodes
        nmos("vcopfeed", "pvco", "nbias", "vss", MATCHED),
        pmos("vcopdiode", "pvco", "pvco", "vdd", MATCHED),
        pmos("vconfeed", "nvco", "pbias", "vdd", MATCHED),
        nmos("vcondiode", "nvco", "nvco", "vss", MATCHED),
        # ramp: I_tune up through a pMOS copy, down through an nMOS copy
        pmos("rampsource", "rampup", "pvco", "vdd", MATCHED),
        pmos("rampupswitch", "vc", "state", "rampup", RAMP_SWITCH),
        nmos("rampdownswitch", "vc", "state", "rampdown", RAMP_SWITCH),
        nmos("rampsink", "rampdown", "nvco", "vss", MATCHED),
        # the idle copy's current is steered into a clamp a threshold from the far rail, so
        # that neither copy leaves saturation at an edge; the clamp turns with the first
        # inverter's output, before the switch, and a copy of 2 I_tune in series bounds what
        # it can take from vc while both are on
        pmos("rampupdump", "updump", "stateb", "rampup", RAMP_SWITCH),
        nmos("updumplimit", "updump", "nbias", "vss", width(SHORT, 2)),
        nmos("rampdowndump", "downdump", "stateb", "rampdown", RAMP_SWITCH),
        pmos("downdumplimit", "downdump", "pbias", "vdd", width(SHORT, 2)),
        # proportional path: during UP each ramp diode carries K_P I_tune more, during DN K_P
        # I_tune less, so both ramp currents follow by (1 +- K_P) within a small share of the
        # period. Each copy is steered between its diode and the far rail, so its drain stays
        # near one voltage and its switches' charges meet their complements
        nmos("propfeed", "propp", "nbias", "vss", MATCHED),
        pmos("proppdiode", "propp", "propp", "vdd", width(SHORT, PROP_DIODE)),
        pmos("propnfeed", "propn", "pbias", "vdd", MATCHED),
        nmos("propndiode", "propn", "propn", "vss", width(SHORT, PROP_DIODE)),
        # UP: a sink from pvco and a source into nvco
        nmos("fasterpsink", "fasterp", "propn", "vss", width(SHORT, PROP_COPY)),
        nmos("fasterpon", "pvco", "up", "fasterp", RAMP_SWITCH),
        nmos("fasterpoff", "vdd", "upb", "fasterp", RAMP_SWITCH),
        pmos("fasternsource", "fastern", "propp", "vdd", width(SHORT, PROP_COPY)),
        pmos("fasternon", "nvco", "upb", "fastern", RAMP_SWITCH),
        pmos("fasternoff", "vss", "up", "fastern", RAMP_SWITCH),
        # DN: a source into pvco and a sink from nvco
        pmos("slowerpsource", "slowerp", "propp", "vdd", width(SHORT, PROP_COPY)),
        pmos("slowerpon", "pvco", "dnb", "slowerp", RAMP_SWITCH),
        pmos("slowerpoff", "vss", "dn", "slowerp", RAMP_SWITCH),
        nmos("slowernsink", "slowern", "propn", "vss", width(SHORT, PROP_COPY)),
        nmos("slowernon", "nvco", "dn", "slowern", RAMP_SWITCH),
        nmos("slowernoff", "vdd", "dnb", "slowern", RAMP_SWITCH),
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
    # fvco follows the node that turns the ramp and stateb carries only inv2 and the clamps.
    # The buffer has starve masters of its own: on pfast and nfast, its current while it drove
    # the phase detector's input moved the comparator's reference at the trip, and the state
    # switched twice a half period (typ, 27 degC, 2.5 nA)
    devices += [
        nmos("pbuffeed", "pbuf", "nbias", "vss", width(SHORT, FAST_CURRENT)),
        pmos("pbufdiode", "pbuf", "pbuf", "vdd", fast),
        pmos("nbuffeed", "nbuf", "pbias", "vdd", width(SHORT, FAST_CURRENT)),
        nmos("nbufdiode", "nbuf", "nbuf", "vss", fast),
        nmos("nbufcap", "vss", "nbuf", "vss", DECOUPLE),
        pmos("pbufcap", "vdd", "pbuf", "vdd", DECOUPLE),
    ]
    for name, source, drain, starve, pline, nline in (
            ("inv1", "decide", "stateb", STARVE, "pfast", "nfast"), ("inv2", "stateb", "state", STARVE, "pfast", "nfast"),
            ("inv3", "state", "fvcob", STARVE, "pbuf", "nbuf"), ("inv4", "fvcob", "fvco", STARVE, "pbuf", "nbuf")):
        devices += [
            pmos(f"{name}starvep", f"{name}p", pline, "vdd", width(fast, fast_copy(starve))),
            pmos(f"{name}p", drain, source, f"{name}p", LOGIC),
            nmos(f"{name}n", drain, source, f"{name}n", LOGIC),
            nmos(f"{name}starven", f"{name}n", nline, "vss", width(fast, fast_copy(starve))),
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


# ======================================================================
# Phase detector, aid and charge pump
# ======================================================================

def dual(term):
    """The pull-up network of a pull-down network: series and parallel exchanged."""
    if isinstance(term, str):
        return term
    kind, *parts = term
    return ("p" if kind == "s" else "s", *[dual(part) for part in parts])


def stack(devices, make, term, top, bottom, prefix):
    """Devices of a series ('s') and parallel ('p') network of gate inputs between top and bottom."""
    if isinstance(term, str):
        devices.append(make(f"{prefix}{len(devices)}", top, term, bottom))
        return
    kind, *parts = term
    if kind == "p":
        for part in parts:
            stack(devices, make, part, top, bottom, prefix)
        return
    nodes = [top] + [f"{prefix}{len(devices)}s{index}" for index in range(len(parts) - 1)] + [bottom]
    for index, part in enumerate(parts):
        stack(devices, make, part, nodes[index], nodes[index + 1], prefix)


def gate(name, pulldown):
    """A static CMOS gate with output name, each side starved by a copy of LOGIC_STARVE I_tune
    from the loop's own logic bias lines:
    pulldown between the output and its nMOS rail, its dual between its pMOS rail and the output."""
    fast = (FAST_W, FAST_L)
    lower, upper = [], []
    stack(lower, lambda device, d, g, s: nmos(device, d, g, s, LOGIC), pulldown, name, f"{name}vn", f"{name}n")
    stack(upper, lambda device, d, g, s: pmos(device, d, g, s, LOGIC), dual(pulldown), name, f"{name}vp", f"{name}p")
    return lower + upper + [
        pmos(f"{name}starvep", f"{name}vp", "plogic", "vdd", width(fast, fast_copy(LOGIC_STARVE))),
        nmos(f"{name}starven", f"{name}vn", "nlogic", "vss", width(fast, fast_copy(LOGIC_STARVE))),
    ]


# the gates of the phase detector and the aid, each (output, pull-down network); an input name
# alone is an inverter, ("s", a, b) a NAND, ("p", a, b) a NOR
LOGIC_GATES = [
    # tri-state detector: a flip-flop of D = 1 on each edge, cleared by rst = UP and DN.
    # The master m is set while the clock is low and cleared by rst; the output is set on the
    # clock's rise from m and held until rst
    ("frefb", "fref"),
    # fvco enters through one gate only, and its buffered copy vclk clocks the gates
    ("fvcoin", "fvco"),
    ("vclk", "fvcoin"),
    ("fvcob", "vclk"),
    ("mrefb", ("p", "frefb", ("s", "mref", "rstb"))),
    ("mref", "mrefb"),
    ("upb", ("s", "rstb", ("p", ("s", "fref", "mref"), "up"))),
    ("up", "upb"),
    ("mvcob", ("p", "fvcob", ("s", "mvco", "rstb"))),
    ("mvco", "mvcob"),
    ("dnb", ("s", "rstb", ("p", ("s", "vclk", "mvco"), "dn"))),
    ("dn", "dnb"),
    # reset: a C-element of UP and DN, set when both are high and held until both are low, so
    # that the output that clears first cannot end the reset before the other has cleared. A
    # NAND of UP and DN ended it as soon as DN fell, and UP stayed set through the next cycles
    # (the pump bench at typ, 27 degC, 2 kHz, with fref's and fvco's edges together)
    ("rstb", ("p", ("s", "up", "dn"), ("s", "rst", ("p", "up", "dn")))),
    ("rst", "rstb"),
    # aid: at each fvco edge a flip-flop takes DN as it was before the edge (its master is open
    # while fvco is low, its slave while fvco is high, each with the consensus term that holds
    # it through the clock's overlap), and UP clears it. DN already high at an fvco edge means
    # two VCO edges within one reference edge's reach, a VCO above fref, and the aid's pump
    # then joins DN's until the next fref edge
    ("sampleb", ("p", ("s", "fvcob", "dn"), ("s", "vclk", "sample"), ("s", "dn", "sample"))),
    ("sample", "sampleb"),
    ("fastb", ("s", "upb", ("p", ("s", "vclk", "sample"), ("s", "fvcob", "fast"), ("s", "sample", "fast")))),
    ("fast", "fastb"),
    ("aidb", ("s", "fast", "dn")),
    ("aid", "aidb"),
]


def loop_():
    fast = (FAST_W, FAST_L)
    devices = [
        # the logic's own starve masters at FAST_CURRENT I_tune, apart from the comparator's
        # pfast and nfast, so that the detector's edges do not reach the comparator's reference
        nmos("plogicfeed", "plogic", "nbias", "vss", width(SHORT, FAST_CURRENT)),
        pmos("plogicdiode", "plogic", "plogic", "vdd", fast),
        pmos("nlogicfeed", "nlogic", "pbias", "vdd", width(SHORT, FAST_CURRENT)),
        nmos("nlogicdiode", "nlogic", "nlogic", "vss", fast),
        nmos("nlogiccap", "vss", "nlogic", "vss", DECOUPLE),
        pmos("plogiccap", "vdd", "plogic", "vdd", DECOUPLE),
    ]
    for out, pulldown in LOGIC_GATES:
        devices += gate(out, pulldown)
    # pump currents: I_tune into diodes of PUMP_RATIO/2 SHORT units, copied by two units in
    # series, so that every device of the ratio has one geometry. One wide diode against a
    # narrow copy set DN at 1.56 and UP at 0.86 times I_tune/16, a ratio of 1.81 (the pump
    # bench, typ, 27 degC, 50 kHz), through the width's own threshold shift
    diodes = PUMP_RATIO // 2
    devices += [nmos("pumpfeed", "pumpp", "nbias", "vss", MATCHED),
                pmos("pumppfeed", "pumpn", "pbias", "vdd", MATCHED)]
    devices += [pmos(f"pumppdiode{index}", "pumpp", "pumpp", "vdd", SHORT) for index in range(diodes)]
    devices += [nmos(f"pumpndiode{index}", "pumpn", "pumpn", "vss", SHORT) for index in range(diodes)]
    devices += [
        pmos("pumpsource", "pumpsrcmid", "pumpp", "vdd", SHORT),
        pmos("pumpsourcelow", "pumpsrc", "pumpp", "pumpsrcmid", SHORT),
        nmos("pumpsink", "pumpsnkmid", "pumpn", "vss", SHORT),
        nmos("pumpsinkhigh", "pumpsnk", "pumpn", "pumpsnkmid", SHORT),
    ]
    # the aid's AID pump units as diode units in parallel, each carrying two pump units
    devices += [pmos(f"aidsource{index}", "aidsrc", "pumpp", "vdd", SHORT) for index in range(AID // 2)]
    devices += [
        # each pump current is steered into vctrl or into the buffer that holds vctrl's voltage,
        # so the off switch sees no voltage and the copy's drain never moves
        pmos("dnon", "vctrl", "dnb", "pumpsrc", PUMP_SWITCH),
        pmos("dnoff", "vbuf", "dn", "pumpsrc", PUMP_SWITCH),
        nmos("upon", "vctrl", "up", "pumpsnk", PUMP_SWITCH),
        nmos("upoff", "vbuf", "upb", "pumpsnk", PUMP_SWITCH),
        # the aid's idle current goes to vss: into the buffer, it moved vbuf 35 mV to 38 mV
        # above vctrl (the pump bench, typ, 27 degC), and the buffer is the off path of the pump
        pmos("aidon", "vctrl", "aidb", "aidsrc", PUMP_SWITCH),
        pmos("aidoff", "vss", "aid", "aidsrc", PUMP_SWITCH),
        # dummies on vctrl driven by the switches' complements take back their channel charge
        pmos("dndummy", "vctrl", "dn", "vctrl", PUMP_DUMMY),
        nmos("updummy", "vctrl", "upb", "vctrl", PUMP_DUMMY),
        # unity-gain buffer of vctrl, nMOS input pair on a tail of BUF_CURRENT I_tune
        nmos("bufplus", "bufmirror", "vctrl", "buftail", BUF_INPUT),
        nmos("bufminus", "vbuf", "vbuf", "buftail", BUF_INPUT),
        pmos("bufdiode", "bufmirror", "bufmirror", "vdd", BUF_LOAD),
        pmos("bufload", "vbuf", "bufmirror", "vdd", BUF_LOAD),
        nmos("buftail", "buftail", "nbias", "vss", width(SHORT, BUF_CURRENT)),
        # the buffer's output is the off side of both pumps; the switches' gate edges kicked it by
        # +150 mV and -140 mV at fast, 85 degC, 2 kHz, and the source's drain node, which follows
        # it while off, gave vctrl 1.0 fC at each DN pulse (the pump bench, by hand)
        nmos("vbufcap", "vss", "vbuf", "vss", DECOUPLE),
    ]
    return devices


def cloop(params):
    """C_loop as LOOP_UNITS cap_cmim units of the compact array's size, to vss."""
    side = unit_side(params.unit_ff)
    return [{"name": f"cl{index}", "model": CAP, "p": "vctrl", "n": "vss", "w": side, "l": side}
            for index in range(LOOP_UNITS)]


def top_instances():
    bias_nets = ["nbias", "pbias", "pfast", "nfast"]
    pulses = ["up", "upb", "dn", "dnb"]
    return [
        {"name": "bias", "cell": "tunepll_bias", "nets": ["vdd", "vss", "vctrl"] + bias_nets + ["itune"]},
        {"name": "vco", "cell": "tunepll_vco", "nets": ["vdd", "vss"] + bias_nets + ["vc", "fvco"] + pulses},
        {"name": "filter", "cell": "tunepll_filter", "nets": ["vdd", "vss", "nbias", "pbias", "isens", "ibias", "vbias"]},
        {"name": "caps", "cell": "tunepll_caps", "nets": ["vc", "vbias", "vss"]},
        {"name": "loop", "cell": "tunepll_loop", "nets": ["vdd", "vss", "fref", "fvco"] + bias_nets + ["vctrl"] + pulses},
        {"name": "cloop", "cell": "tunepll_cloop", "nets": ["vctrl", "vss"]},
    ]


def plan(params):
    """The core's cells, leaves first, each with its ports, devices and instances."""
    cells = [
        {"name": "tunepll_caps", "devices": caps(params), "instances": []},
        {"name": "tunepll_bias", "devices": bias(), "instances": []},
        {"name": "tunepll_vco", "devices": vco(params), "instances": []},
        {"name": "tunepll_filter", "devices": filter_(), "instances": []},
        {"name": "tunepll_loop", "devices": loop_(), "instances": []},
        {"name": "tunepll_cloop", "devices": cloop(params), "instances": []},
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

