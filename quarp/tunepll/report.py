# ----------------------------------------------------------------------
# report.py   TunePLL bench figures per point, as Markdown
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast", "sf", "fs")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT  = re.compile(rf"([A-Za-z][A-Za-z0-9]*)(?:_fref_({NUMBER}))?(?:_temp_({NUMBER}))?")
SAMPLE = re.compile(r".*_sample_(\d+)")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

# ngspice follows some measures with their window, as in "from= 1e-3 to= 3e-3"
WINDOW = re.compile(r"(?:\s+[A-Za-z_]\w*=\s*\S+)*")


class ReportError(ValueError):
    """Bench results that cannot be read or summarised."""


# ======================================================================
# Reading
# ======================================================================

def figures(path):
    """{name: value} of the figure lines of one run.log."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ReportError(f"{path} cannot be read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE.fullmatch(line)
        if match is None:
            continue
        name, text = match.group(1), match.group(2).strip()
        if not text:
            continue
        first, *rest = text.split(maxsplit=1)
        try:
            value = float(first)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not WINDOW.fullmatch(" " + rest[0] if rest else ""):
            raise ReportError(f"{path}:{number}: {name} = {text!r} is not a number")
        found[name] = value
    return found


def corner_rank(row):
    corner = row["corner"]
    known = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    fref, temp = row["fref"], row["temp"]
    return (known, corner, fref is not None, fref or 0.0, temp is not None, temp or 0.0)


def points(folder, bench):
    """Every point of one bench under a sign-off folder, in corner order."""
    where = Path(folder) / bench
    if not where.is_dir():
        raise ReportError(f"{where} is not a folder")
    rows = []
    for entry in where.iterdir():
        # mismatch samples are read by quarp.tunepll.montecarlo, not tabled per point
        if not entry.is_dir() or SAMPLE.fullmatch(entry.name):
            continue
        match = POINT.fullmatch(entry.name)
        if match is None:
            raise ReportError(f"{entry} is not named CORNER[_fref_F][_temp_T]")
        log = entry / "run.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        corner, fref, temp = match.groups()
        rows.append({"corner": corner,
                     "fref": None if fref is None else float(fref),
                     "temp": None if temp is None else float(temp),
                     "figures": figures(log)})
    return sorted(rows, key=corner_rank)


# ======================================================================
# Summaries
# ======================================================================

def significant(value, digits=4):
    """value to the given significant digits, plain below a million."""
    if value == 0:
        return "0"
    size = math.floor(math.log10(abs(value)))
    if not -3 <= size < 6:
        return f"{value:.{digits - 1}e}"
    places = digits - 1 - size
    rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


def place(corner, fref, temp):
    """A point as words, e.g. "slow 2 kHz -40 degC"."""
    words = [corner]
    if fref is not None:
        words.append(f"{fref / 1e3:g} kHz")
    if temp is not None:
        words.append(f"{temp:g} degC")
    return " ".join(words)


def side(value, low, high):
    if value < low:
        return "below"
    if value > high:
        return "above"
    return None


def table(rows, columns, band=None, band_figure=None):
    """Markdown table of the given figures, one row per point."""
    headers = ["Corner", "f_ref (kHz)", "T (degC)"] + [header for _, header in columns]
    if band is not None and band_figure is not None:
        headers.append("In band")
    lines = ["| " + " | ".join(text.replace("|", "\\|") for text in headers) + " |",
             "|" + "---|" * len(headers)]
    for row in rows:
        cells = [row["corner"],
                 "-" if row["fref"] is None else f"{row['fref'] / 1e3:g}",
                 "-" if row["temp"] is None else f"{row['temp']:g}"]
        for name, _ in columns:
            value = row["figures"].get(name)
            cells.append("not measured" if value is None else significant(value))
        if band is not None and band_figure is not None:
            value = row["figures"].get(band_figure)
            if value is None:
                cells.append("not measured")
            else:
                outside = side(value, *band)
                cells.append("yes" if outside is None else f"no ({outside})")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def misses(rows, figure, low, high):
    """[(corner, fref, temp, value or None)] outside low to high or not measured."""
    found = []
    for row in rows:
        value = row["figures"].get(figure)
        if value is None or side(value, low, high) is not None:
            found.append((row["corner"], row["fref"], row["temp"], value))
    return found


def spread(rows, figure):
    """((least, point), (greatest, point)), each point as (corner, fref, temp)."""
    measured = [(row["figures"][figure], (row["corner"], row["fref"], row["temp"]))
                for row in rows if figure in row["figures"]]
    if not measured:
        raise ReportError(f"no point has the figure {figure}")
    least = min(measured, key=lambda entry: entry[0])
    greatest = max(measured, key=lambda entry: entry[0])
    return least, greatest


# ======================================================================
# Command line
# ======================================================================

class Parser(argparse.ArgumentParser):
    """Argument parser that raises instead of printing its usage."""

    def error(self, message):
        raise ReportError(message)


def column_list(text):
    columns = []
    for item in text.split(","):
        name, colon, header = item.partition(":")
        if not colon or not name.strip() or not header.strip():
            raise ReportError(f"column {item!r} is not name:Header")
        columns.append((name.strip(), header.strip()))
    return columns


def band_limits(text):
    parts = text.split(":")
    try:
        figure, low, high = parts[0], float(parts[1]), float(parts[2])
    except (IndexError, ValueError):
        raise ReportError(f"band {text!r} is not figure:low:high") from None
    if len(parts) != 3 or not figure or low > high:
        raise ReportError(f"band {text!r} is not figure:low:high with low at most high")
    return figure, low, high


def main(argv):
    parser = Parser(prog="python -m quarp.tunepll.report")
    parser.add_argument("folder", help="sign-off folder, e.g. build/signoff/tunepll/spec")
    parser.add_argument("bench", help="bench name, e.g. openloop")
    parser.add_argument("--columns", required=True, help="name:Header,name:Header")
    parser.add_argument("--band", help="figure:low:high")
    try:
        arguments = parser.parse_args(argv)
        columns = column_list(arguments.columns)
        band = band_limits(arguments.band) if arguments.band else None
        rows = points(arguments.folder, arguments.bench)

        # without a band, the spread is of the first column
        lines = []
        if band is None:
            figure = columns[0][0]
            lines += [table(rows, columns), ""]
        else:
            figure, low, high = band
            missed = misses(rows, figure, low, high)
            lines += [table(rows, columns, (low, high), figure), "",
                      f"{len(missed)} of {len(rows)} points outside {low:g} to {high:g}"]
            for corner, fref, temp, value in missed:
                state = "not measured" if value is None else f"{significant(value)} ({side(value, low, high)})"
                lines.append(f"  {place(corner, fref, temp)}: {state}")
        (least, least_at), (greatest, greatest_at) = spread(rows, figure)
    except ReportError as error:
        print(f"tunepll report: {error}", file=sys.stderr)
        return 2

    lines.append(f"least {significant(least)} at {place(*least_at)}, "
                 f"greatest {significant(greatest)} at {place(*greatest_at)}")
    print("\n".join(line.rstrip("\n") for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
