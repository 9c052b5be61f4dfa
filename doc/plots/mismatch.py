"""Mismatch spread of both thresholds at tt."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.waves import MeasureError
from runs import SOURCE, bounds, label, main, place, printed, run, save, spread, table

CORNER = "tt"
IREF = 1e-6
SAMPLES = 30
LIMIT = 12
ROWS = [("Ith+", "ith_pos_error_pct", "threshold_mismatch_pos"),
        ("Ith-", "ith_neg_error_pct", "threshold_mismatch_neg")]

# table and samples may differ by the six digits that the measurement prints
AGREE = 0.01


def draw(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: mismatch.py RUN_FOLDER PNG")
    folder, png = arguments
    where, name = place(CORNER, IREF)
    print(f"reading {SAMPLES} mismatch samples at {where} from {folder}")
    figures = table(folder)

    # refuse a set with a sample missing or one too many
    found = sorted(path.name for path in (Path(folder) / "spec" / "thresholds").glob(f"{name}_sample_*"))
    wanted = sorted(f"{name}_sample_{number}" for number in range(1, SAMPLES + 1))
    if found != wanted:
        raise MeasureError(f"{folder} holds {len(found)} sample runs at {where}, not samples 1 to {SAMPLES}")

    # read each sample's printed figures
    errors = {symbol: [] for symbol, _, _ in ROWS}
    for sample in wanted:
        path = run(folder, "thresholds", sample, "thresholds.dat")
        values = printed(path / "post.log", [figure for _, figure, _ in ROWS])
        for symbol, figure, _ in ROWS:
            errors[symbol].append(values[figure])

    # plot the samples and spread of each threshold
    plot, axes = plt.subplots(figsize=(6.4, 3.6))
    for height, (symbol, _, row) in zip((1, 0), ROWS):
        mean, sigma = spread(errors[symbol])
        low, high = mean - 3 * sigma, mean + 3 * sigma

        # check the spread against the bounds that signoff judged
        judged = bounds(figures, row, f"{where}, 3sigma of {SAMPLES} samples")
        if abs(judged[0] - low) > AGREE or abs(judged[1] - high) > AGREE:
            raise MeasureError(f"{symbol}: the samples give {low:.3f} to {high:.3f} %, "
                               f"but values.csv holds {judged[0]:.3f} to {judged[1]:.3f} %")
        print(f"{symbol} error: mean {mean:+.3f} %, sigma {sigma:.3f} %, mean - 3 sigma {low:+.3f} %, "
              f"mean + 3 sigma {high:+.3f} %, samples {min(errors[symbol]):+.3f} to {max(errors[symbol]):+.3f} %")

        # spread the dots a little in height so that equal values stay visible
        heights = [height + 0.06 * (index % 5 - 2) for index in range(SAMPLES)]
        axes.plot(errors[symbol], heights, linestyle="none", marker="o", markersize=4,
                  color="tab:blue", alpha=0.7)
        axes.plot([mean, mean], [height - 0.25, height + 0.25], color="black", linewidth=2)
        axes.plot([low, high], [height, height], color="black", linewidth=0.8)
        for edge in (low, high):
            axes.plot([edge, edge], [height - 0.18, height + 0.18], color="black", linewidth=1.2)
        axes.text(0, height + 0.36, f"mean {mean:+.2f} %, sigma {sigma:.2f} %, "
                  f"mean +/- 3 sigma {low:+.2f} to {high:+.2f} %", ha="center", fontsize=7)

    # mark the limit
    for level in (-LIMIT, LIMIT):
        axes.axvline(level, color="tab:red", linewidth=1.2)
    axes.text(LIMIT - 0.2, -0.3, f"limit +/-{LIMIT} %", ha="right", fontsize=7, color="tab:red")

    # label and save
    axes.set_yticks([1, 0], [f"{symbol} error" for symbol, _, _ in ROWS])
    axes.set_ylim(-0.4, 1.6)
    axes.set_xlim(-14, 14)
    axes.set_xlabel("threshold error, 100 (|Ith| - Iref) / Iref (%)")
    axes.set_title(f"Mismatch, {SAMPLES} fixed-seed samples at {label(CORNER, path)}, Iref = {IREF * 1e6:g} uA\n"
                   "dots: samples, bar: mean, whiskers: mean +/- 3 sigma", fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    plot.text(0.99, 0.01, f"Source: {SOURCE} (thresholds bench)", ha="right", va="bottom", fontsize=7, color="gray")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, png)


if __name__ == "__main__":
    main(draw)
