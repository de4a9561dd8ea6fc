"""Untrimmed spread of the conformance samples."""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = "conformance"
SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<number>\d+)$")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    ideal: float
    low: float = -math.inf
    high: float = math.inf


# The specification's limits for the untrimmed die, where it states one
FIGURES = [
    Figure("amplitude_v", "amplitude at +90 deg", "V", 1.0, 0.97, 1.03),
    Figure("zero_cross_deg", "zero crossing", "deg", 0.0, -0.5, 0.5),
    Figure("fit_angle_offset_deg", "fitted angle offset", "deg", 0.0),
    Figure("fit_offset_mv", "fitted output offset", "mV", 0.0),
    Figure("angle_scale_error_pct", "angle scale error", "%", 0.0),
    Figure("conformance_pct", "conformance after the fit", "%", 0.0),
]


class SpreadError(Exception):
    """A run folder whose samples cannot give the spread."""


def sample_folders(run):
    """The sample folders of the bench in a run folder, in sample order, with no number left out."""
    run = Path(run)
    for folder in (run / "spec" / BENCH, run / BENCH, run):
        if folder.is_dir() and any(SAMPLE.match(path.name) for path in folder.iterdir()):
            break
    else:
        raise SpreadError(f"{run}: no {BENCH} sample folders (spec/{BENCH}/<corner>_sample_N)")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found.setdefault(match["corner"], {})[int(match["number"])] = path
    if len(found) > 1:
        raise SpreadError(f"{folder}: samples at several corners ({', '.join(sorted(found))}); give one corner's run")
    (corner, numbered), = found.items()
    absent = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
    if absent:
        raise SpreadError(f"{folder}: sample folders missing for samples {', '.join(map(str, absent))}")
    if len(numbered) < 2:
        raise SpreadError(f"{folder}: one sample gives no spread")
    return corner, [numbered[number] for number in sorted(numbered)]


def read_record(path, names):
    """The named figures of one post.log; a missing file, a garbled value or a missing figure fails."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such record")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = VALUE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpreadError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}:{number}: {match[1]} is not finite: {match[2]!r}")
        if match[1] in values:
            raise SpreadError(f"{path}:{number}: {match[1]} printed twice")
        values[match[1]] = value
    short = [name for name in names if name not in values]
    if short:
        raise SpreadError(f"{path}: short record, no {', '.join(short)}")
    return values


def worst(figure, values):
    """The value farthest from the figure's ideal, the first of equals."""
    return max(values, key=lambda value: abs(value - figure.ideal))


def spread(records, figures=FIGURES):
    """Mean, sigma, worst and the count outside the limits of each figure over the samples."""
    rows = []
    for figure in figures:
        values = [record[figure.name] for record in records]
        outside = sum(not figure.low <= value <= figure.high for value in values)
        rows.append({"figure": figure, "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
                     "worst": worst(figure, values), "outside": outside, "count": len(values)})
    return rows


def limits_text(figure):
    if math.isinf(figure.low) and math.isinf(figure.high):
        return ""
    return f"{figure.low:g} to {figure.high:g} {figure.unit}"


def table(rows, where):
    count = rows[0]["count"]
    lines = [f"Untrimmed spread of {count} samples, {where}",
             f"{'figure':38} {'unit':5} {'mean':>10} {'sigma':>10} {'worst':>10}  outside the specification"]
    for row in rows:
        figure = row["figure"]
        limits = limits_text(figure)
        outside = f"{row['outside']} of {count} outside {limits}" if limits else ""
        lines.append(f"{'untrimmed ' + figure.label:38} {figure.unit:5} {row['mean']:10.4g} {row['sigma']:10.4g} "
                     f"{row['worst']:10.4g}  {outside}".rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidysine.spread", description=__doc__)
    parser.add_argument("run", help="a sign-off run folder, or a signoff sim --out folder")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    names = [figure.name for figure in FIGURES]
    try:
        corner, folders = sample_folders(args.run)
        print(f"spread: reading {len(folders)} samples at {corner} from {folders[0].parent}", flush=True)
        records = [read_record(folder / "post.log", names) for folder in folders]
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(spread(records), f"{corner}, {args.run}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
