"""Threshold error against Iref."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.waves import MeasureError
from runs import CORNERS, SOURCE, label, main, place, run, save, sweep, table, thresholds

COLORS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
LIMIT = 3


def draw(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: thresholds.py RUN_FOLDER PNG IREF,IREF,...")
    folder, png, text = arguments
    try:
        irefs = sorted(float(word) for word in text.split(","))
    except ValueError:
        raise MeasureError(f"{text!r} is not a list of reference currents") from None
    print(f"reading the thresholds at {len(irefs)} reference currents and {len(CORNERS)} corners from {folder}")
    figures = table(folder)
    positive = sweep(figures, "threshold_typical_pos")
    negative = sweep(figures, "threshold_typical_neg")

    # plot both errors of each corner
    plot, axes = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        errors = {"Ith+": [], "|Ith-|": []}
        for iref in irefs:
            key = (corner, iref)
            if key not in positive or key not in negative:
                raise MeasureError(f"no Ith+ and Ith- figures at {place(corner, iref)[0]}")
            path = run(folder, "thresholds", place(corner, iref)[1], "thresholds.dat")
            high, low = thresholds(iref, positive[key], negative[key])
            print(f"{corner} Iref {iref * 1e6:g} uA: Ith+ {high * 1e6:.4f} uA ({positive[key]:+.2f} %), "
                  f"Ith- {low * 1e6:.4f} uA ({negative[key]:+.2f} %)")
            errors["Ith+"].append(positive[key])
            errors["|Ith-|"].append(negative[key])

        currents = [iref * 1e6 for iref in irefs]
        name = label(corner, path)
        axes.plot(currents, errors["Ith+"], color=COLORS[corner], marker="o", markersize=4,
                  label=f"Ith+, {name}")
        axes.plot(currents, errors["|Ith-|"], color=COLORS[corner], marker="s", markersize=4,
                  linestyle="--", markerfacecolor="white", label=f"|Ith-|, {name}")

    # shade the limit, which holds at tt
    axes.axhspan(-LIMIT, LIMIT, color="tab:green", alpha=0.08, linewidth=0)
    for level in (-LIMIT, LIMIT):
        axes.axhline(level, color="tab:green", linewidth=1)
    axes.text(irefs[-1] * 1e6, -LIMIT - 0.2, f"limit +/-{LIMIT} %, at tt", ha="right", va="top",
              fontsize=7, color="tab:green")
    axes.axhline(0, color="gray", linewidth=0.8, linestyle=":")

    # label and save
    axes.set_xlabel("Iref (uA)")
    axes.set_ylabel("threshold error against Iref (%)")
    axes.set_title("Threshold error, 100 (|Ith| - Iref) / Iref", fontsize=11)
    axes.set_ylim(-8, 6)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", fontsize=7, ncol=3)
    plot.text(0.99, 0.01, f"Source: {SOURCE} (thresholds bench)", ha="right", va="bottom", fontsize=7, color="gray")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, png)


if __name__ == "__main__":
    main(draw)
