# ----------------------------------------------------------------------
# cunit.py   C_unit study: currents, leakage and V_bias load
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from ..kit import MIN_W, MODELS, KIT, QuarpError, ngspice_models, pdk_root, rule
from .pll import (
    K_I_START,
    K_P_START,
    AnalysisError,
    itune_at_lock,
    loop_gains,
    number,
    positive,
    static_offset,
    thvco,
)
from .table import current_table, format_table

# ======================================================================
# Study constants
# ======================================================================

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
CASES   = ROOT / "tests" / "cases"
BUILD   = ROOT / "build" / "cunit"

LEAKAGE_CASE = CASES / "cunit_leakage.txt"
VBIAS_CASE   = CASES / "cunit_vbias.txt"
WIRING_CASE  = CASES / "caparray_compact_extracted.txt"

UNITS_FF   = (50, 65, 80, 100)
VCO_UNITS  = 15
BIAS_UNITS = 1
LOOP_UNITS = 7

# smallest locked I_tune: 85 degC, 2 kHz, smallest slope factor
HOT        = 85.0
F_SLOW     = 2e3
N_SMALLEST = 1.33

# V-to-I and V_thvco devices are both hv pMOS
N_PMOS     = (1.49, 1.82)

VCO_SHARE  = 0.01
LOOP_SHARE = 0.025
BIAS_SHARE = 0.06
OFFSET_CAP = 0.02

# outlines: TunePLL's row 6 and its stretch outline, in um2; cap_cmim mismatch 1 %·um over the side
BLOCK_AREA   = 2500.0
STRETCH_AREA = 40.0 * 40.0
CMIM_SPREAD  = 0.01

# switch sweep
NMOS           = MODELS[("hv", "n")]
PMOS           = MODELS[("hv", "p")]
SWITCH_W       = MIN_W["hv"]
LENGTHS        = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0)
DRAIN_VOLTAGES = (1.2, 0.01)
SWITCH_CORNERS = ("ff", "sf")
SUPPLY         = 1.2

# the plan's hv off current at W/L = 1 um / 1 um, 1.2 V, 85 degC
PLAN_OFF = {
    (NMOS, "tt"): 0.63e-12,
    (NMOS, "ff"): 1.7e-12,
    (PMOS, "tt"): 1.2e-12,
    (PMOS, "ff"): 2.8e-12,
}

# V_bias devices: role, model, sizes (w, l) in um, currents in A
I_SENS     = 1e-6
I_TUNES    = (1e-10, 3e-9)
M2_SIZES   = ((0.5, 0.5), (1.0, 0.5))
PAIR_SIZES = ((1.0, 1.0), (1.0, 2.0), (1.5, 2.0))
ROLES = {
    "m2": (MODELS[("lv", "n")], M2_SIZES, (I_SENS,)),
    "m3": (PMOS, PAIR_SIZES, I_TUNES),
    "m4": (PMOS, PAIR_SIZES, I_TUNES),
}
CAP_CORNERS  = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0)
TYPICAL      = ("tt", 27.0)
FREQUENCY    = 1e3
HELD_DRAIN   = 0.6
BIAS_MARGIN  = 0.01

# the charge check deck's points, against the same points of the .ac runs
CHECK_POINTS    = (("m2", 0.5, 0.5, I_SENS), ("m4", 1.0, 1.0, 1e-10), ("m3", 1.0, 1.0, 1e-10))
CHECK_AGREEMENT = 0.03

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

FIGURE = re.compile(r"^(ioff|cap|bias|check)((?: [a-z]+=\S+)+) = (\S+)$")
FAULT  = re.compile(r"error|fail|abort|warning|no such|too small|singular|not found", re.IGNORECASE)


class StudyError(AnalysisError):
    """A study run or results file that cannot be used."""


class OffPoint(NamedTuple):
    device: str
    corner: str
    temperature: float
    w: float
    l: float
    vds: float


class CapPoint(NamedTuple):
    role: str
    device: str
    corner: str
    temperature: float
    w: float
    l: float
    current: float


def exact(value):
    """A float as the decks print it, so that keys compare equal."""
    return float(f"{value:g}")


# ======================================================================
# Currents and leakage limits
# ======================================================================

def unit_farads(C_unit):
    """C_unit in F, from a positive value in F."""
    C_unit = positive(C_unit, "C_unit")
    if C_unit > 1e-9:
        raise AnalysisError(f"C_unit = {C_unit:g} F is not a MIM unit; give it in farads")
    return C_unit


def itune_table(C_unit):
    """Rows of I_tune at 2 kHz and 50 kHz, -40 to 85 degC, n from 1.33 to 1.82."""
    return current_table(C_unit=unit_farads(C_unit), units=VCO_UNITS)


def smallest_itune(C_unit):
    """I_tune at 85 degC, 2 kHz and n = 1.33, in A."""
    return itune_at_lock(thvco(HOT, N_SMALLEST), VCO_UNITS * unit_farads(C_unit), F_SLOW)


def pump_ratio(K_I=K_I_START):
    """k_i that gives K_I on the lead side at the greatest n_t/n_i."""
    K_I = positive(K_I, "K_I")
    gains = loop_gains(K_P_START, 1.0, VCO_UNITS, LOOP_UNITS, n_t=max(N_PMOS), n_i=min(N_PMOS))
    return K_I / gains.lead.K_I


class Limits(NamedTuple):
    itune: float
    k_i: float
    vco: float
    loop: float


def leakage_limits(C_unit):
    """Leakage a unit allows on C_vco and on C_loop, in A."""
    itune = smallest_itune(C_unit)
    k_i = pump_ratio()
    return Limits(itune, k_i, VCO_SHARE * itune, LOOP_SHARE * k_i * itune)


# ======================================================================
# Switch length
# ======================================================================

class Need(NamedTuple):
    length: float | None
    current: float
    met: bool


def curve_points(curve, corner):
    """Sorted (L, I) of one corner, every L and I above 0."""
    if not curve:
        raise AnalysisError(f"corner {corner} has no swept length")
    points = sorted((positive(length, f"L of {corner}"), positive(current, f"off current of {corner} at L = {length}"))
                    for length, current in curve.items())
    return points


def interpolate(points, length):
    """Off current at length, log(I) linear in L between swept points."""
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= length <= right:
            share = (length - left) / (right - left)
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    if len(points) == 1 and length == points[0][0]:
        return points[0][1]
    raise AnalysisError(f"L = {length:g} um lies outside the swept {points[0][0]:g} to {points[-1][0]:g} um")


def switch_length(curves, limit):
    """Least L at which every corner's off current is within limit.

    curves maps a corner to {L in um: off current in A}, every corner swept
    at the same lengths."""
    limit = positive(limit, "leakage limit")
    if not curves:
        raise AnalysisError("the switch length needs at least one corner")
    table = {corner: curve_points(curve, corner) for corner, curve in curves.items()}
    lengths = {tuple(length for length, _ in points) for points in table.values()}
    if len(lengths) != 1:
        raise AnalysisError("every corner must be swept at the same lengths")
    lengths = next(iter(lengths))

    def worst(length):
        return max(interpolate(points, length) for points in table.values())

    # the first length within the limit is the shortest swept one or a corner's crossing
    candidates = {lengths[0]}
    for points in table.values():
        for (left, low), (right, high) in zip(points, points[1:]):
            if (low - limit) * (high - limit) > 0:
                continue
            if low == high:
                candidates.add(left)
            else:
                candidates.add(left + (right - left) * math.log(limit / low) / math.log(high / low))
    for length in sorted(candidates):
        current = worst(length)
        if current <= limit * (1 + 1e-9):
            return Need(length, current, True)
    return Need(None, worst(lengths[-1]), False)


def switch_curves(leakage, vds, corners=SWITCH_CORNERS):
    """{corner: {L: I_off,n + I_off,p}} at the switch width, 85 degC."""
    vds = exact(number(vds, "V_DS"))
    curves = {}
    for corner in corners:
        curve = {}
        for length in LENGTHS:
            total = 0.0
            for device in (NMOS, PMOS):
                point = OffPoint(device, corner, HOT, exact(SWITCH_W), exact(length), vds)
                if point not in leakage:
                    raise StudyError(f"no off current for {point}")
                total += leakage[point]
            curve[length] = total
        curves[corner] = curve
    return curves


def unit_lengths(leakage, C_unit):
    """Need per (node, V_DS), node 'vco' or 'loop'."""
    limits = leakage_limits(C_unit)
    needs = {}
    for vds in DRAIN_VOLTAGES:
        curves = switch_curves(leakage, vds)
        needs["vco", vds] = switch_length(curves, limits.vco)
        needs["loop", vds] = switch_length(curves, limits.loop)
    return needs


def leakage_offset(leak, C_unit, f_ref=F_SLOW):
    """phi_0 and the I_tune shift k_p*phi_0 from leak on C_loop at the smallest I_tune."""
    leak = number(leak, "leakage")
    T_ref = 1 / positive(f_ref, "f_ref")
    limits = leakage_limits(C_unit)
    return static_offset(leak * T_ref, limits.k_i, limits.itune, T_ref, K_P_START)


# ======================================================================
# V_bias load
# ======================================================================

class Share(NamedTuple):
    share: float
    kept: bool


def vbias_share(C_M2, C_M3, C_M4, C_wire, C_unit):
    """Fixed capacitance on V_bias over C_bias, kept at 6 % or less."""
    devices = [positive(value, name) for value, name in ((C_M2, "C_M2"), (C_M3, "C_M3"), (C_M4, "C_M4"))]
    wire = number(C_wire, "C_wire")
    if wire < 0:
        raise AnalysisError(f"C_wire must be 0 or above, not {wire:g}")
    share = (sum(devices) + wire) / (BIAS_UNITS * unit_farads(C_unit))
    return Share(share, share <= BIAS_SHARE)


class Spread(NamedTuple):
    typical: dict
    worst: float
    where: CapPoint


def capacitance_spread(capacitance, role, w, l):
    """tt, 27 degC value per current, and the greatest over corners, temperatures and currents."""
    if role not in ROLES:
        raise AnalysisError(f"unknown V_bias device {role!r}; known are {', '.join(ROLES)}")
    w, l = exact(positive(w, "w")), exact(positive(l, "l"))
    found = {point: value for point, value in capacitance.items()
             if point.role == role and point.w == w and point.l == l}
    if not found:
        raise StudyError(f"no capacitance for {role} at W/L = {w:g}/{l:g} um")
    where = max(found, key=found.get)
    typical = {point.current: value for point, value in found.items()
               if (point.corner, point.temperature) == TYPICAL}
    if not typical:
        raise StudyError(f"no tt, 27 degC capacitance for {role} at W/L = {w:g}/{l:g} um")
    return Spread(typical, found[where], where)


# ======================================================================
# Decks
# ======================================================================

def junction(w):
    """(area in um2, perimeter in um) of one drain or source as the kit's MOS PCells draw one finger.

    The PCells put contact enclosure, contact and contact to gate space
    (Cnt_c, Cnt_a, Cnt_f) beside the gate; the perimeter includes the gate
    edge, as the kit's model counts it for one finger."""
    w = positive(w, "w")
    if w < 2 * rule("Cnt_c") + rule("Cnt_a") - 1e-9:
        raise AnalysisError(f"W = {w:g} um is narrower than one contact row; the PCell widens such a finger")
    length = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    return w * length, 2 * (w + length)


def card(name, rest):
    return f"{name:<6} {rest}"


def device_line(name, nodes, model, w, l):
    area, perimeter = junction(w)
    return card(name, f"{nodes}  {model}  w={w:g}u l={l:g}u "
                      f"ad={area:.6g}p as={area:.6g}p pd={perimeter:.6g}u ps={perimeter:.6g}u")


def osdi_lines():
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    return "\n".join(f"pre_osdi {folder / name}.osdi" for name in OSDI)


def leakage_points(corner):
    """The off-current points of one corner's run."""
    points = []
    if corner in SWITCH_CORNERS:
        points += [OffPoint(device, corner, HOT, exact(SWITCH_W), exact(length), exact(vds))
                   for device in (NMOS, PMOS) for length in LENGTHS for vds in DRAIN_VOLTAGES]
    if corner in ("tt", "ff"):
        points += [OffPoint(device, corner, HOT, 1.0, 1.0, SUPPLY) for device in (NMOS, PMOS)]
    if not points:
        raise AnalysisError(f"the leakage study has no run at corner {corner!r}")
    return points


def leakage_deck(corner):
    devices, figures = [], []
    for index, point in enumerate(leakage_points(corner)):
        if point.device == NMOS:
            nodes, drain, sign = f"d{index} 0 0 0", point.vds, "-"
        else:
            nodes, drain, sign = f"d{index} vdd vdd vdd", SUPPLY - point.vds, ""
        devices.append(device_line(f"x{index}", nodes, point.device, point.w, point.l))
        devices.append(card(f"vd{index}", f"d{index} 0  dc {drain:g}"))
        figures.append(f"let off{index} = {sign}i(vd{index})")
        figures.append(f'echo "{figure_text("ioff", point)} = $&off{index}"')
    template = (BENCHES / "leak.sp").read_text()
    return template.format(models=ngspice_models(), corner=corner, temperature=f"{HOT:g}",
                           devices="\n".join(devices), osdi=osdi_lines(), figures="\n".join(figures))


def capacitance_points(corner, temperature):
    return [CapPoint(role, model, corner, exact(temperature), exact(w), exact(l), exact(current))
            for role, (model, sizes, currents) in ROLES.items() for w, l in sizes for current in currents]


def vbias_deck(corner, temperature):
    points = capacitance_points(corner, temperature)
    smaller = min((index for index, point in enumerate(points) if point.role == "m2"),
                  key=lambda index: points[index].w * points[index].l)
    blocks = {name: [] for name in ("devices", "first", "drains", "second", "currents", "capacitances")}
    for index, point in enumerate(points):
        text = figure_text("cap", point)
        if point.role in ("m2", "m4"):
            # gate on V_bias, drain held at 0.6 V; M2's source on ground and the gate rising with the sweep,
            # M4's well and source on vdd and the gate falling
            rail, sense = ("0", 1) if point.role == "m2" else ("vdd", -1)
            blocks["devices"] += [device_line(f"x{index}", f"d{index} g{index} {rail} {rail}", point.device, point.w, point.l),
                                  card(f"vd{index}", f"d{index} 0  dc {HELD_DRAIN:g}"),
                                  card(f"e{index}", f"s{index} {rail}  sweep 0  {sense}"),
                                  card(f"va{index}", f"g{index} s{index}  dc 0 ac 1")]
            blocks["first"] += [f"meas dc gate{index} when i(vd{index})={-sense * point.current:g} cross=1",
                                f"let set{index} = {sense} * gate{index}",
                                f"alter va{index} dc = $&set{index}"]
            blocks["currents"] += [f"let bias{index} = {-sense} * i(vd{index})"]
        else:
            # drain on V_bias, well and source on vdd; the gate falls with the sweep
            blocks["devices"] += [device_line(f"x{index}", f"d{index} g{index} vdd vdd", point.device, point.w, point.l),
                                  card(f"va{index}", f"d{index} 0  dc {HELD_DRAIN:g} ac 1"),
                                  card(f"e{index}", f"s{index} vdd  sweep 0  -1"),
                                  card(f"vg{index}", f"g{index} s{index}  dc 0")]
            blocks["drains"] += [f"alter va{index} dc = $&gate{smaller}"]
            blocks["second"] += [f"meas dc gate{index} when i(va{index})={point.current:g} cross=1",
                                 f"let set{index} = -gate{index}",
                                 f"alter vg{index} dc = $&set{index}"]
            blocks["currents"] += [f"let bias{index} = i(va{index})"]
        blocks["currents"] += [f'echo "{figure_text("bias", point)} = $&bias{index}"']
        blocks["capacitances"] += [f"let cap{index} = -imag(i(va{index})) / (2 * pi * {FREQUENCY:g})",
                                   f'echo "{text} = $&cap{index}"']
    template = (BENCHES / "vbias.sp").read_text()
    return template.format(models=ngspice_models(), corner=corner, temperature=f"{temperature:g}",
                           osdi=osdi_lines(), frequency=f"{FREQUENCY:g}",
                           **{name: "\n".join(lines) for name, lines in blocks.items()})


def check_deck():
    return (BENCHES / "vbias_check.sp").read_text().format(models=ngspice_models(), osdi=osdi_lines())


def figure_text(kind, point):
    return kind + "".join(f" {field}={value:g}" if isinstance(value, float) else f" {field}={value}"
                          for field, value in point._asdict().items())


# ======================================================================
# Runs
# ======================================================================

def run_name(prefix, corner, temperature=None):
    if temperature is None:
        return f"{prefix}_{corner}"
    return f"{prefix}_{corner}_{temperature:g}".replace("-", "m")


def output_figures(name, returncode, output):
    """Figure lines of one ngspice run; a failed run or a garbled figure raises."""
    if returncode != 0:
        raise StudyError(f"run {name}: ngspice exited with {returncode}")
    figures = []
    for line in output.splitlines():
        line = line.strip()
        if FAULT.search(line):
            raise StudyError(f"run {name}: {line}")
        if line.split(" ", 1)[0] in ("ioff", "cap", "bias", "check"):
            if not FIGURE.match(line):
                raise StudyError(f"run {name}: figure line {line!r} holds no value")
            figures.append(line)
    if not figures:
        raise StudyError(f"run {name}: ngspice printed no figure")
    return figures


def simulate(name, deck, build=BUILD):
    """Run one deck in its own folder, one ngspice process on one thread."""
    folder = Path(build) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(deck)

    # -n keeps every .spiceinit out; the deck loads the kit's OSDI models itself
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"run {name}: ngspice cannot be started: {error}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return output_figures(name, result.returncode, result.stdout + "\n" + result.stderr)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise StudyError("ngspice -v names no version")
    return found.group(0)


def write_case(path, header, runs, reader):
    """Write runs [(name, lines)] under a generated header, then read it back."""
    text = header + "\n" + "".join(f"run {name}\n" + "".join(line + "\n" for line in lines) for name, lines in runs)
    spare = Path(path).with_suffix(".new")
    spare.write_text(text)
    try:
        reader(spare)
    except AnalysisError:
        spare.unlink()
        raise
    spare.replace(path)


def run_study(commit, cases=CASES, build=BUILD):
    """Every run of the study, written to the two results files."""
    origin = f"# generated by make cunit at commit {commit}: {ngspice_version()}, {KIT} models from {ngspice_models()}"
    leakage = [(run_name("leak", corner), simulate(run_name("leak", corner), leakage_deck(corner), build))
               for corner in ("ff", "sf", "tt")]
    write_case(Path(cases) / LEAKAGE_CASE.name, origin + ", hv off current at 85 degC", leakage, read_leakage)

    vbias = []
    for corner in CAP_CORNERS:
        for temperature in TEMPERATURES:
            name = run_name("vbias", corner, temperature)
            vbias.append((name, simulate(name, vbias_deck(corner, temperature), build)))
    vbias.append(("vbias_check", simulate("vbias_check", check_deck(), build)))
    write_case(Path(cases) / VBIAS_CASE.name, origin + f", .ac at {FREQUENCY:g} Hz and a 10 mV ramp", vbias, read_vbias)


# ======================================================================
# Results files
# ======================================================================

def read_figures(path):
    """{kind: {fields: value}} of a generated results file; anything else raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"results {path} cannot be read: {error.strerror or error}") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise StudyError(f"{path} does not begin with its '# generated by' line")

    found, run = {}, None
    for row, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        if re.fullmatch(r"run \w+", line):
            run = line.split()[1]
            continue
        match = FIGURE.match(line)
        if not match or run is None:
            raise StudyError(f"{path}:{row}: cannot parse {line!r}")
        kind, fields, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{row}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{row}: value {text!r} is not finite")
        key = tuple(tuple(field.split("=", 1)) for field in fields.split())
        if key in found.setdefault(kind, {}):
            raise StudyError(f"{path}:{row}: {kind} {fields.strip()} is given twice")
        found[kind][key] = value
    return found


def keyed(path, entries, point_type, wanted, what):
    """Entries as point_type keys, exactly the wanted set."""
    result = {}
    for key, value in entries.items():
        fields = dict(key)
        try:
            point = point_type(**{name: (fields[name] if point_type.__annotations__[name] is str else exact(float(fields[name])))
                                  for name in point_type._fields})
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: {what} {' '.join('='.join(pair) for pair in key)} has wrong fields") from None
        if set(fields) != set(point_type._fields):
            raise StudyError(f"{path}: {what} {' '.join('='.join(pair) for pair in key)} has wrong fields")
        result[point] = value
    missing = [point for point in wanted if point not in result]
    if missing:
        raise StudyError(f"{path}: {len(missing)} {what} values missing, first {missing[0]}")
    spare = [point for point in result if point not in set(wanted)]
    if spare:
        raise StudyError(f"{path}: {what} value for {spare[0]} is not part of the study")
    return result


def read_leakage(path=LEAKAGE_CASE):
    """{OffPoint: off current in A}, every point of the study and above 0."""
    figures = read_figures(path)
    if set(figures) != {"ioff"}:
        raise StudyError(f"{path} must hold ioff figures only, not {', '.join(sorted(figures))}")
    wanted = [point for corner in ("ff", "sf", "tt") for point in leakage_points(corner)]
    leakage = keyed(path, figures["ioff"], OffPoint, wanted, "off current")
    for point, value in leakage.items():
        if value <= 0:
            raise StudyError(f"{path}: off current {value:g} A at {point} is not above 0")
    return leakage


class Vbias(NamedTuple):
    capacitance: dict
    bias: dict
    check: dict


def read_vbias(path=VBIAS_CASE):
    """Capacitance, operating current and charge check, each bias within 1 % of its target."""
    figures = read_figures(path)
    if set(figures) != {"cap", "bias", "check"}:
        raise StudyError(f"{path} must hold cap, bias and check figures, not {', '.join(sorted(figures)) or 'none'}")
    wanted = [point for corner in CAP_CORNERS for temperature in TEMPERATURES
              for point in capacitance_points(corner, temperature)]
    capacitance = keyed(path, figures["cap"], CapPoint, wanted, "capacitance")
    bias = keyed(path, figures["bias"], CapPoint, wanted, "operating current")
    checks = [CapPoint(role, ROLES[role][0], *TYPICAL, exact(w), exact(l), exact(current))
              for role, w, l, current in CHECK_POINTS]
    check = keyed(path, figures["check"], CapPoint, checks, "charge check")
    for point, value in list(capacitance.items()) + list(check.items()):
        if value <= 0:
            raise StudyError(f"{path}: capacitance {value:g} F at {point} is not above 0")
    for point, value in bias.items():
        if abs(value / point.current - 1) > BIAS_MARGIN:
            raise StudyError(f"{path}: {point.role} carries {value:g} A where the study sets {point.current:g} A")
    return Vbias(capacitance, bias, check)


# ======================================================================
# Tables
# ======================================================================

def markdown(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def amperes(value):
    for factor, prefix in ((1e-6, "µ"), (1e-9, "n"), (1e-12, "p")):
        if value >= factor * (1 - 1e-9):
            return f"{value / factor:.3g} {prefix}A"
    return f"{value / 1e-15:.3g} fA"


def femto(value):
    value *= 1e15
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def pico(value):
    return f"{value * 1e12:.3g} pA"


def check_units(argument, what):
    """A {unit_fF: value} argument, or {} when not given."""
    if argument is None:
        return {}
    if not isinstance(argument, dict):
        raise AnalysisError(f"{what} must map a unit in fF to its value")
    for unit in argument:
        if exact(number(unit, f"{what} unit")) not in UNITS_FF:
            raise AnalysisError(f"{what} names unit {unit!r} fF, which the study does not hold")
    return {exact(unit): value for unit, value in argument.items()}


def outline_text(size, what):
    if not isinstance(size, (tuple, list)) or len(size) != 2:
        raise AnalysisError(f"outline of {what} must be (w, h) in um, not {size!r}")
    w, h = positive(size[0], f"width of {what}"), positive(size[1], f"height of {what}")
    return f"{w:.1f} × {h:.1f} µm", w * h


def units_table(outlines):
    header = ["C_unit", "C_vco", "I_tune at 85 °C, 2 kHz", "k_i", "C_vco limit", "C_loop limit"]
    if outlines:
        header += ["C_vco/C_bias outline", "C_loop outline", "area"]
    rows = []
    for unit in UNITS_FF:
        limits = leakage_limits(unit * 1e-15)
        row = [f"{unit} fF", f"{VCO_UNITS * unit / 1e3:.3g} pF", pico(limits.itune), f"{limits.k_i:.4f}",
               pico(limits.vco), pico(limits.loop)]
        if outlines:
            if unit not in outlines:
                raise AnalysisError(f"outlines give no outline for {unit} fF")
            entry = outlines[unit]
            if not isinstance(entry, dict) or set(entry) != {"cvco_cbias", "cloop"}:
                raise AnalysisError(f"outline of {unit} fF must give cvco_cbias and cloop")
            array, array_area = outline_text(entry["cvco_cbias"], f"cvco_cbias at {unit} fF")
            loop, loop_area = outline_text(entry["cloop"], f"cloop at {unit} fF")
            row += [array, loop, f"{array_area + loop_area:.0f} µm²"]
        rows.append(row)
    return markdown(header, rows)


def leakage_table(leakage):
    header = ["L (µm)"] + [f"{kind} {corner}, {vds:g} V" for vds in DRAIN_VOLTAGES
                           for kind in ("nMOS", "pMOS") for corner in SWITCH_CORNERS]
    rows = []
    for length in LENGTHS:
        row = [f"{length:g}"]
        for vds in DRAIN_VOLTAGES:
            for device in (NMOS, PMOS):
                for corner in SWITCH_CORNERS:
                    row.append(femto(leakage[OffPoint(device, corner, HOT, exact(SWITCH_W), exact(length), exact(vds))]))
        rows.append(row)
    return markdown(header, rows)


def plan_table(leakage):
    header = ["Device", "tt, 85 °C", "plan", "ff, 85 °C", "plan"]
    rows = []
    for device in (NMOS, PMOS):
        row = [device]
        for corner in ("tt", "ff"):
            row += [pico(leakage[OffPoint(device, corner, HOT, 1.0, 1.0, SUPPLY)]), pico(PLAN_OFF[device, corner])]
        rows.append(row)
    return markdown(header, rows)


def need_text(need):
    if need.met and need.length == LENGTHS[0]:
        return f"{LENGTHS[0]:g} µm or less"
    if need.met:
        return f"{need.length:.2f} µm"
    return f"not met, {pico(need.current)} at {LENGTHS[-1]:g} µm"


def lengths_table(leakage):
    header = ["C_unit", "C_vco limit"] + [f"C_vco, {vds:g} V" for vds in DRAIN_VOLTAGES]
    header += ["C_loop limit"] + [f"C_loop, {vds:g} V" for vds in DRAIN_VOLTAGES]
    rows = []
    for unit in UNITS_FF:
        limits = leakage_limits(unit * 1e-15)
        needs = unit_lengths(leakage, unit * 1e-15)
        rows.append([f"{unit} fF", pico(limits.vco)] + [need_text(needs["vco", vds]) for vds in DRAIN_VOLTAGES]
                    + [pico(limits.loop)] + [need_text(needs["loop", vds]) for vds in DRAIN_VOLTAGES])
    return markdown(header, rows)


def offset_table(leakage):
    header = ["C_unit", "V_DS", "switch L", "leakage", "φ_0", "k_p·φ_0", f"within {OFFSET_CAP * 100:g} %"]
    rows = []
    for unit in UNITS_FF:
        needs = unit_lengths(leakage, unit * 1e-15)
        for vds in DRAIN_VOLTAGES:
            need = needs["loop", vds]
            length = need_text(need) if need.met else f"{LENGTHS[-1]:g} µm, not met"
            try:
                offset = leakage_offset(need.current, unit * 1e-15)
            except AnalysisError:
                rows.append([f"{unit} fF", f"{vds:g} V", length, pico(need.current), "no lock", "", "no"])
                continue
            rows.append([f"{unit} fF", f"{vds:g} V", length, pico(need.current), f"{offset.phi_0:.4f}",
                         f"{offset.shift * 100:.2f} %", "yes" if abs(offset.shift) <= OFFSET_CAP else "no"])
    return markdown(header, rows)


def capacitance_table(vbias):
    header = ["Device", "W/L (µm)", "tt, 27 °C (fF)", "worst (fF)", "worst at"]
    rows = []
    for role, (model, sizes, currents) in ROLES.items():
        term = "C_dd" if role == "m3" else "C_gg"
        for w, l in sizes:
            spread = capacitance_spread(vbias.capacitance, role, w, l)
            typical = ", ".join(f"{femto(spread.typical[exact(current)])} at {amperes(current)}" for current in currents)
            where = spread.where
            rows.append([f"{role.upper()} {term}, {model}", f"{w:g}/{l:g}", typical, femto(spread.worst),
                         f"{where.corner}, {where.temperature:g} °C, {amperes(where.current)}"])
    return markdown(header, rows)


def check_table(vbias):
    header = ["Device", "W/L (µm)", "current", ".ac (fF)", "10 mV ramp (fF)", "difference",
              f"within {CHECK_AGREEMENT * 100:g} %"]
    rows = []
    for point, value in vbias.check.items():
        difference = vbias.capacitance[point] / value - 1
        rows.append([f"{point.role.upper()}", f"{point.w:g}/{point.l:g}", amperes(point.current),
                     femto(vbias.capacitance[point]), femto(value), f"{difference * 100:+.2f} %",
                     "yes" if abs(difference) <= CHECK_AGREEMENT else "no"])
    return markdown(header, rows)


def share_table(vbias, wiring):
    header = ["M2, M3 and M4 W/L (µm)"] + [f"{unit} fF" for unit in UNITS_FF]
    rows = []
    for m2 in M2_SIZES:
        for pair in PAIR_SIZES:
            row = [f"{m2[0]:g}/{m2[1]:g}, {pair[0]:g}/{pair[1]:g}"]
            parts = [capacitance_spread(vbias.capacitance, role, *size).worst
                     for role, size in (("m2", m2), ("m3", pair), ("m4", pair))]
            for unit in UNITS_FF:
                wire = number(wiring[unit], f"wiring at {unit} fF") * 1e-15 if wiring else 0.0
                share = vbias_share(*parts, wire, unit * 1e-15)
                room = BIAS_SHARE * unit * 1e-15 - sum(parts) - wire
                state = f"kept, {room * 1e15:.2f} fF left" if share.kept else "rejected"
                row.append(f"{share.share * 100:.2f} %, {state}")
            rows.append(row)
    return markdown(header, rows)


def study_tables(leakage, vbias, outlines=None, wiring=None):
    """The study's tables in markdown."""
    outlines = check_units(outlines, "outlines")
    wiring = check_units(wiring, "wiring")
    if wiring and set(wiring) != set(UNITS_FF):
        raise AnalysisError(f"wiring must give every unit of {', '.join(map(str, UNITS_FF))} fF")

    parts = ["## Units", units_table({}), ""]
    if outlines and wiring:
        parts += ["## Arrays", arrays_table(outlines, wiring), ""]
    for unit in UNITS_FF:
        parts += [f"## I_tune at lock, C_unit = {unit} fF", format_table(itune_table(unit * 1e-15)), ""]
    parts += [f"## Off current in fA, W = {SWITCH_W:g} µm, 85 °C", leakage_table(leakage), "",
              "## Off current at W/L = 1 µm / 1 µm, 1.2 V, against the plan", plan_table(leakage), "",
              "## Switch length per node, n and p off currents added, worst of ff and sf", lengths_table(leakage), "",
              "## Static phase offset from C_loop leakage at 85 °C, 2 kHz", offset_table(leakage), "",
              "## Capacitance on V_bias", capacitance_table(vbias), "",
              "## Charge check at tt, 27 °C", check_table(vbias), "",
              "## V_bias share of C_bias, worst devices" + (" and wiring" if wiring else ", devices only"),
              share_table(vbias, wiring)]
    return "\n".join(parts) + "\n"


def print_tables(leakage, vbias, outlines=None, wiring=None, file=None):
    """Print the study's tables; outlines {unit_fF: {"cvco_cbias": (w, h), "cloop": (w, h)}}, wiring {unit_fF: fF}."""
    print(study_tables(leakage, vbias, outlines, wiring), end="", file=file or sys.stdout)


# ======================================================================
# Arrays at each unit
# ======================================================================

def array_plans(unit):
    """The compact C_vco/C_bias and C_loop plans at a unit, with the options the Makefile draws them with."""
    from ..prims import caparray

    unit = exact(number(unit, "unit"))
    cvco_cbias = caparray.plan(cell="cvco_cbias", units=VCO_UNITS + BIAS_UNITS, split_text=f"{VCO_UNITS}:{BIAS_UNITS}",
                               unit_ff=unit, style="compact")
    cloop = caparray.plan(cell="cloop", units=LOOP_UNITS, split_text=f"{LOOP_UNITS}:0", nets="cloop", columns=4,
                          edge=False, unit_ff=unit, style="compact")
    return cvco_cbias, cloop


def outlines():
    """{unit_fF: {"cvco_cbias": (w, h), "cloop": (w, h)}} of the drawn arrays, in um."""
    found = {}
    for unit in UNITS_FF:
        cvco_cbias, cloop = array_plans(unit)
        found[unit] = {"cvco_cbias": tuple(cvco_cbias["size_um"]), "cloop": tuple(cloop["size_um"])}
    return found


def read_wiring(path=WIRING_CASE):
    """{unit_fF: fF} on the cbias net of each extracted compact array, to ground and to cvco."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: run the sign-off and make caparray-wiring")
    names = {"cvco_cbias": 100, **{f"cvco_cbias_u{unit}": unit for unit in UNITS_FF}}
    found = {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            cell, values = words[0], [float(word) for word in words[1:]]
        except ValueError:
            raise StudyError(f"{path.name} line {number_} is not a row of figures: {line!r}") from None
        if cell not in names or len(values) != 3 or min(values) < 0:
            raise StudyError(f"{path.name} line {number_} is not a row of figures: {line!r}")
        found[names[cell]] = values[1] + values[2]
    missing = [unit for unit in UNITS_FF if unit not in found]
    if missing:
        raise StudyError(f"{path.name} gives no wiring for {', '.join(f'{unit} fF' for unit in missing)}")
    return found


def ratio_spread(side):
    """1 sigma of C_vco/C_bias from the kit's cap_cmim mismatch, for square units of this side in um."""
    unit = CMIM_SPREAD / positive(side, "side")
    return unit * math.sqrt(1 / VCO_UNITS + 1 / BIAS_UNITS)


def arrays_table(outlines, wiring):
    header = ["C_unit", "side", "C_vco/C_bias", "C_loop", "both", f"of {BLOCK_AREA:g} µm²", "of 40 × 40 µm",
              "cbias wiring", "C_vco/C_bias 1σ"]
    rows = []
    for unit in UNITS_FF:
        cvco_cbias, cloop = outlines[unit]["cvco_cbias"], outlines[unit]["cloop"]
        array, array_area = outline_text(cvco_cbias, f"cvco_cbias at {unit} fF")
        loop, loop_area = outline_text(cloop, f"cloop at {unit} fF")
        both = array_area + loop_area
        side = array_plans(unit)[0]["side"]
        rows.append([f"{unit} fF", f"{side:g} µm", f"{array} ({array_area:.0f} µm²)", f"{loop} ({loop_area:.0f} µm²)",
                     f"{both:.0f} µm²", f"{100 * both / BLOCK_AREA:.0f} %", f"{100 * both / STRETCH_AREA:.0f} %",
                     f"{number(wiring[unit], 'wiring'):.3f} fF", f"{100 * ratio_spread(side):.3f} %"])
    return markdown(header, rows)


# ======================================================================
# Command
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quarp.analysis.cunit")
    parser.add_argument("--run", action="store_true", help="simulate every run and rewrite the results files")
    parser.add_argument("--commit", help="the commit the runs are made at, for the results files")
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            if not arguments.commit:
                raise StudyError("--run needs --commit")
            run_study(arguments.commit)
        print_tables(read_leakage(), read_vbias(), outlines(), read_wiring())
    except QuarpError as error:
        print(f"quarp cunit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
