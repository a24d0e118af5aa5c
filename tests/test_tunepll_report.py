# ----------------------------------------------------------------------
# test_tunepll_report.py   TunePLL bench figures per point
# ----------------------------------------------------------------------

import pytest

from quarp.tunepll import report
from quarp.tunepll.report import ReportError

LOG = """
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 851
up1                 =  7.165000e-01
supply              =  -2.115995e-08 from=  1.001000e-03 to=  3.001000e-03
fc_ratio_ac = 2.1196
fvco_hz = 44128
fc_step_hz = 
"""


def point(folder, name, text=LOG, bench="openloop"):
    where = folder / bench / name
    where.mkdir(parents=True)
    if text is not None:
        (where / "run.log").write_text(text)
    return where


def ratios(*values):
    return [{"corner": corner, "fref": 2e3, "temp": 27.0, "figures": {"fc_ratio_ac": value}}
            for corner, value in zip(("typ", "slow", "fast", "sf", "fs"), values)]


# ======================================================================
# Reading
# ======================================================================

def test_figure_lines(tmp_path):
    point(tmp_path, "typ_fref_2000.0_temp_-40")
    figures = report.points(tmp_path, "openloop")[0]["figures"]
    assert figures == {"up1": 0.7165, "supply": pytest.approx(-2.115995e-08),
                       "fc_ratio_ac": 2.1196, "fvco_hz": 44128.0}


@pytest.mark.parametrize("name, corner, fref, temp", [
    ("typ_fref_2000.0_temp_-40", "typ", 2000.0, -40.0),
    ("slow_fref_50000.0_temp_85.0", "slow", 50000.0, 85.0),
    ("typ_temp_85", "typ", None, 85.0),
    ("typ", "typ", None, None),
])
def test_folder_names(tmp_path, name, corner, fref, temp):
    point(tmp_path, name)
    row = report.points(tmp_path, "openloop")[0]
    assert (row["corner"], row["fref"], row["temp"]) == (corner, fref, temp)


def test_corner_order(tmp_path):
    for name in ("fs", "sf_fref_2000.0", "fast", "slow", "typ_fref_50000.0", "typ_fref_2000.0", "mc"):
        point(tmp_path, name)
    rows = report.points(tmp_path, "openloop")
    assert [(row["corner"], row["fref"]) for row in rows] == [
        ("typ", 2000.0), ("typ", 50000.0), ("slow", None), ("fast", None),
        ("sf", 2000.0), ("fs", None), ("mc", None)]


def test_temperatures_sort_as_numbers(tmp_path):
    for temp in ("85.0", "-40", "27"):
        point(tmp_path, f"typ_fref_2000.0_temp_{temp}")
    assert [row["temp"] for row in report.points(tmp_path, "openloop")] == [-40.0, 27.0, 85.0]


# ======================================================================
# Refusals
# ======================================================================

def test_garbled_value(tmp_path):
    point(tmp_path, "typ", "fc_ratio_ac = abc\n")
    with pytest.raises(ReportError, match="run.log"):
        report.points(tmp_path, "openloop")


def test_missing_log(tmp_path):
    point(tmp_path, "typ", None)
    with pytest.raises(ReportError, match="run.log"):
        report.points(tmp_path, "openloop")


def test_unparsed_folder_name(tmp_path):
    point(tmp_path, "typ_vdd_1.2")
    with pytest.raises(ReportError, match="typ_vdd_1.2"):
        report.points(tmp_path, "openloop")


def test_mismatch_samples_are_not_points(tmp_path):
    point(tmp_path, "typ_fref_10000.0_temp_27.0")
    point(tmp_path, "typ_fref_10000.0_temp_27.0_sample_1")
    point(tmp_path, "typ_fref_10000.0_temp_27.0_sample_40")
    rows = report.points(tmp_path, "openloop")
    assert [(row["corner"], row["fref"], row["temp"]) for row in rows] == [("typ", 10e3, 27.0)]
    point(tmp_path, "typ_fref_10000.0_temp_27.0_sample_x")
    with pytest.raises(ReportError):
        report.points(tmp_path, "openloop")


def test_missing_bench(tmp_path):
    with pytest.raises(ReportError):
        report.points(tmp_path, "openloop")


# ======================================================================
# Band, table and spread
# ======================================================================

def test_band_edges():
    rows = ratios(1.5487, 1.5488, 2.3232, 2.3233) + [
        {"corner": "fs", "fref": 2e3, "temp": 27.0, "figures": {}}]
    missed = report.misses(rows, "fc_ratio_ac", 1.5488, 2.3232)
    assert [(corner, value) for corner, _, _, value in missed] == [
        ("typ", 1.5487), ("sf", 2.3233), ("fs", None)]

    text = report.table(rows, [("fc_ratio_ac", "f_c/f_vco")], (1.5488, 2.3232), "fc_ratio_ac")
    last = [line.split("|")[-2].strip() for line in text.splitlines()[2:]]
    assert last == ["no (below)", "yes", "yes", "no (above)", "not measured"]


def test_table_layout():
    rows = [{"corner": "typ", "fref": 2e3, "temp": -40.0,
             "figures": {"fvco_hz": 44128.0, "idd_ua": 0.39771}}]
    lines = report.table(rows, [("fvco_hz", "f_vco (Hz)"), ("idd_ua", "I_dd (uA)"),
                                ("itune_pa", "I_tune (pA)")]).splitlines()
    assert lines[0] == "| Corner | f_ref (kHz) | T (degC) | f_vco (Hz) | I_dd (uA) | I_tune (pA) |"
    assert lines[1] == "|---|---|---|---|---|---|"
    assert lines[2] == "| typ | 2 | -40 | 44130 | 0.3977 | not measured |"


def test_spread_in_both_orders():
    first, second = ratios(1.9, 2.2)
    for rows in ([first, second], [second, first]):
        least, greatest = report.spread(rows, "fc_ratio_ac")
        assert least == (1.9, ("typ", 2e3, 27.0))
        assert greatest == (2.2, ("slow", 2e3, 27.0))


def test_spread_needs_a_figure():
    with pytest.raises(ReportError):
        report.spread(ratios(2.0), "fvco_hz")


# ======================================================================
# Command line
# ======================================================================

def test_main_counts_misses(tmp_path, capsys):
    point(tmp_path, "typ_fref_2000.0_temp_27", "fc_ratio_ac = 2.0\n")
    point(tmp_path, "slow_fref_2000.0_temp_27", "fc_ratio_ac = 2.5\n")
    code = report.main([str(tmp_path), "openloop", "--columns", "fc_ratio_ac:f_c/f_vco",
                        "--band", "fc_ratio_ac:1.5488:2.3232"])
    out = capsys.readouterr().out
    assert code == 0
    assert "1 of 2 points outside 1.5488 to 2.3232" in out
    assert "slow 2 kHz 27 degC: 2.500 (above)" in out
    assert "least 2.000 at typ 2 kHz 27 degC, greatest 2.500 at slow 2 kHz 27 degC" in out


def test_main_missing_folder(tmp_path, capsys):
    code = report.main([str(tmp_path / "absent"), "openloop", "--columns", "fvco_hz:f_vco (Hz)"])
    error = capsys.readouterr().err
    assert code == 2
    assert len(error.strip().splitlines()) == 1


def test_main_bad_arguments(capsys):
    assert report.main(["only-a-folder"]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
