"""Hysteresis loop from the threshold ramps."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.waves import MeasureError, read
from runs import CORNERS, SOURCE, figure, label, main, place, run, save, table, thresholds

IREF = 1e-6
COLORS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}


def draw(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: hysteresis.py RUN_FOLDER PNG")
    folder, png = arguments
    print(f"reading the threshold ramps at Iref = {IREF * 1e6:g} uA from {folder}")
    figures = table(folder)

    # draw each corner's loop
    plot, axes = plt.subplots(figsize=(6.4, 4))
    traces = []
    for corner in CORNERS:
        where, name = place(corner, IREF)
        path = run(folder, "thresholds", name, "thresholds.dat")
        waves = read(path / "thresholds.dat", ["v(out)", "i(vsense)"])

        # take the thresholds that signoff judged for the legend
        positive_pct = figure(figures, "threshold_typical_pos", where)
        negative_pct = figure(figures, "threshold_typical_neg", where)
        positive, negative = thresholds(IREF, positive_pct, negative_pct)
        print(f"{corner}: Ith+ {positive * 1e6:.4f} uA ({positive_pct:+.2f} %), "
              f"Ith- {negative * 1e6:.4f} uA ({negative_pct:+.2f} %), {len(waves['time'])} points")

        current = [value * 1e6 for value in waves["i(vsense)"]]
        traces.append((corner, current, waves["v(out)"]))
        axes.plot(current, waves["v(out)"], color=COLORS[corner], linewidth=1.2,
                  label=f"{label(corner, path)}: Ith+ {positive * 1e6:.3f}, Ith- {negative * 1e6:.3f} uA")

    # zoom in on each threshold
    for left, level in ((0.29, -IREF * 1e6), (0.52, IREF * 1e6)):
        inset = axes.inset_axes([left, 0.42, 0.19, 0.4])
        for corner, current, out in traces:
            inset.plot(current, out, color=COLORS[corner], linewidth=1.2)
        inset.axvline(level, color="gray", linestyle=":", linewidth=1)
        inset.set_xlim(level - 0.05, level + 0.05)
        inset.set_xticks([level - 0.03, level, level + 0.03])
        inset.set_ylim(-0.1, 1.4)
        inset.set_yticks([])
        inset.tick_params(labelsize=6)

    # mark the ideal thresholds and the direction of travel
    for level in (-IREF * 1e6, IREF * 1e6):
        axes.axvline(level, color="gray", linestyle=":", linewidth=1)
    axes.annotate("", xy=(0.3, 1.38), xytext=(1.6, 1.38), arrowprops={"arrowstyle": "->", "color": "gray"})
    axes.annotate("", xy=(-0.3, -0.08), xytext=(-1.6, -0.08), arrowprops={"arrowstyle": "->", "color": "gray"})

    # label and save
    axes.set_xlim(-2.1, 2.1)
    axes.set_ylim(-0.15, 1.45)
    axes.set_xlabel("input current into IN (uA)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"Hysteresis loop, Iref = {IREF * 1e6:g} uA, slow ramps", fontsize=11)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center", fontsize=7, bbox_to_anchor=(0.5, 0.05))
    plot.text(0.99, 0.01, f"Source: {SOURCE} (thresholds bench)", ha="right", va="bottom", fontsize=7, color="gray")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, png)


if __name__ == "__main__":
    main(draw)
