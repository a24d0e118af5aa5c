# ----------------------------------------------------------------------
# test_tunepll_edges.py   the vco bench's count of fvco edges on made-up waveforms
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH  = Path(__file__).resolve().parent.parent / "benches" / "vco.sp"
FIRST  = "* fvco's rising edges"
LAST   = 'set extrav = "$&extra"'
FIGURE = re.compile(r"^fvco_extra_edges = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# six periods of 10 us between t1 = 5 us and t2 = 65 us; fvco rises at 3 us, 13 us, ...
PERIOD = 10e-6
T1, T2 = 5e-6, 65e-6


class EdgeError(Exception):
    pass


def block():
    """The bench's own lines that count fvco's edges, first comment to last set."""
    lines = BENCH.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(FIRST)]
    ends = [index for index, line in enumerate(lines) if line.strip() == LAST]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise EdgeError("the vco bench's edge count is not one block")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def fvco(rises, widths=None, edge=10e-9):
    """fvco as a PWL of 0 V / 1.2 V pulses rising at the given times, 4 us wide unless told."""
    widths = widths or [4e-6] * len(rises)
    points = [(0.0, 0.0)]
    for rise, width in sorted(zip(rises, widths)):
        points += [(rise, 0.0), (rise + edge, 1.2), (rise + width, 1.2), (rise + width + edge, 0.0)]
    pwl = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return f"vf fvco 0 pwl({pwl})"


def count(folder, source):
    deck = folder / "edges.sp"
    deck.write_text(f"* made-up fvco for the vco bench's edge count\n{source}\nrload other 0 1meg\n"
                    f".control\ntran 10n 80u\nlet t1 = {T1}\nlet t2 = {T2}\n{block()}\n"
                    f'echo "fvco_extra_edges = $extrav"\n.endc\n.end\n')
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    found = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise EdgeError(f"no edge count: {result.stdout[-400:]}{result.stderr[-400:]}")
    return float(found[0])


RISES = [3e-6 + index * PERIOD for index in range(8)]


def test_one_edge_per_period(tmp_path):
    assert count(tmp_path, fvco(RISES)) == 0


def test_a_glitch_is_one_extra_edge(tmp_path):
    # a 200 ns pulse after the fourth period's edge, as a comparator that chatters at a trip gives
    assert count(tmp_path, fvco(RISES + [38e-6], [4e-6] * 8 + [200e-9])) == 1


def test_a_lost_edge_counts_below_zero(tmp_path):
    assert count(tmp_path, fvco(RISES[:4] + RISES[5:])) == -1


def test_edges_outside_the_window_do_not_count(tmp_path):
    # one extra pulse before t1 and one after t2
    assert count(tmp_path, fvco(RISES + [0.5e-6, 76e-6], [2e-6] * 10)) == 0


def test_a_dead_fvco_counts_six_short(tmp_path):
    assert count(tmp_path, "vf fvco 0 dc 0") == -6


def test_no_fvco_fails(tmp_path):
    with pytest.raises(EdgeError):
        count(tmp_path, "vf elsewhere 0 dc 0")
