# ----------------------------------------------------------------------
# test_mismatch.py   recorded mismatch spreads against hand values
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from quarp.prims import caparray

RECORD = Path(__file__).parent / "cases" / "prims_mismatch.txt"
MAKEFILE = Path(__file__).parent.parent / "Makefile"
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19

# kit mismatch: cap_cmim 1 % um; threshold spreads of sg13_hv_pmos, sg13_hv_nmos and sg13_lv_pmos in V um
CMIM_SPREAD = 0.01
HV_PMOS_VT = 4.5e-3
HV_NMOS_VT = 7.0e-3
LV_PMOS_VT = 2.2e-3

# a 40-sample sigma is good to about 11 %, so 35 % still catches a factor of 2
SAMPLING = 1.35


def sigma(bench, where, figure):
    """The sigma that a recorded run gave for one figure."""
    for line in RECORD.read_text().splitlines():
        if line.startswith(f"{bench} typ {where}mismatch:"):
            found = re.search(rf"\b{figure}=[^,]*\(sigma ([-\d.e+]+)\)", line)
            if found:
                return float(found[1])
    raise LookupError(f"{RECORD.name} has no sigma of {figure} in bench {bench} {where}")


def built(cell):
    """The options that the Makefile builds a primitive with."""
    rule = re.search(rf"^\$\(PRIMS\)/{cell}\.gds:.*\n\t\$\(QUARP\) prim \w+ (.*) -o \$@$", MAKEFILE.read_text(), re.MULTILINE)
    if not rule:
        raise LookupError(f"the Makefile does not build {cell}")
    words = rule[1].split()
    return {words[k].lstrip("-"): words[k + 1] for k in range(0, len(words) - 1, 2) if words[k].startswith("--")}


def gate_area(cell, per_side):
    options = built(cell)
    return float(options["w"]) * float(options["l"]) * per_side(options)


def test_cap_ratio_spread_against_the_kit_model():
    side = caparray.plan()["side"]
    unit = CMIM_SPREAD / side
    hand = unit * math.sqrt(1 + 1 / 15)
    measured = sigma("caparray", "", "ratio") / 15
    assert hand / SAMPLING < measured < hand * SAMPLING


def test_hv_pmos_copy_spread_in_weak_inversion():
    area = gate_area("mir_hv", lambda options: 1)
    threshold = HV_PMOS_VT / math.sqrt(area)
    low = 100 * math.sqrt(2) * threshold / (1.82 * THERMAL)
    high = 100 * math.sqrt(2) * threshold / (1.49 * THERMAL)
    measured = sigma("mirror", "iref=100p ", "mir_hv_err_pct")
    assert low / SAMPLING < measured < high * SAMPLING


def test_record_lookup_fails_for_a_missing_figure():
    with pytest.raises(LookupError):
        sigma("mirror", "iref=100p ", "no_such_pct")


# A pair of equal currents in weak inversion differs in V_GS by the threshold difference,
# the beta spread adds under 0.1 mV at these sizes.
@pytest.mark.parametrize("cell, spread", [("pair", HV_NMOS_VT), ("pair_p", LV_PMOS_VT)])
def test_pair_offset_spread_against_the_kit_model(cell, spread):
    area = gate_area(cell, lambda options: int(options["fingers"]))
    hand = 1000 * math.sqrt(2) * spread / math.sqrt(area)
    measured = sigma("pair", "", f"{cell}_offset_mv")
    assert hand / SAMPLING < measured < hand * SAMPLING


def test_built_options_of_a_missing_cell():
    with pytest.raises(LookupError):
        built("no_such_cell")
