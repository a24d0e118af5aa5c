# ----------------------------------------------------------------------
# test_cunit.py   C_unit study figures and results files
# ----------------------------------------------------------------------

import math

import pytest

from quarp.analysis.cunit import (
    CHECK_AGREEMENT,
    LEAKAGE_CASE,
    NMOS,
    PMOS,
    VBIAS_CASE,
    CapPoint,
    OffPoint,
    StudyError,
    capacitance_spread,
    itune_table,
    junction,
    leakage_limits,
    leakage_offset,
    main,
    output_figures,
    read_leakage,
    read_vbias,
    read_wiring,
    ratio_spread,
    study_tables,
    switch_length,
    vbias_share,
)
from quarp.analysis.pll import AnalysisError

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
U_ROOM    = BOLTZMANN * 300.15 / CHARGE
U_HOT     = BOLTZMANN * 358.15 / CHARGE
LOG       = math.log(1.5)

# smallest I_tune at 100 fF and k_i for K_I = 0.1 at n_t/n_i = 1.82/1.49
ITUNE_100 = 2 * 1.33 * U_HOT * LOG * 1.5e-12 * 2e3
K_I       = 0.1 / (2 * LOG * (1.82 / 1.49) * 15 / 7)


@pytest.fixture(scope="module")
def leakage():
    return read_leakage()


@pytest.fixture(scope="module")
def vbias():
    return read_vbias()


# ======================================================================
# Currents, limits, offset
# ======================================================================

def test_itune_point():
    hand = 2 * 1.33 * U_ROOM * LOG * 15 * 65e-15 * 2e3
    assert hand == pytest.approx(54.40e-12, abs=0.01e-12)
    row = next(row for row in itune_table(65e-15) if row.temperature == 27)
    assert row.itune[2e3][0] == pytest.approx(hand, rel=1e-9)
    assert row.itune[50e3][1] == pytest.approx(hand * 25 * 1.82 / 1.33, rel=1e-9)


def test_leakage_limits_at_100fF():
    limits = leakage_limits(100e-15)
    assert limits.itune == pytest.approx(ITUNE_100, rel=1e-9)
    assert limits.k_i == pytest.approx(K_I, rel=1e-9)
    assert limits.vco == pytest.approx(0.9986e-12, rel=1e-3)
    assert limits.loop == pytest.approx(0.11762e-12, rel=1e-3)
    assert leakage_limits(50e-15).loop == pytest.approx(limits.loop / 2, rel=1e-9)


@pytest.mark.parametrize("C_unit", [0, -65e-15, 65, float("nan"), "x"])
def test_meaningless_unit(C_unit):
    with pytest.raises(AnalysisError):
        leakage_limits(C_unit)


def test_offset_term():
    Q_p = 0.1e-12 * 5e-4
    phi_0 = Q_p / (K_I * ITUNE_100 * 5e-4)
    assert phi_0 == pytest.approx(0.02126, abs=1e-5)
    offset = leakage_offset(0.1e-12, 100e-15)
    assert offset.phi_0 == pytest.approx(phi_0, rel=1e-9)
    assert offset.shift == pytest.approx(0.4 * phi_0, rel=1e-9)
    assert leakage_offset(-0.1e-12, 100e-15).shift == pytest.approx(-0.4 * phi_0, rel=1e-9)


# ======================================================================
# Switch length
# ======================================================================

def test_length_between_two_points():
    # log interpolation puts 1e-13 at the middle of 1e-12 and 1e-14; linear would give 2.8 um
    steep = {1.0: 1e-12, 3.0: 1e-14}
    shallow = {1.0: 1e-13, 3.0: 1e-15}
    for curves in ({"ff": steep, "sf": shallow}, {"ff": shallow, "sf": steep}):
        need = switch_length(curves, 1e-13)
        assert need.met
        assert need.length == pytest.approx(2.0, rel=1e-9)
        assert need.current == pytest.approx(1e-13, rel=1e-9)


def test_length_just_past_the_limit():
    curves = {"ff": {1.0: 2e-13, 3.0: 1e-13}, "sf": {1.0: 5e-14, 3.0: 4e-14}}
    below = switch_length(curves, 1.001e-13)
    assert below.met and 2.99 < below.length < 3.0
    above = switch_length(curves, 0.999e-13)
    assert not above.met and above.length is None
    assert above.current == pytest.approx(1e-13, rel=1e-12)


def test_length_refuses_bad_curves():
    with pytest.raises(AnalysisError):
        switch_length({"ff": {1.0: 1e-13, 3.0: 0.0}}, 1e-13)
    with pytest.raises(AnalysisError):
        switch_length({"ff": {1.0: 1e-13, 3.0: 1e-14}, "sf": {1.0: 1e-13, 2.0: 1e-14}}, 1e-13)
    with pytest.raises(AnalysisError):
        switch_length({"ff": {1.0: 1e-13}}, -1e-13)


# ======================================================================
# V_bias share and the worst device
# ======================================================================

def test_vbias_share():
    share = vbias_share(1.71e-15, 0.47e-15, 1.94e-15, 0.0, 100e-15)
    assert share.share == pytest.approx(0.0412, rel=1e-9) and share.kept
    assert not vbias_share(2e-15, 1e-15, 2e-15, 1.01e-15, 100e-15).kept
    assert vbias_share(2e-15, 1e-15, 2e-15, 0.99e-15, 100e-15).kept
    with pytest.raises(AnalysisError):
        vbias_share(2e-15, 1e-15, 2e-15, -1e-15, 100e-15)


@pytest.mark.parametrize("larger", ["tt", "ff"])
def test_worst_capacitance_either_order(larger):
    values = {"tt": 2e-15, "ff": 2e-15}
    values[larger] = 3e-15
    capacitance = {CapPoint("m4", PMOS, corner, 27.0, 1.0, 1.0, 1e-10): value for corner, value in values.items()}
    spread = capacitance_spread(capacitance, "m4", 1, 1)
    assert spread.worst == 3e-15 and spread.where.corner == larger
    assert spread.typical == {1e-10: values["tt"]}


# ======================================================================
# Simulated figures
# ======================================================================

def test_drawn_junction():
    # the kit's model draws z1 = 0.34 um beside the gate when it is given no areas
    area, perimeter = junction(0.3)
    assert area == pytest.approx(0.3 * 0.34, rel=1e-9)
    assert perimeter == pytest.approx(2 * (0.3 + 0.34), rel=1e-9)


@pytest.mark.parametrize("device, plan", [(NMOS, 1.7e-12), (PMOS, 2.8e-12)])
def test_off_current_against_plan(leakage, device, plan):
    # a second simulation of the same models: within 25 %, so a factor of 2 fails
    simulated = leakage[OffPoint(device, "ff", 85.0, 1.0, 1.0, 1.2)]
    assert simulated == pytest.approx(plan, rel=0.25)


def test_charge_check(vbias):
    assert len(vbias.check) == 3
    for point, value in vbias.check.items():
        assert vbias.capacitance[point] == pytest.approx(value, rel=CHECK_AGREEMENT)


def test_tables(leakage, vbias):
    text = study_tables(leakage, vbias)
    assert "outline" not in text
    assert "## Switch length" in text and "## V_bias share" in text
    outlines = {unit: {"cvco_cbias": (30.0, 30.0), "cloop": (20.0, 10.0)} for unit in (50, 65, 80, 100)}
    assert "1100 µm²" in study_tables(leakage, vbias, outlines, {50: 0, 65: 0, 80: 0, 100: 0.5})
    with pytest.raises(AnalysisError):
        study_tables(leakage, vbias, wiring={100: 0.5})


def test_command_prints_from_fixtures(capsys):
    assert main([]) == 0
    assert capsys.readouterr().out.startswith("## Units")


# ======================================================================
# Broken runs and results files
# ======================================================================

def edited(tmp_path, source, change):
    lines = source.read_text().splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_file(tmp_path):
    with pytest.raises(StudyError):
        read_leakage(tmp_path / "cunit_leakage.txt")


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:5] + ["ioff device=sg13_hv_nmos corner=ff = "] + lines[5:],
    lambda lines: lines[:5] + ["Error: no such vector"] + lines[5:],
    lambda lines: [line.replace("E-13", "nan", 1) for line in lines],
    lambda lines: lines[1:],
])
def test_garbled_leakage(tmp_path, change):
    with pytest.raises(StudyError):
        read_leakage(edited(tmp_path, LEAKAGE_CASE, change))


def test_bias_off_target(tmp_path):
    def change(lines):
        index = next(number for number, line in enumerate(lines) if line.startswith("bias role=m2"))
        lines[index] = lines[index].rsplit(" = ", 1)[0] + " = 5E-07"
        return lines
    with pytest.raises(StudyError):
        read_vbias(edited(tmp_path, VBIAS_CASE, change))


@pytest.mark.parametrize("code, output", [
    (1, "ioff device=x corner=ff temperature=85 w=0.3 l=1 vds=1.2 = 1E-13"),
    (0, "Error: &gate0: no such variable.\nioff device=x corner=ff temperature=85 w=0.3 l=1 vds=1.2 = 1E-13"),
    (0, "ioff device=x corner=ff temperature=85 w=0.3 l=1 vds=1.2 = "),
    (0, "Note: Simulation executed from .control section"),
])
def test_failed_run(code, output):
    with pytest.raises(StudyError):
        output_figures("leak_ff", code, output)


# ======================================================================
# Arrays
# ======================================================================

def test_ratio_spread_by_hand():
    # 1 %·um over an 8.11 um side is 0.1233 %, and C_vco/C_bias adds sqrt(1 + 1/15)
    assert ratio_spread(8.11) == pytest.approx(0.01 / 8.11 * math.sqrt(16 / 15), rel=1e-9)
    assert 100 * ratio_spread(8.11) == pytest.approx(0.1274, abs=5e-4)


def test_wiring_on_cbias_adds_ground_and_coupling():
    wiring = read_wiring()
    assert set(wiring) == {50, 65, 80, 100}
    rows = {line.split()[0]: line.split()[1:] for line in read_text_rows()}
    assert wiring[100] == pytest.approx(float(rows["cvco_cbias"][1]) + float(rows["cvco_cbias"][2]))


def read_text_rows():
    from quarp.analysis.cunit import WIRING_CASE

    return [line for line in WIRING_CASE.read_text().splitlines() if line.strip() and not line.startswith("#")]


@pytest.mark.parametrize("body", [
    "cvco_cbias 9.4 0.25\n",
    "cvco_cbias 9.4 0.25 x\n",
    "cvco_cbias 9.4 -0.25 0.44\n",
    "cvco_cbias_u42 9.4 0.25 0.44\n",
    "cvco_cbias 9.4 0.25 0.44\n",
])
def test_wiring_file_garbled_or_short(tmp_path, body):
    path = tmp_path / "wiring.txt"
    path.write_text("# made up\n" + body)
    with pytest.raises(StudyError):
        read_wiring(path)


def test_wiring_file_missing(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_wiring(tmp_path / "none.txt")
