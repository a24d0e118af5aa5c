# ----------------------------------------------------------------------
# test_cli.py   quarp command: builds and refused requests
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quarp import build
from quarp.cli import main
from quarp.kit import QuarpError

needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not installed")


def refused(arguments, folder, capsys, says):
    """The command exits non-zero, says why, and leaves no file behind."""
    code = main(arguments)
    error = capsys.readouterr().err
    assert code != 0
    assert says in error
    assert not [path for path in Path(folder).rglob("*") if path.is_file()]


# ======================================================================
# Refused requests
# ======================================================================

@pytest.mark.parametrize("ratio", ["1:0", "0:4", "abc", "1:", "1.5:3"])
def test_bad_ratio(tmp_path, capsys, ratio):
    refused(["prim", "mirror", "--ratio", ratio, "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, "ratio")


@pytest.mark.parametrize("option, value, says", [
    ("--w", "-1", "positive"), ("--w", "0", "positive"), ("--l", "-4", "positive"), ("--l", "0", "positive"),
    ("--w", "nan", "positive"), ("--l", "four", "not a number"),
    ("--l", "0.1", "minimum"), ("--w", "0.1", "minimum"),
])
def test_bad_size(tmp_path, capsys, option, value, says):
    refused(["prim", "mirror", option, value, "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, says)


def test_hv_length_under_its_own_minimum(tmp_path, capsys):
    refused(["prim", "mirror", "--device", "hv", "--l", "0.3", "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, "minimum")


def test_unknown_device_family(tmp_path, capsys):
    refused(["prim", "mirror", "--device", "mv", "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, "device family")


def test_unknown_device_type(tmp_path, capsys):
    refused(["prim", "mirror", "--type", "x", "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, "device type")


@pytest.mark.parametrize("primitive", ["mirror", "caparray"])
def test_unknown_kit(tmp_path, capsys, primitive):
    refused(["prim", primitive, "--kit", "nokit", "-o", str(tmp_path / "x.gds")], tmp_path, capsys, "nokit")


@pytest.mark.parametrize("split", ["14:1", "15:2", "abc", "16:0"])
def test_bad_split(tmp_path, capsys, split):
    refused(["prim", "caparray", "--units", "16", "--split", split, "-o", str(tmp_path / "c.gds")], tmp_path, capsys, "split")


@pytest.mark.parametrize("options, says", [
    (["--style", "dense"], "style 'dense' is not one of compact, shielded"),
    (["--units", "7", "--split", "7:0", "--nets", "cvco,cbias"], "has a side of 0"),
    (["--units", "7", "--split", "7:0"], "has a side of 0"),
    (["--unit-ff", "172"], "over the 50 um that the compact style allows"),
    (["--unit-ff", "1000", "--style", "shielded"], "over the 200 um that the shielded style allows"),
])
def test_bad_array_request(tmp_path, capsys, options, says):
    refused(["prim", "caparray", *options, "-o", str(tmp_path / "c.gds")], tmp_path, capsys, says)


@pytest.mark.parametrize("primitive", ["mirror", "caparray"])
def test_output_folder_cannot_be_made(tmp_path, capsys, primitive):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    code = main(["prim", primitive, "-o", str(blocker / "x.gds")])
    assert code != 0 and "cannot be" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["file"]


def test_output_must_be_gds(tmp_path, capsys):
    refused(["prim", "mirror", "-o", str(tmp_path / "mir.oas")], tmp_path, capsys, ".gds")


def test_failed_layout_leaves_nothing(tmp_path, monkeypatch, capsys):
    def broken(plan_path, gds_path):
        Path(gds_path).write_bytes(b"half")
        raise QuarpError("klayout could not draw the layout: planted")

    monkeypatch.setattr(build, "draw_layout", broken)
    refused(["prim", "mirror", "-o", str(tmp_path / "mir.gds")], tmp_path, capsys, "planted")


def test_argparse_refuses_missing_output(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["prim", "mirror"])
    assert stop.value.code != 0


# ======================================================================
# Builds
# ======================================================================

@needs_klayout
def test_mirror_builds_all_three_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "quarp.cli", "prim", "mirror", "--ratio", "1:2", "--dummies", "1",
                             "--schematic", "spice", "-o", str(tmp_path / "m12.gds")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["m12.gds", "m12.json", "m12.spice"]
    assert ".subckt m12 in out vss" in (tmp_path / "m12.spice").read_text()


@needs_klayout
def test_layout_holds_one_labelled_top_cell(tmp_path):
    import klayout.db as db

    main(["prim", "mirror", "--schematic", "spice", "-o", str(tmp_path / "mir.gds")])
    layout = db.Layout()
    layout.read(str(tmp_path / "mir.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["mir"]
    texts = {text.string for index in layout.layer_indexes() for text in layout.top_cell().shapes(index).each()
             if text.is_text() for text in [text.text]}
    assert {"in", "out", "vss"} <= texts


# ======================================================================
# Pair, ring and route: refused requests
# ======================================================================

@pytest.mark.parametrize("arguments, says", [
    (["pair", "--w", "0"], "positive"), (["pair", "--l", "-1"], "positive"),
    (["pair", "--w", "0.1"], "minimum"), (["pair", "--device", "rppd", "--w", "0.45", "--l", "10"], "minimum"),
    (["pair", "--fingers", "0"], "fingers"), (["pair", "--fingers", "3", "--pattern", "centroid"], "even"),
    (["pair", "--device", "mv"], "device family"), (["pair", "--type", "p", "--ring", "ptap"], "ring"),
    (["pair", "--kit", "nokit"], "nokit"),
    (["ring", "--w", "0"], "positive"), (["ring", "--h", "-2"], "positive"), (["ring", "--w", "0.1"], "minimum"),
    (["ring", "--type", "nplus"], "ring type"), (["ring", "--kit", "nokit"], "nokit"),
    (["route", "--length", "0"], "positive"), (["route", "--length", "-3"], "positive"),
    (["route", "--width", "0.1"], "minimum"), (["route", "--layer", "Metal1"], "below"),
    (["route", "--layer", "TopMetal2"], "above"), (["route", "--kit", "nokit"], "nokit"),
])
def test_new_primitives_refuse(tmp_path, capsys, arguments, says):
    refused(["prim", *arguments, "-o", str(tmp_path / "cell.gds")], tmp_path, capsys, says)


# ======================================================================
# Pair, ring and route: builds
# ======================================================================

@needs_klayout
@pytest.mark.parametrize("arguments", [
    ["pair", "--device", "hv", "--pattern", "centroid", "--rows", "2"],
    ["pair", "--type", "p", "--ring", "ntap", "--fingers", "2"],
    ["pair", "--device", "rppd", "--w", "0.5", "--l", "4", "--fingers", "2", "--dummies", "1", "--pattern", "centroid"],
    ["pair", "--ring", "none", "--fingers", "1", "--dummies", "0"],
    ["ring", "--type", "ntap", "--w", "3", "--h", "5"],
    ["route", "--length", "8", "--layer", "Metal2", "--aggressors"],
])
def test_built_cells_pass_the_ring_and_shield_check(tmp_path, arguments):
    from quarp.checks import run

    gds = tmp_path / "cell.gds"
    assert main(["prim", *arguments, "--schematic", "spice", "-o", str(gds)]) == 0
    outcome = run(gds)
    assert outcome.passed, outcome.failures
    assert outcome.applicable == (arguments[-1] != "none" and "none" not in arguments)


@needs_klayout
def test_long_row_without_a_ring_is_refused(tmp_path, capsys):
    refused(["prim", "pair", "--device", "hv", "--w", "5", "--l", "5", "--fingers", "3", "--dummies", "1", "--ring", "none",
             "--schematic", "spice", "-o", str(tmp_path / "long.gds")], tmp_path, capsys, "latch-up")


def test_each_drawing_gets_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    import tempfile

    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        Path(command[command.index("-rd") + 3].split("=", 1)[1]).write_bytes(b"gds")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(build.shutil, "which", lambda name: "/bin/klayout")
    monkeypatch.setattr(build.subprocess, "run", fake_run)
    for name in ("a", "b"):
        build.draw_layout(tmp_path / f"{name}.json", tmp_path / f"{name}.gds")
    assert len(set(seen)) == 2 and tempfile.gettempdir() not in seen
    assert not any(Path(folder).exists() for folder in seen)


@needs_klayout
def test_compact_array_draws_nothing_below_metal5(tmp_path):
    import klayout.db as db

    assert main(["prim", "caparray", "--unit-ff", "50", "--schematic", "spice", "-o", str(tmp_path / "cc.gds")]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "cc.gds"))
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not layout.top_cell().bbox_per_layer(index).empty()}
    # Metal5 and its text, MIM, Vmim, TopVia1, TopMetal1 and its text
    assert used == {(67, 0), (67, 25), (36, 0), (129, 0), (125, 0), (126, 0), (126, 25)}
    assert [cell.name for cell in layout.top_cells()] == ["cc"] and layout.cells() == 1
