# ----------------------------------------------------------------------
# __main__.py   wiring of extracted two-capacitor arrays
# ----------------------------------------------------------------------

import sys
from pathlib import Path

from .estimate import extracted

NETS = ("cvco", "cbias")


def main(paths):
    """A table row of each extracted array: ground wiring of each net and their coupling, in fF."""
    if not paths:
        print("usage: python -m quarp.prims.caparray NETLIST.spice ...", file=sys.stderr)
        return 2
    print(f"{'# cell':24s} {'cvco_fF':>9s} {'cbias_fF':>9s} {'coupling_fF':>12s}")
    for path in map(Path, paths):
        caps = extracted(path.read_text(), NETS)
        ground = {net: sum(value for other, value in caps[net].items() if other not in NETS) for net in NETS}
        print(f"{path.stem:24s} {ground['cvco']:9.3f} {ground['cbias']:9.3f} {caps['cvco'].get('cbias', 0.0):12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
