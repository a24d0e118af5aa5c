# ----------------------------------------------------------------------
# test_tunepll.py   TunePLL core netlist and its hand comparisons
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from quarp import build
from quarp.analysis import pll
from quarp.tunepll import TunePLL, TunePLLError, core, params, report
from quarp.tunepll.netlist import cells, spice, split

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
needs_hdl21 = pytest.mark.skipif(build.hdl21_python() is None, reason="the Hdl21 venv is not set up")

# nets that carry I_sens, its copy or the filter's gates; only these may touch a thin-oxide device
MICROAMP_NETS = {"isens", "ibias", "vbias", "vss"}


def devices(block):
    return [(cell["name"], device) for cell in block["cells"] for device in cell["devices"]]


# ======================================================================
# Netlist
# ======================================================================

@needs_hdl21
def test_both_writers_give_the_same_cells(tmp_path):
    made_spice = TunePLL().netlist(tmp_path / "spice", writer="spice")
    made_hdl21 = TunePLL().netlist(tmp_path / "hdl21", writer="hdl21")
    assert made_hdl21["writer"] == "hdl21"
    assert cells(made_spice["spice"].read_text()) == cells(made_hdl21["spice"].read_text())


def test_each_cell_file_holds_its_own_subcircuit(tmp_path):
    made = TunePLL().netlist(tmp_path, writer="spice")
    names = {cell["name"] for cell in core.plan(params())["cells"]}
    assert {path.stem for path in made["cells"].glob("*.spice")} == names
    for path in made["cells"].glob("*.spice"):
        assert list(split(path.read_text())) == [path.stem]


def test_block_instances_every_cell_once():
    top = core.plan(params())["cells"][-1]
    assert top["name"] == core.TOP == "tunepll"
    assert top["ports"] == ["vdd", "vss", "fref", "fvco", "isens", "ibias", "itune", "vctrl"]
    assert sorted(instance["cell"] for instance in top["instances"]) == sorted(
        ["tunepll_bias", "tunepll_vco", "tunepll_filter", "tunepll_caps", "tunepll_loop", "tunepll_cloop"])


def test_cloop_holds_seven_units_to_vss():
    cell = next(cell for cell in core.plan(params())["cells"] if cell["name"] == "tunepll_cloop")
    assert [(device["model"], device["p"], device["n"]) for device in cell["devices"]] == [("cap_cmim", "vctrl", "vss")] * 7


def test_pump_switches_are_held_length_and_thick_oxide():
    cell = next(cell for cell in core.plan(params())["cells"] if cell["name"] == "tunepll_loop")
    switches = {device["name"]: device for device in cell["devices"] if device["name"] in
                ("dnon", "dnoff", "upon", "upoff", "aidon", "aidoff")}
    assert len(switches) == 6
    for device in switches.values():
        assert device["model"].startswith("sg13_hv") and device["l"] == 4.4
    # every device with a terminal on vctrl is thick oxide
    on_vctrl = [device for device in cell["devices"] if "vctrl" in (device["d"], device["s"])]
    assert on_vctrl and all(device["model"].startswith("sg13_hv") for device in on_vctrl)


def test_thin_oxide_only_on_the_microamp_path():
    thin = [(cell, device) for cell, device in devices(core.plan(params())) if device["model"].startswith("sg13_lv")]
    assert sorted(device["name"] for _, device in thin) == ["m1", "m2"]
    for _, device in thin:
        assert {device[terminal] for terminal in "dsb"} <= MICROAMP_NETS


def test_arrays_hold_cratio_units_and_one():
    caps = core.plan(params(cratio=15))["cells"][0]
    nets = [device["p"] for device in caps["devices"]]
    assert nets.count("cvco") == 15 and nets.count("cbias") == 1
    assert {device["w"] for device in caps["devices"]} == {8.11}


@pytest.mark.parametrize("X, Y, base, extra", [(1, 2, 2, 1), (0.5, 3, 3, 1), (1, 5, 2, 4)])
def test_threshold_units_follow_X_and_Y(X, Y, base, extra):
    assert core.threshold_units(params(X=X, Y=Y)) == (base, extra)
    vco = core.plan(params(X=X, Y=Y))["cells"][2]
    units = [device for device in vco["devices"] if device["g"] == "vc" and device["s"] == "vdd"]
    assert len(units) == base + extra
    assert sum(device["d"] == "ydrain" for device in units) == extra
    assert sum(device["d"] == "sense" for device in units) == base


@pytest.mark.parametrize("values", [dict(cratio=15.5), dict(X=3), dict(X=1, Y=2.5)])
def test_fractional_units_are_refused(values):
    with pytest.raises(TunePLLError, match="whole number"):
        core.plan(params(**values))


def test_vtoi_is_largest_at_zero_vctrl():
    bias = core.plan(params())["cells"][1]
    vtoi = next(device for device in bias["devices"] if device["name"] == "vtoi")
    bound = next(device for device in bias["devices"] if device["name"] == "vtoibound")
    # the V-to-I's source on vdd, the bound in series with its drain, into the master
    assert vtoi["model"] == "sg13_hv_pmos" and vtoi["g"] == "vctrl" and vtoi["s"] == "vdd"
    assert bound["g"] == "vss" and bound["s"] == vtoi["d"] and bound["d"] == "nbias"


def test_spice_parser_refuses_an_empty_text():
    with pytest.raises(TunePLLError):
        cells("* nothing\n")
    with pytest.raises(TunePLLError):
        split("* nothing\n")


# ======================================================================
# Hand comparisons at typ, 27 degC, 50 kHz (make tunepll-record)
# ======================================================================

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def recorded():
    """{bench: {figure: value}} of the record at vdd = 1.2 V, which must hold every bench once."""
    text = (CASES / "tunepll_typ.txt").read_text()
    found = {}
    for line in text.splitlines():
        # the record also holds the openloop bench at vdd 1.14 V and 1.26 V, which its own rows ask for
        if line.startswith("#") or not line.strip() or " vdd=" in line.split(":")[0]:
            continue
        bench = line.split()[0]
        assert bench not in found, f"the record holds {bench} twice"
        found[bench] = {name: float(value) for name, value in FIGURE.findall(line)}
    assert set(found) == {"comparator", "vco", "filter", "openloop", "pump"}, "the record lacks a bench"
    return found


def test_vthvco_follows_the_slope_factor_and_the_ratio():
    comparator = recorded()["comparator"]
    hand = pll.thvco(27, comparator["n_t"]) * 1000
    assert comparator["vthvco_mv"] == pytest.approx(hand, rel=0.05)
    # the tolerance would catch X and Y swapped, or half the hysteresis
    swapped = pll.thvco(27, comparator["n_t"], X=2, Y=1) * 1000
    assert abs(comparator["vthvco_mv"] / swapped - 1) > 0.2
    assert abs(comparator["vthvco_mv"] / (hand / 2) - 1) > 0.2


def test_fvco_follows_the_ramp_and_threshold():
    vco = recorded()["vco"]
    comparator = recorded()["comparator"]
    hand = pll.f_tune(vco["itune_pa"] * 1e-12, pll.thvco(27, comparator["n_t"]), vco["cvc_ff"] * 1e-15)
    # the comparator's delay is small at this point, so f_vco must lie within 5 % either side
    assert vco["fvco_hz"] == pytest.approx(hand, rel=0.05)
    swapped = pll.f_tune(vco["itune_pa"] * 1e-12, pll.thvco(27, comparator["n_t"], X=2, Y=1), vco["cvc_ff"] * 1e-15)
    assert not vco["fvco_hz"] == pytest.approx(swapped, rel=0.05)
    assert not vco["fvco_hz"] == pytest.approx(hand / 2, rel=0.05)


def test_pump_currents_are_itune_over_the_pump_ratio():
    pump = recorded()["pump"]
    hand = pump["itune_pa"] / core.PUMP_RATIO
    assert pump["up_pa"] == pytest.approx(hand, rel=0.03)
    assert pump["dn_pa"] == pytest.approx(hand, rel=0.03)
    assert pump["dn_up_ratio"] == pytest.approx(pump["dn_pa"] / pump["up_pa"], rel=1e-4)
    # the tolerance would catch a ratio of 8 or of 32
    assert not pump["up_pa"] == pytest.approx(2 * hand, rel=0.03)
    assert not pump["dn_pa"] == pytest.approx(hand / 2, rel=0.03)


def pump_param(name):
    """A value of the pump bench's .param line: lead, its pulse length in T_ref, or guess, the n_t that sets I_tune."""
    found = re.search(rf"^\.param .*\b{name}=([0-9.]+)", (ROOT / "benches" / "pump.sp").read_text(), re.M)
    assert found, f"benches/pump.sp sets no {name}"
    return float(found.group(1))


def test_pump_charges_follow_current_pulse_length_and_sense():
    # the record's UP and DN pulses last lead T_ref at 50 kHz: UP takes charge from vctrl, DN gives it
    pump = recorded()["pump"]
    length = pump_param("lead") / 50e3
    assert pump["q_up_fc"] == pytest.approx(-pump["up_pa"] * length * 1e3, rel=0.03)
    assert pump["q_dn_fc"] == pytest.approx(pump["dn_pa"] * length * 1e3, rel=0.03)
    assert pump["q_up_fc"] < 0 < pump["q_dn_fc"]


def test_integral_gain_from_the_measured_slope_factor():
    # K_I = 2 ln((1+Y)/(1+1/X)) (n_t/n_i) k_i C_vco/C_loop ("QUARP Architecture", section 3), with the n_t
    # that sets the bench's I_tune, and n_i, C_vco and C_loop as the pump bench measured them; the bench's
    # ki_step is the fall of ln I_tune over one DN pulse of lead T_ref on C_loop, over lead
    pump = report.figures(CASES / "pump_typ_50k.txt")
    gains = pll.loop_gains(0.315, 1 / core.PUMP_RATIO, pump["c_vco_ff"], pump["c_vctrl_ff"], pump_param("guess"), pump["n_i"])
    hand = gains.lead.K_I
    assert pump["ki_step"] == pytest.approx(hand, rel=0.1)
    # the tolerance would catch a pump of I_tune/8 or I_tune/32, or C_loop off by 2
    assert not pump["ki_step"] == pytest.approx(2 * hand, rel=0.1)
    assert not pump["ki_step"] == pytest.approx(hand / 2, rel=0.1)
    # and vctrl's step is DN's charge on C_loop, upward
    assert pump["dv_step_mv"] == pytest.approx(pump["q_dn_fc"] / pump["c_vctrl_ff"] * 1e3, rel=0.05)
    assert pump["dv_step_mv"] > 0


def test_fc_follows_itune_and_cbias():
    filter_ = recorded()["filter"]
    hand = pll.f_c(filter_["itune_pa"] * 1e-12, 27, filter_["n_f"], filter_["cbias_ff"] * 1e-15)
    assert filter_["fc_ac_hz"] == pytest.approx(hand, rel=0.1)
    assert filter_["fc_step_hz"] == pytest.approx(hand, rel=0.1)
    assert not filter_["fc_ac_hz"] == pytest.approx(hand * 2, rel=0.1)


def test_ratio_error_is_taken_against_the_hand_ratio():
    openloop = recorded()["openloop"]
    hand = openloop["fc_ratio_ac"] / (1 + openloop["ratio_err_pct"] / 100)
    # the bench's reference is (1/pi)(C_vco/C_bias) ln 1.5 of its own arrays, 1.936 within the array's 0.1 %
    assert hand == pytest.approx(pll.fc_ratio(), rel=0.002)
    assert not hand == pytest.approx(pll.fc_ratio() / 2, rel=0.05)


def test_terms_explain_the_ratio_error():
    openloop = recorded()["openloop"]
    terms = openloop["vc_share_pct"] - openloop["vbias_share_pct"] + openloop["delay_pct"] + openloop["slope_pct"]
    assert openloop["terms_pct"] == pytest.approx(terms, abs=1e-3)
    assert openloop["share_gap_pct"] == pytest.approx(openloop["vc_share_pct"] - openloop["vbias_share_pct"], abs=1e-3)
    # what the four terms leave is the filter's own law and the copies' drain voltages
    assert abs(openloop["ratio_err_pct"] - openloop["terms_pct"]) < 3


def test_openloop_delay_is_the_vco_bench_delay():
    # two runs of the same point: the vco bench takes C on vc at 0.6 V, the openloop bench
    # at the window's edges, and a sign swapped or a factor of 2 would show
    openloop, vco = recorded()["openloop"], recorded()["vco"]
    assert openloop["delay_pct"] == pytest.approx(vco["fvco_err_pct"], abs=1.5)
    assert abs(openloop["delay_pct"] - 2 * vco["fvco_err_pct"]) > 1.5


def test_edge_count_agrees_with_the_edge_frequency():
    # two measures of fvco over the same six periods: a glitch would add an edge to the count
    # and move the frequency taken from fvco's edges by a sixth of a period
    vco = recorded()["vco"]
    assert vco["fvco_extra_edges"] == 0
    assert abs(vco["fvco_edges_pct"]) < 1


def test_comparator_current_against_the_openloop_supply():
    # the openloop bench's supply at the same point holds the comparator and logic, the ramp's
    # copy, the pMOS master, the filter's source of 3 I_tune and the forced I_tune itself
    openloop, vco = recorded()["openloop"], recorded()["vco"]
    others = 1 + 1 + 3 + 1
    second = openloop["idd_ua"] * 1e-6 / (openloop["itune_pa"] * 1e-12) - others
    assert vco["comparator_itune"] == pytest.approx(second, rel=0.1)
    assert not vco["comparator_itune"] == pytest.approx(second / 2, rel=0.1)
    assert not vco["comparator_itune"] == pytest.approx(second * 2, rel=0.1)


def test_record_names_its_commit():
    first = (CASES / "tunepll_typ.txt").read_text().splitlines()[0]
    assert re.match(r"# generated by make tunepll-record at commit [0-9a-f]{7}", first)
