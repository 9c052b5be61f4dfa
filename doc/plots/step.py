#!/usr/bin/env python3
"""Step response plot: transistors and model on the step bench's stimulus"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import step
from measure.waves import MeasureError, read


def main(folder, output):
    names = ["v(out)", "@iin[current]"]
    transistors = read(os.path.join(folder, "step.dat"), names)
    model = read(os.path.join(folder, "model.dat"), names)
    delays = {"transistors": step.delays(os.path.join(folder, "step.dat")),
              "model": step.delays(os.path.join(folder, "model.dat"))}
    print(f"step plot from {folder}: " + ", ".join(
        f"{name} {found['rise_ns']:.1f}/{found['fall_ns']:.1f} ns" for name, found in delays.items()))

    # find the two input edges
    time, current = transistors["time"], transistors["@iin[current]"]
    edges = [time[i] for i in range(1, len(time)) if (current[i] > 0) != (current[i - 1] > 0) and time[i] > 2e-6]
    if len(edges) != 2:
        raise MeasureError(f"the input passes zero {len(edges)} times after 2 us, not twice")

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 4.5), sharex="col", gridspec_kw={"height_ratios": [1, 2]})
    for column, (edge, title, key) in enumerate(zip(edges, ["-2 to +2 uA", "+2 to -2 uA"], ["rise_ns", "fall_ns"])):
        for name, data, style in [("transistors", transistors, "-"), ("model", model, "--")]:
            shown = [(t, i, v) for t, i, v in zip(data["time"], data["@iin[current]"], data["v(out)"])
                     if edge - 100e-9 <= t <= edge + 500e-9]
            times = [(t - edge) * 1e9 for t, _, _ in shown]
            if name == "transistors":
                axes[0][column].plot(times, [i * 1e6 for _, i, _ in shown], "k-")
            axes[1][column].plot(times, [v for _, _, v in shown], style,
                                 label=f"{name}, {delays[name][key]:.0f} ns")
        axes[0][column].set_title(f"step {title}")
        axes[1][column].set_xlabel("time from the input edge (ns)")
        axes[1][column].legend(loc="center right", fontsize=8)
        axes[0][column].grid(alpha=0.3)
        axes[1][column].grid(alpha=0.3)
    axes[0][0].set_ylabel("input (uA)")
    axes[1][0].set_ylabel("OUT (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"wrote {output} ({os.path.getsize(output)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: step.py MODEL_RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"error: {error}")
