# ----------------------------------------------------------------------
# matching.py   hand estimate of the core's f_c/f_tune spread
# ----------------------------------------------------------------------

import argparse

from ..analysis import mismatch
from ..analysis.cunit import N_PMOS, N_SMALLEST
from ..prims.caparray.units import unit_side
from .core import plan
from .params import params as make_params

# the devices whose currents set a time constant, by their part in the estimate
ROLES = {
    "unit0":      "unit",
    "m3sink":     "sink",
    "rampsink":   "ramp_down",
    "pfeed":      "feed",
    "rampsource": "ramp_up",
    "pdiode":     "pmos_master",
}

# slope factors of the kit's thick-oxide devices in weak inversion, at the low end of
# each range, where a threshold step moves the current most
SLOPE = {"sg13_hv_nmos": N_SMALLEST, "sg13_hv_pmos": N_PMOS[0]}


def devices(block):
    """{name: device} of every device in the block."""
    return {device["name"]: device for cell in block["cells"] for device in cell["devices"]}


def terms(block, temperature=27, slope=None):
    """{role: (device, relative current 1-sigma)} of the devices that set f_c/f_tune."""
    slope = slope or SLOPE
    found = devices(block)
    result = {}
    for name, role in ROLES.items():
        if name not in found:
            raise mismatch.AnalysisError(f"the core has no device {name}")
        device = found[name]
        sigma = mismatch.current_sigma(device["model"], device["w"], device["l"], slope[device["model"]], temperature)
        result[role] = (device, sigma)
    return result


def estimate(params, temperature=27, slope=None):
    """Estimate of f_c/f_tune's 1-sigma for the core of these parameters, and its terms."""
    block = plan(params)
    found = terms(block, temperature, slope)
    side = unit_side(params.unit_ff)
    sigmas = {role: sigma for role, (_, sigma) in found.items()}
    return mismatch.ratio_sigma(cap_unit_um2=side * side, cratio=params.cratio, X=params.X, Y=params.Y,
                                **sigmas), found


def main():
    parser = argparse.ArgumentParser(description="hand estimate of the TunePLL core's f_c/f_tune spread")
    parser.add_argument("--temp", type=float, default=27, help="temperature in degC")
    parser.add_argument("--n-nmos", type=float, default=SLOPE["sg13_hv_nmos"], help="slope factor of hv nMOS")
    parser.add_argument("--n-pmos", type=float, default=SLOPE["sg13_hv_pmos"], help="slope factor of hv pMOS")
    arguments = parser.parse_args()
    slope = {"sg13_hv_nmos": arguments.n_nmos, "sg13_hv_pmos": arguments.n_pmos}
    result, found = estimate(make_params(), arguments.temp, slope)

    print(f"{'role':<12} {'device':<11} {'model':<13} {'W/L (um)':>11} {'1 sigma (%)':>11}")
    for role, (device, sigma) in found.items():
        size = f"{device['w']:g}/{device['l']:g}"
        print(f"{role:<12} {device['name']:<11} {device['model']:<13} {size:>11} {100 * sigma:>11.2f}")
    print()
    for name in result._fields:
        print(f"{name:<12} {100 * getattr(result, name):6.2f} %")


if __name__ == "__main__":
    main()
