# ----------------------------------------------------------------------
# montecarlo.py   mismatch samples of a bench: record, spread, histogram
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from .params import TunePLLError
from .report import SAMPLE, ReportError
from .report import figures as printed

SUMMARY = re.compile(r"^\S+ .* mismatch: (.*)$", re.MULTILINE)
SPREAD  = re.compile(r"(\w+)=([-+0-9.eE]+)\.\.([-+0-9.eE]+)\(sigma ([-+0-9.eE]+)\)")
ROW     = re.compile(r"^sample (\d+): (.*)$")
PAIR    = re.compile(r"(\w+)=(\S+)")


class MonteCarloError(TunePLLError):
    """Samples that are missing, incomplete or unreadable."""


def value(text, what):
    try:
        result = float(text)
    except ValueError:
        raise MonteCarloError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(result):
        raise MonteCarloError(f"{what} is {text}, not a finite number")
    return result


# ======================================================================
# Samples from the run folders of signoff sim
# ======================================================================

def sample_logs(folder):
    """{sample number: run.log} of the sample folders under a bench's run folder."""
    folder = Path(folder)
    logs = {}
    for path in folder.glob("*_sample_*"):
        match = SAMPLE.fullmatch(path.name)
        if match and path.is_dir():
            logs[int(match[1])] = path / "run.log"
    if not logs:
        raise MonteCarloError(f"{folder} holds no sample folders")
    return dict(sorted(logs.items()))


def collect(folder, names):
    """{sample: {name: value}} of every sample, each of which must print every figure."""
    result = {}
    for sample, log in sample_logs(folder).items():
        try:
            found = printed(log)
        except ReportError as error:
            raise MonteCarloError(f"sample {sample}: {error}") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise MonteCarloError(f"sample {sample} does not print {', '.join(missing)}")
        result[sample] = {name: found[name] for name in names}
    return result


# ======================================================================
# Spread
# ======================================================================

def spread(values):
    """(mean, sample sigma, sigma/mean) of at least two values."""
    values = [value(item, "a sample") for item in values]
    if len(values) < 2:
        raise MonteCarloError(f"a spread needs at least two samples, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((item - mean) ** 2 for item in values) / (len(values) - 1))
    if mean == 0:
        raise MonteCarloError("the samples' mean is 0, so sigma/mean has no value")
    return mean, sigma, sigma / abs(mean)


def summary_sigmas(text):
    """{figure: sigma} of the mismatch line that signoff sim prints; exactly one such line."""
    lines = SUMMARY.findall(text)
    if len(lines) != 1:
        raise MonteCarloError(f"the text holds {len(lines)} mismatch summaries, not one")
    found = {name: value(sigma, f"sigma of {name}") for name, _, _, sigma in SPREAD.findall(lines[0])}
    if not found:
        raise MonteCarloError("the mismatch summary gives no spread")
    return found


# ======================================================================
# Record
# ======================================================================

def write_record(path, header, samples, summary):
    """A record: the header, signoff's summary line and one line per sample."""
    lines = [f"# {line}" for line in header.splitlines()]
    lines.append(summary.rstrip())
    for sample, found in samples.items():
        lines.append(f"sample {sample}: " + " ".join(f"{name}={number:.6g}" for name, number in found.items()))
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """(samples, summary sigmas) of a record; an unparsed line is an error."""
    text = Path(path).read_text()
    samples = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or SUMMARY.match(line):
            continue
        match = ROW.match(line)
        if not match:
            raise MonteCarloError(f"{path}: unparsed line {line[:60]!r}")
        samples[int(match[1])] = {name: value(number, f"{name} of sample {match[1]}")
                                  for name, number in PAIR.findall(match[2])}
    if not samples:
        raise MonteCarloError(f"{path} holds no samples")
    return samples, summary_sigmas(text)


def column(samples, name):
    """The values of one figure over the samples, which must all hold it."""
    missing = [sample for sample, found in samples.items() if name not in found]
    if missing:
        raise MonteCarloError(f"samples {missing} lack {name}")
    return [found[name] for found in samples.values()]


# ======================================================================
# Histogram
# ======================================================================

def histogram(values, path, label, title, band=None):
    """A PNG histogram of the samples with their mean, 1-sigma spread and a band's limits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    mean, sigma, relative = spread(values)
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=120)
    axes.hist(values, bins=12, color="#4a7ab5", edgecolor="white")
    for position, style in ((mean, "-"), (mean - sigma, "--"), (mean + sigma, "--")):
        axes.axvline(position, color="#c0392b", linestyle=style, linewidth=1)
    for limit in band or ():
        axes.axvline(limit, color="#555555", linestyle=":", linewidth=1.5)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.set_title(f"{title}\n{len(values)} samples, mean {mean:.4g}, sigma/mean {100 * relative:.2f} %", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)
    return mean, sigma, relative


# ======================================================================
# Command
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="record and plot the mismatch samples of a signoff sim run")
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record", help="samples of a run folder and signoff's summary into a record")
    record.add_argument("folder", help="the bench's run folder, build/signoff/NAME.sim.BENCH/spec/BENCH")
    record.add_argument("output", help="signoff sim's printed output, whose mismatch line is kept")
    record.add_argument("--figures", required=True, help="comma-separated figures to keep")
    record.add_argument("--header", required=True, help="what made the record")
    record.add_argument("-o", "--record", required=True)
    plot = commands.add_parser("histogram", help="a histogram of one figure of a record")
    plot.add_argument("record")
    plot.add_argument("--figure", required=True)
    plot.add_argument("--title", default="")
    plot.add_argument("--band", help="low:high limits to draw")
    plot.add_argument("-o", "--png", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "record":
            names = [name for name in arguments.figures.split(",") if name]
            samples = collect(arguments.folder, names)
            summary = SUMMARY.search(Path(arguments.output).read_text())
            if not summary:
                raise MonteCarloError(f"{arguments.output} holds no mismatch summary")
            write_record(arguments.record, arguments.header, samples, summary[0])
            read_record(arguments.record)
            print(f"{arguments.record}: {len(samples)} samples")
        else:
            samples, _ = read_record(arguments.record)
            band = None
            if arguments.band:
                try:
                    band = [float(limit) for limit in arguments.band.split(":")]
                except ValueError:
                    band = []
                if len(band) != 2 or band[0] > band[1]:
                    raise MonteCarloError(f"band {arguments.band!r} is not low:high")
            mean, sigma, relative = histogram(column(samples, arguments.figure), arguments.png,
                                              arguments.figure, arguments.title, band)
            print(f"{arguments.png}: mean {mean:.6g}, sigma {sigma:.4g}, sigma/mean {100 * relative:.3f} %")
    except (OSError, MonteCarloError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
