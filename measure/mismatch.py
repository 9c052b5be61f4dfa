"""Threshold spread over mismatch samples"""

import argparse
import math
import os
import re
import sys

from .waves import MeasureError

FIGURES = ["ith_pos_error_pct", "ith_neg_error_pct"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


def read_sample(path):
    """Both threshold errors from one sample's post.log: {figure: value}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{path} gives {name} {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {lines[0]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
        found[name] = value
    return found


def read_corner(run, corner, samples):
    """Every sample's figures at one corner of a signoff run folder, in sample order."""
    bench = os.path.join(run, "spec", "thresholds")
    try:
        names = os.listdir(bench)
    except OSError as error:
        raise MeasureError(f"can't list {bench}: {error.strerror}") from None

    # count the sample folders of this corner
    numbers = sorted(int(match["number"]) for match in map(SAMPLE_FOLDER.match, names)
                     if match and match["corner"] == corner)
    if numbers != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(numbers))
        extra = sorted(set(numbers) - set(range(1, samples + 1)))
        raise MeasureError(f"{bench} holds {len(numbers)} samples at {corner}, not {samples}"
                           + (f" (missing {', '.join(map(str, missing[:10]))})" if missing else "")
                           + (f" (beyond {samples}: {', '.join(map(str, extra[:10]))})" if extra else ""))

    return [read_sample(os.path.join(bench, f"{corner}_sample_{number}", "post.log")) for number in numbers]


def statistics(values):
    """Mean, sample sigma, mean + 3 sigma and mean - 3 sigma of a list of figures."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "high": mean + 3 * sigma, "low": mean - 3 * sigma}


def table(run, corners, samples):
    """Rows of (corner, figure, statistics) for every corner and both thresholds."""
    rows = []
    for corner in corners:
        print(f"reading {samples} samples at {corner} from {run}", file=sys.stderr)
        found = read_corner(run, corner, samples)
        for name in FIGURES:
            rows.append((corner, name, statistics([sample[name] for sample in found])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch")
    parser.add_argument("run", help="signoff run folder of the thresholds bench with --samples")
    parser.add_argument("--corner", required=True, help="corners, comma-separated")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    args = parser.parse_args(argv)

    try:
        rows = table(args.run, args.corner.split(","), args.samples)
    except MeasureError as error:
        print(f"error: mismatch: {error}")
        return 1

    print(f"{'corner':8} {'figure':18} {'samples':>7} {'mean %':>8} {'sigma %':>8} {'+3 sigma %':>10} {'-3 sigma %':>10}")
    for corner, name, figures in rows:
        print(f"{corner:8} {name:18} {args.samples:7d} {figures['mean']:8.3f} {figures['sigma']:8.3f}"
              f" {figures['high']:10.3f} {figures['low']:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
