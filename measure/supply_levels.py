"""Supply current at the input's levels"""

from .supply import average, state
from .waves import MeasureError, read, value_at

WINDOW = 2e-6
SETTLE = 3e-6
QUIET = 1e-12
NAMES = {-1: "negative", 0: "zero", 1: "positive"}


def level_runs(time, drive):
    """Runs of one sign of the input as (sign, start, stop), the first run left out."""
    runs = []
    for moment, value in zip(time, drive):
        sign = (value > QUIET) - (value < -QUIET)
        if runs and runs[-1][0] == sign:
            runs[-1][2] = moment
        else:
            runs.append([sign, moment, moment])

    # The first run is left out, because the output state is set only once the input has moved.
    return [tuple(run) for run in runs[1:]]


def level_windows(time, drive, window=WINDOW, settle=SETTLE):
    """Last stretch of length window in every level that the input holds after its first run."""
    windows = []
    for sign, begin, end in level_runs(time, drive):

        # end each window where the input leaves the level it holds halfway through the run
        held = value_at(time, drive, (begin + end) / 2)
        inside = [moment for moment, value in zip(time, drive) if begin <= moment <= end and abs(value - held) <= 0.01 * abs(held) + QUIET]
        end = inside[-1] if inside else begin
        if end - begin < settle + window:
            raise MeasureError(f"the input holds {NAMES[sign]} for only {(end - begin) * 1e6:.3g} us from {begin * 1e6:.3g} us, "
                               f"less than {(settle + window) * 1e6:.3g} us")

        # check that the input holds one level through the window
        inside = [value for moment, value in zip(time, drive) if end - window <= moment <= end]
        if max(inside) - min(inside) > 0.01 * max(map(abs, inside)) + QUIET:
            raise MeasureError(f"the input moves from {min(inside):.3g} to {max(inside):.3g} A in the window ending at {end * 1e6:.3g} us")
        windows.append((sign, end - window, end))
    return windows


def level_currents(path):
    """VDD current, input share and own current at -2 Iref, zero and +2 Iref, in uA."""
    waves = read(path, ["v(vdd)", "v(out)", "i(vdd)", "i(vsense)", "@iin[current]"])
    time, out = waves["time"], waves["v(out)"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # average every window and check OUT there
    found = {}
    for sign, start, stop in level_windows(time, waves["@iin[current]"]):
        level = state(time, out, half, start, stop)
        if sign < 0 and level != "low" or sign > 0 and level != "high":
            raise MeasureError(f"OUT is {level} with the input {NAMES[sign]} from {start * 1e6:.3g} us")
        key = (sign, level)
        if key in found:
            raise MeasureError(f"the input is {NAMES[sign]} with OUT {level} in more than one window")
        supply = -average(time, waves["i(vdd)"], start, stop) * 1e6
        leaving = -average(time, waves["i(vsense)"], start, stop) * 1e6
        found[key] = supply, leaving

    # take each level's window
    for key in [(-1, "low"), (1, "high"), (0, "low"), (0, "high")]:
        if key not in found:
            raise MeasureError(f"no window with the input {NAMES[key[0]]} and OUT {key[1]}")
    idd_neg, input_neg = found[(-1, "low")]
    idd_pos, leaving_pos = found[(1, "high")]
    if input_neg <= 0:
        raise MeasureError(f"{-input_neg:.3g} uA enters IN with the input negative, where it must leave")
    if leaving_pos >= 0:
        raise MeasureError(f"{leaving_pos:.3g} uA leaves IN with the input positive, where it must enter")

    # The negative input is drawn from VDD through the conveyor and leaves through IN.
    # A positive input enters IN and flows to VSS, so it has no share at VDD.
    idd_zero_low, idd_zero_high = found[(0, "low")][0], found[(0, "high")][0]
    idd_zero = max(idd_zero_low, idd_zero_high)
    return {
        "idd_neg_ua": idd_neg,
        "input_neg_ua": input_neg,
        "own_neg_ua": idd_neg - input_neg,
        "idd_zero_low_ua": idd_zero_low,
        "idd_zero_high_ua": idd_zero_high,
        "idd_zero_ua": idd_zero,
        "own_zero_ua": idd_zero,
        "idd_pos_ua": idd_pos,
        "own_pos_ua": idd_pos,
    }


def figures(path, options):
    if options:
        raise MeasureError(f"supply_levels takes no options, not {sorted(options)}")
    return level_currents(path)
