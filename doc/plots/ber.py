"""BER plot of the model's records"""

import re
import sys

HEADER = re.compile(r"^\| amplitude, uA \| bits \| ones \| errors \| BER \((\w+), model\) \|$")
ROW = re.compile(r"^\| (\S+) \| (\d+) \| (\d+) \| (\d+) \| (.+) \|$")
BOUND = re.compile(r"^below (\S+) \(no errors, 95 % bound\)$")


class RecordError(Exception):
    """A record that gives no BER table."""


def read_record(path):
    """Corner and BER points of one record: (corner, [(amplitude in uA, BER, is_bound)])."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error.strerror}") from None
    failed = [line for line in lines if line.startswith("records FAILED")]
    if failed:
        raise RecordError(f"{path}: {failed[0]}")
    if not any(line.startswith("records done at ") for line in lines):
        raise RecordError(f"{path} does not say that its records were done")

    starts = [index for index, line in enumerate(lines) if HEADER.match(line)]
    if len(starts) != 1:
        raise RecordError(f"{path} holds {len(starts)} BER tables, not one")
    corner = HEADER.match(lines[starts[0]]).group(1)

    # read rows up to the first blank line
    points = []
    for number, line in enumerate(lines[starts[0] + 2:], start=starts[0] + 3):
        if not line.strip():
            break
        match = ROW.match(line)
        if not match:
            raise RecordError(f"{path} line {number} is not a BER row: {line}")
        try:
            amplitude, bits, errors = float(match.group(1)), int(match.group(2)), int(match.group(4))
            bounded = BOUND.match(match.group(5))
            ber = float(bounded.group(1) if bounded else match.group(5))
        except ValueError:
            raise RecordError(f"{path} line {number} holds a value that is not a number: {line}") from None
        if not (amplitude > 0 and bits > 0 and 0 <= errors <= bits):
            raise RecordError(f"{path} line {number}: {errors} errors in {bits} bits at {amplitude:g} uA")
        if bool(bounded) != (errors == 0):
            raise RecordError(f"{path} line {number}: a bound must stand exactly where no error was seen")
        if not bounded and abs(ber - errors / bits) > 1e-3 * errors / bits:
            raise RecordError(f"{path} line {number}: BER {ber:g} is not {errors} / {bits}")
        points.append((amplitude, ber, bool(bounded)))
    if not points:
        raise RecordError(f"{path} has an empty BER table")
    return corner, points


def draw(path, records):
    """Plot every corner's BER on a log axis, zero-error points as bounds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    order = {"tt": 0, "slow": 1, "fast": 2}
    records = sorted(records, key=lambda record: order.get(record[0], len(order)))
    for number, (corner, points) in enumerate(records):
        color = f"C{number}"
        measured = [(amplitude, rate) for amplitude, rate, bounded in points if not bounded]
        bounds = [(amplitude, rate) for amplitude, rate, bounded in points if bounded]
        # nest the markers, since corners often share a rate
        if measured:
            axes.plot(*zip(*measured), "o-", color=color, markerfacecolor="none", markersize=6 + 4 * number,
                      label=corner)
        if bounds:
            axes.plot(*zip(*bounds), "v", color=color, markerfacecolor="none", markersize=6 + 4 * number,
                      label=f"{corner}, no errors: 95 % upper bound")

    axes.set_yscale("log")
    axes.set_xlabel("input amplitude, uA (Iref = 1 uA)")
    axes.set_ylabel("bit error rate")
    axes.set_title("lishyst real-number model, noise from .noise", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 doc/plots/ber.py OUT.png RECORD [RECORD ...]")
        return 2
    output, paths = argv[0], argv[1:]
    records = []
    try:
        for path in paths:
            print(f"ber: reading {path}")
            records.append(read_record(path))
    except RecordError as error:
        print(f"error: {error}")
        return 1
    draw(output, records)
    print(f"ber: wrote {output} from {len(records)} record(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
