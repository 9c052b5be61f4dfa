"""Figures of one bench from the waveforms that its deck wrote: python3 -m measure BENCH [NAME=VALUE ...]."""

import argparse
import importlib
import os
import sys

from .waves import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", help="bench name; measure/BENCH.py holds its figures()")
    parser.add_argument("options", nargs="*", metavar="NAME=VALUE")
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/BENCH.dat)")
    args = parser.parse_args(argv)

    try:
        module = importlib.import_module(f"measure.{args.bench}")
    except ModuleNotFoundError:
        print(f"error: no measurement for bench {args.bench}")
        return 2
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.dat")
    options = dict(text.partition("=")[::2] for text in args.options)

    print(f"measuring {args.bench} from {path}", file=sys.stderr)
    try:
        figures = module.figures(path, options)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
