# ----------------------------------------------------------------------
# test_report.py   margins of sign-off rows
# ----------------------------------------------------------------------

import pytest

from quarp import report
from quarp.kit import QuarpError

LIMITS = """
[[spec]]
name   = "ratio"
figure = "b.ratio"
min    = 14.85
max    = 15.15

[[spec]]
name   = "error"
figure = "b.error"
max    = 2
unit   = "%"
"""

HEAD = "row,where,value,unit,netlist\n"


def run(tmp_path, rows):
    (tmp_path / "l.toml").write_text(LIMITS)
    (tmp_path / "v.csv").write_text(HEAD + "".join(f"{row}\n" for row in rows))
    limits = report.limits(tmp_path / "l.toml")
    return report.margins(limits, report.values(tmp_path / "v.csv"))


def test_nearest_value_in_both_orders(tmp_path):
    assert run(tmp_path, ["ratio,a,15.12,,layout", "ratio,b,14.86,,layout"])["ratio"][1] == "b"
    assert run(tmp_path, ["ratio,b,14.86,,layout", "ratio,a,15.12,,layout"])["ratio"][1] == "b"


def test_just_past_a_limit_is_negative(tmp_path):
    worst = run(tmp_path, ["error,fast,2.001,%,layout", "ratio,typ,15,,layout"])
    assert worst["error"][2] == pytest.approx(-0.001)
    assert "(unmet)" in report.markdown(report.limits(tmp_path / "l.toml"), worst, "a test")


def test_schematic_values_are_left_out(tmp_path):
    worst = run(tmp_path, ["error,typ,5,%,schematic", "error,typ,1,%,layout"])
    assert worst["error"][0] == 1


def test_row_with_no_value_reads_not_measured(tmp_path):
    worst = run(tmp_path, ["error,typ,1,%,layout"])
    assert worst["ratio"] is None
    assert "not measured" in report.markdown(report.limits(tmp_path / "l.toml"), worst, "a test")


@pytest.mark.parametrize("rows", [["ratio,typ,abc,,layout"], ["ratio,typ,nan,,layout"]])
def test_garbled_value_fails(tmp_path, rows):
    with pytest.raises(QuarpError):
        run(tmp_path, rows)


def test_missing_files_fail(tmp_path):
    with pytest.raises(QuarpError):
        report.values(tmp_path / "none.csv")
    with pytest.raises(QuarpError):
        report.limits(tmp_path / "none.toml")
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(QuarpError, match="columns"):
        report.values(tmp_path / "bad.csv")


def test_command_exits_non_zero_on_bad_input(tmp_path):
    assert report.main([str(tmp_path / "none.toml"), str(tmp_path / "none.csv"), "--run", "x"]) == 1


def test_rows_of_two_files_are_merged(tmp_path):
    (tmp_path / "a.toml").write_text(LIMITS)
    (tmp_path / "b.toml").write_text('[[spec]]\nname = "coupling"\nfigure = "r.coupling"\nmax = 10\n')
    assert list(report.merged([tmp_path / "a.toml", tmp_path / "b.toml"])) == ["ratio", "error", "coupling"]


def test_a_row_named_twice_fails(tmp_path):
    (tmp_path / "a.toml").write_text(LIMITS)
    with pytest.raises(QuarpError, match="earlier"):
        report.merged([tmp_path / "a.toml", tmp_path / "a.toml"])


def test_one_sided_limits_read_as_such():
    rows = {"low": (1.0, float("inf"), "%", ""), "high": (float("-inf"), 2.0, "%", ""), "both": (-1.0, 1.0, "%", "")}
    text = report.markdown(rows, dict.fromkeys(rows), "a run")
    assert "| low | at least 1 % |" in text and "| high | at most 2 % |" in text and "| both | -1 to 1 % |" in text
