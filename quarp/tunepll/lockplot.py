# ----------------------------------------------------------------------
# lockplot.py   I_tune and the phase error against reference cycles, from lock bench logs
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .params import TunePLLError

# "edge k phase period itune ok", one line per reference edge of benches/lock.sp
EDGE = re.compile(r"^edge (\d+) (\S+) (\S+) (\S+) (-?\d+)\s*$", re.MULTILINE)


def edges(text, what="log"):
    """[(cycle, phase in T_ref, period in T_ref, I_tune in A, state)] of one lock bench log.

    state is 1 where the edge meets the lock criterion, 0 where it does not, -1 where the bench
    found no fvco edge or none before it (then phase and period are not measured)."""
    found = []
    for match in EDGE.finditer(text):
        try:
            cycle, phase, period, itune, state = (int(match[1]), float(match[2]), float(match[3]),
                                                  float(match[4]), int(match[5]))
        except ValueError:
            raise TunePLLError(f"{what}: edge line {match[0]!r} does not parse") from None
        if state not in (-1, 0, 1):
            raise TunePLLError(f"{what}: edge {cycle} has state {state}, not -1, 0 or 1")
        found.append((cycle, phase, period, itune, state))
    if not found:
        raise TunePLLError(f"{what} holds no edge line of the lock bench")
    cycles = [row[0] for row in found]
    if cycles != list(range(1, len(cycles) + 1)):
        raise TunePLLError(f"{what}: the edges are not cycles 1 to {len(cycles)} in order")
    return found


def plot(runs, path):
    """Draws I_tune (pA) and the phase error (% of T_ref) against cycles, one line a run;
    runs is [(label, edges)]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True)
    for label, rows in runs:
        upper.semilogy([row[0] for row in rows], [abs(row[3]) * 1e12 for row in rows], label=label)
        measured = [row for row in rows if row[4] >= 0]
        lower.plot([row[0] for row in measured], [100 * row[1] for row in measured], ".-", label=label)
    upper.set_ylabel("I_tune (pA)")
    lower.set_ylabel("phase of fvco's edge (% of T_ref)")
    lower.set_xlabel("reference cycle")
    lower.set_ylim(-55, 55)
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="I_tune and phase against cycles from lock bench logs")
    parser.add_argument("runs", nargs="+", help="LABEL=LOG, a run.log of benches/lock.sp")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    runs = []
    try:
        for item in arguments.runs:
            label, _, name = item.partition("=")
            if not name:
                raise TunePLLError(f"{item!r} is not LABEL=LOG")
            log = Path(name)
            if not log.is_file():
                raise TunePLLError(f"{log} is not a file")
            runs.append((label, edges(log.read_text(), str(log))))
        plot(runs, arguments.output)
    except TunePLLError as error:
        print(f"lockplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
