# ----------------------------------------------------------------------
# test_tunepll_matching.py   mismatch estimate, sample records, replicas
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from quarp.analysis import mismatch
from quarp.analysis.pll import AnalysisError, thermal_voltage
from quarp.kit import QuarpError
from quarp.tunepll import core, params
from quarp.tunepll import matching, montecarlo
from quarp.tunepll.montecarlo import MonteCarloError

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# ======================================================================
# The kit's coefficients
# ======================================================================

def test_kit_coefficients_are_those_of_the_plan():
    assert mismatch.pelgrom("sg13_hv_pmos").delvto == pytest.approx(4.5e-3)
    assert mismatch.pelgrom("sg13_hv_nmos").delvto == pytest.approx(7e-3)
    assert mismatch.pelgrom("sg13_lv_nmos").factuo > 0
    # one unit of 8.11 um gives the 0.13 % of C_vco/C_bias that make prims-mc measured
    per_unit = mismatch.cap_area_coefficient() / 8.11
    assert per_unit * math.sqrt(1 + 1 / 15) == pytest.approx(0.00127, rel=0.03)


@pytest.mark.parametrize("model", ["sg13_hv_nfet", "nokit_hv_nmos", "sg13_mv_nmos"])
def test_unknown_models_have_no_coefficients(model):
    with pytest.raises(AnalysisError):
        mismatch.pelgrom(model)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    mismatch._mos_table.cache_clear()
    try:
        with pytest.raises(QuarpError):
            mismatch.pelgrom("sg13_hv_pmos")
    finally:
        mismatch._mos_table.cache_clear()


def test_garbled_kit_file_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_pmos_delvto_mm = 0.0045\n")
    (models / "capacitors_mod_mismatch.lib").write_text(".subckt rfcmim a b\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    mismatch._mos_table.cache_clear()
    mismatch.cap_area_coefficient.cache_clear()
    try:
        with pytest.raises(AnalysisError, match="lacks"):
            mismatch.pelgrom("sg13_hv_pmos")
        with pytest.raises(AnalysisError, match="cap_cmim"):
            mismatch.cap_area_coefficient()
    finally:
        mismatch._mos_table.cache_clear()
        mismatch.cap_area_coefficient.cache_clear()


# ======================================================================
# Estimates by hand
# ======================================================================

def test_current_sigma_of_a_unit_by_hand():
    # 4.5 mV um over the root of 12.8 um2, over n U_t at 27 degC, beside 0.4 % um of mobility
    threshold = 4.5e-3 / math.sqrt(12.8) / (1.5 * thermal_voltage(27))
    sigma = mismatch.current_sigma("sg13_hv_pmos", 8, 1.6, 1.5, 27)
    assert sigma == pytest.approx(threshold, rel=0.01)
    assert sigma == pytest.approx(0.0324, rel=0.01)


def test_current_sigma_falls_with_area_and_with_n():
    small = mismatch.current_sigma("sg13_hv_nmos", 1, 4, 1.4, 27)
    large = mismatch.current_sigma("sg13_hv_nmos", 2.5, 15, 1.4, 27)
    assert large == pytest.approx(small * math.sqrt(4 / 37.5), rel=0.02)
    assert mismatch.current_sigma("sg13_hv_nmos", 2.5, 15, 1.6, 27) < large


def test_thvco_sigma_is_about_one_unit_for_x1_y2():
    # weights 1/3 - 1/2 on the two lasting units and 1/3 on the switched one, over ln 1.5
    assert mismatch.thvco_sigma(0.03) == pytest.approx(0.03 * math.sqrt(1 / 6) / math.log(1.5))
    assert mismatch.thvco_sigma(0.03) == pytest.approx(0.0302, rel=0.01)


@pytest.mark.parametrize("X, Y", [(1, 1), (1, 0.9), (1, 2.5)])
def test_thvco_sigma_needs_whole_groups_with_hysteresis(X, Y):
    with pytest.raises(AnalysisError):
        mismatch.thvco_sigma(0.03, X=X, Y=Y)


def test_the_sink_weighs_four_times_a_ramp_copy():
    base = dict(unit=0.01, sink=0.01, ramp_down=0.01, feed=0.01, ramp_up=0.01, pmos_master=0.01, cap_unit_um2=65.8)
    sink = mismatch.ratio_sigma(**{**base, "sink": 0.05})
    ramp = mismatch.ratio_sigma(**{**base, "ramp_down": 0.05})
    assert sink.copies ** 2 == pytest.approx(0.05 ** 2 + 0.01 ** 2)
    assert ramp.copies ** 2 == pytest.approx(0.01 ** 2 + (0.05 ** 2 + 3 * 0.01 ** 2) / 4)


def test_core_estimate_meets_the_target():
    result, found = matching.estimate(params())
    assert set(found) == set(matching.ROLES.values())
    assert result.ratio <= 0.06
    assert result.ratio == pytest.approx(math.sqrt(result.thvco ** 2 + result.copies ** 2 + result.caps ** 2))


def test_copies_that_set_a_time_constant_are_large():
    devices = matching.devices(core.plan(params()))
    for name in ("master", "pfeed", "pdiode", "rampsource", "rampsink", "m3sink", "m4sink", "monitor"):
        device = devices[name]
        assert device["w"] * device["l"] >= 30, name
        assert device["w"] / device["l"] == pytest.approx(core.MATCHED[0] / core.MATCHED[1]), name


def test_threshold_units_are_wide_and_short():
    w, l = core.THRESHOLD_UNIT
    assert w / l >= 4 and 8 <= w * l <= 24


# ======================================================================
# Bench replicas follow the core
# ======================================================================

def deck_params(deck):
    found = {}
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith(".param"):
            found.update({name: value for name, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


@pytest.mark.parametrize("deck", ["openloop.sp", "comparator.sp"])
def test_unit_replica_has_the_core_size(deck):
    found = deck_params(deck)
    assert (microns(found["unitw"]), microns(found["unitl"])) == core.THRESHOLD_UNIT


def test_m3_replica_has_the_core_size():
    found = deck_params("openloop.sp")
    assert (microns(found["m3w"]), microns(found["m3l"])) == core.M34
    probe = re.search(r"^xprobe .* w=(\S+) l=(\S+)$", (ROOT / "benches" / "filter.sp").read_text(), re.MULTILINE)
    assert (microns(probe[1]), microns(probe[2])) == core.M34


# ======================================================================
# Sample records
# ======================================================================

def write_samples(folder, values, name="fc_ratio_step"):
    for sample, number in values.items():
        run = folder / f"typ_fref_10000.0_temp_27.0_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"junk\n{name} = 1\n{name} = {number}\nother = 2\n")


def test_samples_are_collected_in_order(tmp_path):
    write_samples(tmp_path, {10: 2.0, 2: 1.0, 1: 3.0})
    (tmp_path / "typ_fref_10000.0_temp_27.0").mkdir()
    assert montecarlo.collect(tmp_path, ["fc_ratio_step"]) == {1: {"fc_ratio_step": 3.0}, 2: {"fc_ratio_step": 1.0},
                                                               10: {"fc_ratio_step": 2.0}}


def test_a_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, {1: 2.0})
    write_samples(tmp_path, {2: 2.0}, name="other_figure")
    with pytest.raises(MonteCarloError, match="sample 2"):
        montecarlo.collect(tmp_path, ["fc_ratio_step"])


@pytest.mark.parametrize("printed", ["nan", "2.1.3", ""])
def test_a_garbled_figure_fails(tmp_path, printed):
    run = tmp_path / "x_sample_1"
    run.mkdir()
    (run / "run.log").write_text(f"fc_ratio_step = {printed}\n")
    with pytest.raises(MonteCarloError):
        montecarlo.collect(tmp_path, ["fc_ratio_step"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no sample"):
        montecarlo.collect(tmp_path, ["fc_ratio_step"])


def test_spread_by_hand():
    assert montecarlo.spread([1, 2, 3]) == pytest.approx((2, 1, 0.5))
    assert montecarlo.spread([3, 1, 2]) == pytest.approx((2, 1, 0.5))
    with pytest.raises(MonteCarloError):
        montecarlo.spread([2.0])


SUMMARY = ("comparator typ fref=10000.0 temp=27.0 mismatch: vthvco_mv=15.398..17.099(sigma 0.496), "
           "n_t=1.5416..1.5459(sigma 0.00101)")


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    samples = {1: {"vthvco_mv": 16.1, "n_t": 1.54}, 2: {"vthvco_mv": 15.9, "n_t": 1.541}}
    montecarlo.write_record(path, "generated by a test", samples, SUMMARY)
    read, sigmas = montecarlo.read_record(path)
    assert read == samples
    assert sigmas == {"vthvco_mv": 0.496, "n_t": 0.00101}


def test_record_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(f"# header\n{SUMMARY}\nsample 1: vthvco_mv=16.1\nsomething else\n")
    with pytest.raises(MonteCarloError, match="unparsed"):
        montecarlo.read_record(path)


@pytest.mark.parametrize("summaries", [0, 2])
def test_record_needs_one_summary(tmp_path, summaries):
    path = tmp_path / "record.txt"
    path.write_text("\n".join([SUMMARY] * summaries + ["sample 1: vthvco_mv=16.1"]) + "\n")
    with pytest.raises(MonteCarloError, match="summar"):
        montecarlo.read_record(path)


def test_histogram_is_written(tmp_path):
    path = tmp_path / "h.png"
    mean, sigma, relative = montecarlo.histogram([1.9, 2.0, 2.1, 2.0], path, "fc_ratio_step", "test", (1.5, 2.3))
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert mean == pytest.approx(2.0)


@pytest.mark.parametrize("band", ["2.3:1.5", "1.5", "a:b", "1:2:3"])
def test_histogram_refuses_a_garbled_band(tmp_path, band):
    record = tmp_path / "record.txt"
    montecarlo.write_record(record, "test", {1: {"r": 1.9}, 2: {"r": 2.1}}, SUMMARY)
    assert montecarlo.main(["histogram", str(record), "--figure", "r", "--band", band, "-o", str(tmp_path / "h.png")]) == 1
    assert not (tmp_path / "h.png").exists()


# ======================================================================
# The recorded Monte Carlo against the hand estimate (make tunepll-mc)
# ======================================================================

def recorded(name):
    return montecarlo.read_record(CASES / f"tunepll_mc_{name}.txt")


def test_records_name_their_commit():
    for name in ("comparator", "openloop"):
        first = (CASES / f"tunepll_mc_{name}.txt").read_text().splitlines()[0]
        assert re.match(r"# generated by make tunepll-mc at commit [0-9a-f]{7}", first), name


def test_record_sigma_is_signoffs():
    samples, sigmas = recorded("comparator")
    assert len(samples) == 40
    _, sigma, _ = montecarlo.spread(montecarlo.column(samples, "vthvco_mv"))
    assert sigma == pytest.approx(sigmas["vthvco_mv"], rel=0.02)


def test_thvco_sigma_against_the_hand_estimate():
    samples, sigmas = recorded("comparator")
    mean, _, _ = montecarlo.spread(montecarlo.column(samples, "vthvco_mv"))
    n_t, _, _ = montecarlo.spread(montecarlo.column(samples, "n_t"))
    measured = sigmas["vthvco_mv"] / mean
    w, l = core.THRESHOLD_UNIT
    hand = mismatch.thvco_sigma(mismatch.current_sigma("sg13_hv_pmos", w, l, n_t, 27))
    assert hand / 1.5 <= measured <= hand * 1.5
    # a factor of 2 in the estimate would be caught
    assert not hand * 2 / 1.5 <= measured <= hand * 2 * 1.5


def test_openloop_record_holds_forty_samples():
    samples, sigmas = recorded("openloop")
    assert len(samples) == 40
    _, sigma, _ = montecarlo.spread(montecarlo.column(samples, "fc_ratio_step"))
    assert sigma == pytest.approx(sigmas["fc_ratio_step"], rel=0.02)
