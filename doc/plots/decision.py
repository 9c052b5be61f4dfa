"""Decision time against overdrive."""

import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

from measure.waves import MeasureError
from runs import CORNERS, label, main, run, save, table

COLORS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
ROW = "decision_time"
SOURCE = "transistors, bank and core extracted, make decision"


def levels(figures):
    """Decision times of the sweep as {(corner, level): ns}, level being the final input in units of Iref,
    and the run folder of each point."""
    found, folders = {}, {}
    for (name, where), values in figures.items():
        if name != ROW:
            continue
        match = re.fullmatch(r"(\w+) level=(\S+)", where)
        if not match:
            raise MeasureError(f"{ROW} at {where!r} is not at one corner and level")
        try:
            key = (match[1], float(match[2]))
        except ValueError:
            raise MeasureError(f"{ROW} at {where!r}: the level is not a number") from None
        if abs(key[1]) <= 1:
            raise MeasureError(f"{ROW} at {where!r} lies inside the thresholds, so it has no overdrive")
        if len(values) != 1 or key in found:
            raise MeasureError(f"{ROW} has more than one figure at {where}")
        found[key] = values[0]
        folders[key] = where.replace(" ", "_").replace("=", "_")
    if not found:
        raise MeasureError(f"the table holds no {ROW} figure")
    return found, folders


def draw(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: decision.py RUN_FOLDER PNG")
    folder, png = arguments
    print(f"reading the decision times from {folder}")
    times, folders = levels(table(folder))
    steps = sorted({level for _, level in times})
    overdrives = sorted({abs(level) for level in steps})
    if sorted(level for level in steps if level > 0) != [-level for level in reversed(steps) if level < 0]:
        raise MeasureError("the sweep does not hold the same levels of both signs")

    # plot both directions of each corner
    plot, axes = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        for sign, style, words in ((1, "-", "rising, from -2 Iref via rest"), (-1, "--", "falling, from +2 Iref via rest")):
            missing = [sign * level for level in overdrives if (corner, sign * level) not in times]
            if missing:
                raise MeasureError(f"no {ROW} figure at {corner} level={missing[0]:g}")
            points = [((level - 1) * 100, times[(corner, sign * level)]) for level in overdrives]
            for overdrive, ns in points:
                print(f"{corner} {words.split(',')[0]} at {overdrive:g} % overdrive: {ns:.1f} ns")
            path = run(folder, "decision", folders[(corner, sign * overdrives[0])], "decision.dat")
            axes.plot(*zip(*points), color=COLORS[corner], linestyle=style, marker="o" if sign > 0 else "s",
                      markersize=4, markerfacecolor=COLORS[corner] if sign > 0 else "white",
                      label=f"{words.split(',')[0]}, {label(corner, path)}")

    # label and save
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_yticks([100, 200, 300, 500, 1000, 1500])
    axes.set_xlabel("overdrive, (|Iin| - Iref) / Iref (%)")
    axes.set_ylabel("input step to OUT at VDD/2 (ns)")
    axes.set_title("Decision time from rest at zero input, Iref = 1 uA", fontsize=11)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize=7)
    plot.text(0.99, 0.01, f"Source: {SOURCE} (decision bench)", ha="right", va="bottom", fontsize=7, color="gray")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, png)


if __name__ == "__main__":
    main(draw)
