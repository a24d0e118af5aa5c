# ----------------------------------------------------------------------
# test_mismatch.py   recorded mismatch spreads against hand values
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from quarp.prims import caparray

RECORD = Path(__file__).parent / "cases" / "prims_mismatch.txt"
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19

# kit mismatch: cap_cmim 1 % um, sg13_hv_pmos 4.5 mV um
CMIM_SPREAD = 0.01
HV_PMOS_VT = 4.5e-3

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


def test_cap_ratio_spread_against_the_kit_model():
    side = caparray.plan()["side"]
    unit = CMIM_SPREAD / side
    hand = unit * math.sqrt(1 + 1 / 15)
    measured = sigma("caparray", "", "ratio") / 15
    assert hand / SAMPLING < measured < hand * SAMPLING


def test_hv_pmos_copy_spread_in_weak_inversion():
    area = 5.0 * 5.5
    threshold = HV_PMOS_VT / math.sqrt(area)
    low = 100 * math.sqrt(2) * threshold / (1.82 * THERMAL)
    high = 100 * math.sqrt(2) * threshold / (1.49 * THERMAL)
    measured = sigma("mirror", "iref=100p ", "mir_hv_err_pct")
    assert low / SAMPLING < measured < high * SAMPLING


def test_record_lookup_fails_for_a_missing_figure():
    with pytest.raises(LookupError):
        sigma("mirror", "iref=100p ", "no_such_pct")
