# ----------------------------------------------------------------------
# report.py   margins of sign-off rows, as Markdown
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from .kit import QuarpError


def limits(path):
    """{row name: (min, max, unit, about)} of the binding rows of a limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QuarpError(f"limits {path} cannot be read: {error}") from None
    rows = {}
    for spec in table.get("spec", []):
        if spec.get("stretch") or "statistic" in spec:
            continue
        if "min" not in spec and "max" not in spec:
            raise QuarpError(f"row {spec.get('name')!r} of {path} has no limit")
        rows[spec["name"]] = (spec.get("min", -math.inf), spec.get("max", math.inf), spec.get("unit", ""), spec.get("about", ""))
    if not rows:
        raise QuarpError(f"{path} holds no binding row")
    return rows


def values(path):
    """[(row, where, value)] measured on the extracted netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise QuarpError(f"values {path} cannot be read: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise QuarpError(f"{path} lacks the columns row, where, value and netlist")
    found = []
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise QuarpError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise QuarpError(f"{path}:{number}: value {entry['value']!r} is not finite")
        if entry["netlist"] == "layout":
            found.append((entry["row"], entry["where"], value))
    return found


def margins(rows, measured):
    """{row: (value, where, margin)} at the value nearest a limit; a row with no value maps to None."""
    worst = dict.fromkeys(rows)
    for name, where, value in measured:
        if name not in rows:
            continue
        low, high = rows[name][:2]
        margin = min(value - low, high - value)
        if worst[name] is None or margin < worst[name][2]:
            worst[name] = (value, where, margin)
    return worst


def merged(paths):
    """The binding rows of several limits files, each row named once."""
    rows = {}
    for path in paths:
        for name, row in limits(path).items():
            if name in rows:
                raise QuarpError(f"row {name!r} of {path} is named in an earlier limits file too")
            rows[name] = row
    return rows


def markdown(rows, worst, run):
    lines = [f"The margins below come from {run}. The margin is the distance from the value nearest a limit to that limit,",
             "over every corner and temperature, on the extracted netlists.", "",
             "| Row | Limit | Nearest value | Where | Margin |", "|---|---|---|---|---|"]
    for name, (low, high, unit, _) in rows.items():
        if math.isfinite(low) and math.isfinite(high):
            limit = f"{low:g} to {high:g}"
        else:
            limit = f"at most {high:g}" if math.isfinite(high) else f"at least {low:g}"
        if worst[name] is None:
            lines.append(f"| {name} | {limit} {unit} | not measured | | |")
            continue
        value, where, margin = worst[name]
        state = "" if margin >= 0 else " (unmet)"
        lines.append(f"| {name} | {limit} {unit} | {value:.6g} {unit} | {where} | {margin:.4g} {unit}{state} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quarp.report")
    parser.add_argument("limits", nargs="+", help="limits files or configurations with [[spec]] rows")
    parser.add_argument("values")
    parser.add_argument("--run", required=True, help="words that name the run")
    arguments = parser.parse_args(argv)
    try:
        rows = merged(arguments.limits)
        print(markdown(rows, margins(rows, values(arguments.values)), arguments.run), end="")
    except QuarpError as error:
        print(f"quarp report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
