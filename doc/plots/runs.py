"""Run folders of make plots."""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

from measure.waves import MeasureError

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "slow", "fast"]
EXTRACTED = ["lishyst_bank", "lishyst_core"]
LARGEST_PNG = 150_000
SOURCE = "transistors, bank and core extracted, make plots"


def table(folder):
    """Figures of a run folder's spec/values.csv as {(row, where): [values]}."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path} does not start with the header {','.join(HEADER)}")

    found = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(HEADER)}")
        row, where, text = words[:3]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {text} is not finite")
        found.setdefault((row, where), []).append(value)
    if not found:
        raise MeasureError(f"{path} holds no figure")
    return found


def figure(figures, row, where):
    """The one figure of a row at one place."""
    values = figures.get((row, where))
    if values is None:
        raise MeasureError(f"no figure of {row} at {where}")
    if len(values) != 1:
        raise MeasureError(f"{row} at {where} has {len(values)} figures, not one")
    return values[0]


def bounds(figures, row, where):
    """Mean - 3 sigma and mean + 3 sigma of a row, which the table lists in either order."""
    values = figures.get((row, where))
    if values is None or len(values) != 2:
        raise MeasureError(f"{row} at {where} has {len(values or [])} figures, not the two 3-sigma bounds")
    return min(values), max(values)


def sweep(figures, row):
    """Figures of a row swept over Iref, as {(corner, iref): value}."""
    found = {}
    for (name, where), values in figures.items():
        if name != row:
            continue
        match = re.fullmatch(r"(\w+) iref=(\S+)", where)
        if not match:
            raise MeasureError(f"{row} at {where!r} is not at one corner and Iref")
        key = (match[1], float(match[2]))
        if len(values) != 1 or key in found:
            raise MeasureError(f"{row} has more than one figure at {where}")
        found[key] = values[0]
    return found


def place(corner, iref):
    """Where a figure at one corner and Iref stands in values.csv, and the name of its run folder."""
    where = f"{corner} iref={iref!r}"
    return where, where.replace(" ", "_").replace("=", "_")


def run(folder, bench, name, waveform):
    """One run's folder, with its waveform, and with the bank and core extracted."""
    path = Path(folder) / "spec" / bench / name
    if not (path / waveform).is_file():
        raise MeasureError(f"{path} holds no {waveform}")
    extracted(path / "cells.spice")
    return path


def extracted(path):
    """Check that the bank and core in a run's netlist come from their layouts.

    Both the line that signoff writes above each cell and the cell's own
    capacitors are checked, because the schematics of both cells hold no capacitor.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    # gather the element lines of each subcircuit and the notes above them
    bodies, notes, inside = {}, set(), None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "*":
            notes.add(line.strip().lower())
        elif words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            bodies[inside] = []
        elif words[0].lower() == ".ends":
            inside = None
        elif inside:
            bodies[inside].append(words[0].lower())

    for cell in EXTRACTED:
        if cell not in bodies:
            raise MeasureError(f"{path} holds no subcircuit {cell}")
        if f"* {cell}, extracted by magic" not in notes:
            raise MeasureError(f"{path} does not give {cell} as extracted")
        if not any(name.startswith("c") for name in bodies[cell]):
            raise MeasureError(f"{path}: {cell} has no extracted capacitance, so it is not the layout")


def conditions(path):
    """Process, supply and temperature from the title line that signoff gives a run's deck."""
    deck = Path(path) / "run.sp"
    try:
        with open(deck) as handle:
            title = handle.readline()
    except OSError as error:
        raise MeasureError(f"can't read {deck}: {error.strerror}") from None
    match = re.match(r"\* run at (\w+), (\d+(?:\.\d+)?) V, (-?\d+(?:\.\d+)?) C\b", title)
    if not match:
        raise MeasureError(f"{deck} does not begin with the corner's process, supply and temperature")
    return match[1], float(match[2]), float(match[3])


def parameter(path, name):
    """A parameter that signoff sets in a run's deck, as a plain number given the same everywhere."""
    deck = Path(path) / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"can't read {deck}: {error.strerror}") from None
    found = set(re.findall(rf"^\.param {re.escape(name)}=(\S+)\s*$", text, re.M | re.I))
    if len(found) != 1:
        raise MeasureError(f"{deck} sets {name} {len(found)} different ways, not once")
    try:
        return float(found.pop())
    except ValueError:
        raise MeasureError(f"{deck}: {name} is not a plain number") from None


def label(corner, path):
    """Corner name with its process, supply and temperature, as the legends give it."""
    process, vdd, temp = conditions(path)
    words = [corner] + [process] * (process != corner) + [f"{vdd:g} V", f"{temp:g} C"]
    return " ".join(words)


def printed(path, names):
    """Figures that a measurement printed as 'name = number', each exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    found = {}
    for line in lines:
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path} prints {name} twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text.strip()!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}")
    return found


def spread(values):
    """Mean and sample standard deviation, as signoff takes them for a 3-sigma row."""
    if len(values) < 2:
        raise MeasureError(f"a spread needs two values or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def thresholds(iref, positive_pct, negative_pct):
    """Ith+ and Ith- in amperes from their errors, Ith- being negative."""
    return iref * (1 + positive_pct / 100), -iref * (1 + negative_pct / 100)


def save(figure, path):
    """Write a PNG and check that it stays small enough for the datasheet."""
    figure.savefig(path, dpi=100)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{path} is {size // 1000} kB, over {LARGEST_PNG // 1000} kB")
    print(f"wrote {path} ({size // 1000} kB)")


def main(draw):
    """Run one plot's draw(arguments), reporting a failure in one line."""
    try:
        draw(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {Path(sys.argv[0]).stem}: {error}")
        sys.exit(1)
