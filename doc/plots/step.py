"""Step response on transistors and on the model, from one model bench run."""

import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import step
from measure.waves import MeasureError, read
from runs import main, run, save

NAMES = ["v(out)", "@iin[current]"]
TITLES = {"rise_ns": "step -2 to +2 uA", "fall_ns": "step +2 to -2 uA"}


def conditions(path):
    """Corner, supply and temperature from the header that signoff gives a command bench."""
    try:
        text = (path / "header.spice").read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path / 'header.spice'}: {error.strerror}") from None
    corner = re.match(r"\* (\w+)", text)
    vdd = re.search(r"^\.param vdd=(\S+)$", text, re.M)
    temp = re.search(r"^\.temp (\S+)$", text, re.M)
    if not (corner and vdd and temp):
        raise MeasureError(f"{path / 'header.spice'} lacks the corner, vdd or temperature")
    return f"{corner[1]}, {float(vdd[1]):g} V, {float(temp[1]):g} C"


def edges(time, current):
    """Times at which the input passes zero after the first 2 us."""
    return [time[i] for i in range(1, len(time)) if (current[i] > 0) != (current[i - 1] > 0) and time[i] > 2e-6]


def draw(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: step.py RUN_FOLDER PNG")
    folder, png = arguments
    path = run(folder, "model", "tt", "step.dat")
    print(f"reading the transistors' and the model's step from {path}")
    records = {"transistors, bank and core extracted": path / "step.dat", "model": path / "model.dat"}
    waves = {name: read(file, NAMES) for name, file in records.items()}
    delays = {name: step.delays(file) for name, file in records.items()}
    for name, found in delays.items():
        print(f"{name}: rise {found['rise_ns']:.1f} ns, fall {found['fall_ns']:.1f} ns")

    # line the two input edges up at zero
    first = waves["transistors, bank and core extracted"]
    times = edges(first["time"], first["@iin[current]"])
    if len(times) != 2:
        raise MeasureError(f"the input passes zero {len(times)} times after 2 us, not twice")

    plot, axes = plt.subplots(2, 2, figsize=(7.5, 4.5), sharex="col", gridspec_kw={"height_ratios": [1, 2]})
    for column, (edge, key) in enumerate(zip(times, TITLES)):
        for (name, data), style in zip(waves.items(), ["-", "--"]):
            shown = [(t, i, v) for t, i, v in zip(data["time"], data["@iin[current]"], data["v(out)"])
                     if edge - 100e-9 <= t <= edge + 500e-9]
            moments = [(t - edge) * 1e9 for t, _, _ in shown]
            if style == "-":
                axes[0][column].plot(moments, [i * 1e6 for _, i, _ in shown], "k-")
            axes[1][column].plot(moments, [v for _, _, v in shown], style, label=f"{name}, {delays[name][key]:.0f} ns")
        axes[0][column].set_title(TITLES[key])
        axes[1][column].set_xlabel("time from the input edge (ns)")
        axes[1][column].legend(loc="center right", fontsize=7)
        for row in axes:
            row[column].grid(alpha=0.3)
    axes[0][0].set_ylabel("input (uA)")
    axes[1][0].set_ylabel("OUT (V)")
    plot.suptitle(f"{conditions(path)}, make plots", fontsize=9)
    plot.tight_layout()
    save(plot, png)


if __name__ == "__main__":
    main(draw)
