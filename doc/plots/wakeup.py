"""OUT after the release of power-down, at 0.8 and 1.2 uA input."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.wake_hold import release, supply
from measure.waves import MeasureError, read
from runs import CORNERS, SOURCE, figure, label, main, parameter, run, save, table

IREF = 1e-6
COLORS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
LIMIT_US = 2
LIMIT_PCT = 10
BENCHES = [("wake_hold", "0.8 uA input, below Ith+: OUT must stay low"),
           ("wake_rise", "1.2 uA input, above Ith+: OUT must rise once within 2 us")]


def draw(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: wakeup.py RUN_FOLDER PNG")
    folder, png = arguments
    print(f"reading the wake-up runs from {folder}")
    figures = table(folder)

    # draw OUT and PD of each corner in each bench
    plot, panels = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    supplies = {}
    for axes, (bench, title) in zip(panels, BENCHES):
        for corner in CORNERS:
            path = run(folder, bench, corner, f"{bench}.dat")
            if parameter(path, "iref") != IREF:
                raise MeasureError(f"{path} runs at Iref = {parameter(path, 'iref'):g} A, not {IREF:g} A")
            waves = read(path / f"{bench}.dat", ["v(vdd)", "v(pd)", "v(out)"])
            vdd = supplies[corner] = supply(waves["v(vdd)"])
            when = release(waves["time"], waves["v(pd)"], vdd / 2)
            time = [(moment - when) * 1e6 for moment in waves["time"]]

            # take the figures that signoff judged
            if bench == "wake_hold":
                peak = figure(figures, "wake_hold", corner)
                print(f"wake_hold {corner}: highest OUT after the release {peak:.4f} % of VDD")
                words = f"highest OUT {peak:.3f} % of VDD"
            else:
                delay = figure(figures, "wake_rise_time", corner)
                edges = figure(figures, "wake_rise_once", corner)
                print(f"wake_rise {corner}: OUT rises {delay:.3f} us after the release, {edges:g} rising edge(s)")
                words = f"OUT rises after {delay:.2f} us"
                axes.plot([delay], [vdd / 2], marker="o", markersize=4, color=COLORS[corner])

            axes.plot(time, waves["v(out)"], color=COLORS[corner], linewidth=1.2,
                      label=f"OUT, {label(corner, path)}: {words}")
            axes.plot(time, waves["v(pd)"], color=COLORS[corner], linewidth=0.8, linestyle=":")

        axes.set_title(title, fontsize=9)
        axes.set_ylabel("OUT, PD dotted (V)", fontsize=8)
        axes.set_ylim(-0.1, 1.45)
        axes.grid(alpha=0.3)
        axes.legend(loc="center right", fontsize=6.5)

    # mark the limits, the hold limit at the tt supply
    hold = LIMIT_PCT / 100 * supplies["tt"]
    panels[0].axhline(hold, color="tab:green", linewidth=1)
    panels[0].text(6.9, hold + 0.03, f"limit {LIMIT_PCT} % of VDD ({hold:.2f} V at tt)", ha="right",
                   fontsize=7, color="tab:green")
    panels[1].axvline(LIMIT_US, color="tab:green", linewidth=1)
    panels[1].text(LIMIT_US + 0.05, 0.05, f"limit {LIMIT_US} us", fontsize=7, color="tab:green")

    # label and save
    panels[1].set_xlabel("time after PD falls through VDD/2 (us)")
    panels[1].set_xlim(-1, 7)
    plot.suptitle(f"Wake-up from power-down at Iref = {IREF * 1e6:g} uA, reference and PD released together",
                  fontsize=11)
    plot.text(0.99, 0.01, f"Source: {SOURCE} (wake_hold and wake_rise benches)", ha="right", va="bottom",
              fontsize=7, color="gray")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, png)


if __name__ == "__main__":
    main(draw)
