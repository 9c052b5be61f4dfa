"""Supply leakage in power-down"""

from .supply import average
from .waves import MeasureError, read

WINDOW = 5e-6


def final_window(waves, window=WINDOW):
    """The last stretch of the record, which must lie wholly in power-down."""
    time = waves["time"]
    start, stop = time[-1] - window, time[-1]
    if start < time[0]:
        raise MeasureError(f"the record is {(time[-1] - time[0]) * 1e6:.3g} us long, shorter than the {window * 1e6:.3g} us window")

    # require PD high through the window
    high = 0.9 * min(waves["v(vdd)"])
    if high <= 0:
        raise MeasureError("the supply never rises")
    if any(level < high for moment, level in zip(time, waves["v(pd)"]) if moment >= start):
        raise MeasureError(f"PD is not held high from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return start, stop


def settled_current(time, supply, start, stop):
    """Mean VDD current over the window in nA, after a check that it no longer drifts."""
    middle = (start + stop) / 2
    early = -average(time, supply, start, middle) * 1e9
    late = -average(time, supply, middle, stop) * 1e9

    # allow 5 % or 0.5 nA between the halves
    if abs(late - early) > max(0.05 * abs(late), 0.5):
        raise MeasureError(f"the supply current still drifts, {early:.4g} nA then {late:.4g} nA")
    return (early + late) / 2


def leakage(path):
    waves = read(path, ["v(vdd)", "v(pd)", "i(vdd)"])
    start, stop = final_window(waves)
    return {"idd_na": settled_current(waves["time"], waves["i(vdd)"], start, stop)}


def figures(path, options):
    if options:
        raise MeasureError(f"powerdown takes no options, not {sorted(options)}")
    return leakage(path)
