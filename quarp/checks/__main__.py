# ----------------------------------------------------------------------
# __main__.py   check the rings and shields of GDS files
# ----------------------------------------------------------------------

import sys

from . import run


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else arguments
    if not paths:
        print("usage: python -m quarp.checks FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 1

    outcomes = [run(path) for path in paths]
    width = max(len(outcome.cell) for outcome in outcomes)
    for outcome in outcomes:
        print(f"rings  {outcome.cell:<{width}}  {outcome.verdict()}")
    failed = sum(not outcome.passed for outcome in outcomes)
    print(f"{len(outcomes) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
