# ----------------------------------------------------------------------
# __main__.py   print the ratio, its limits and currents
# ----------------------------------------------------------------------

from .pll import CRATIO, SPREAD, X_RATIO, Y_RATIO, fc_limits, fc_ratio
from .table import current_table, format_table


def main():
    ratio = fc_ratio()
    low, high = fc_limits(ratio)
    print(f"f_c/f_tune   {ratio:.5f}   X = {X_RATIO:g}, Y = {Y_RATIO:g}, C_vco/C_bias = {CRATIO:g}")
    print(f"limits       {low:.5f} to {high:.5f}   ±{SPREAD * 100:g} %")
    print()
    print(format_table(current_table()))


if __name__ == "__main__":
    main()
