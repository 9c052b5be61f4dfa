"""Idle supply current in each output state"""

from .waves import MeasureError, read, value_at

WINDOW = 2e-6
SETTLE = 3e-6


def average(time, values, start, stop):
    """Time-weighted mean of values from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s does not lie inside the record ({time[0]:g} to {time[-1]:g} s)")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((later - earlier) * (first + second) / 2 for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (stop - start)


def idle_windows(time, current, window=WINDOW, settle=SETTLE):
    """Last stretch of length window in every run of zero input that follows a nonzero input."""
    windows = []
    start = None
    driven = False
    for index, value in enumerate(current):
        if abs(value) > 1e-12:
            if start is not None and driven:
                windows.append((start, time[index - 1]))
            start, driven = None, True
        elif start is None:
            start = time[index]
    if start is not None and driven:
        windows.append((start, time[-1]))

    # leave room to settle in every idle run
    for begin, end in windows:
        if end - begin < settle + window:
            raise MeasureError(f"the input rests at zero for only {(end - begin) * 1e6:.3g} us from {begin * 1e6:.3g} us, less than {(settle + window) * 1e6:.3g} us")
    return [(end - window, end) for begin, end in windows]


def state(time, out, half, start, stop):
    """OUT level held through a window, or an error if it is not at one rail."""
    inside = [value for moment, value in zip(time, out) if start <= moment <= stop]
    if all(value < 0.2 * half for value in inside):
        return "low"
    if all(value > 1.8 * half for value in inside):
        return "high"
    raise MeasureError(f"OUT is not held at a rail from {start * 1e6:.3g} to {stop * 1e6:.3g} us")


def idle_current(path):
    """Mean VDD current at zero input with OUT low and with OUT high, in uA."""
    waves = read(path, ["v(vdd)", "v(out)", "i(vdd)", "@iin[current]"])
    time, out, supply = waves["time"], waves["v(out)"], waves["i(vdd)"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # measure one window in each state
    found = {}
    for start, stop in idle_windows(time, waves["@iin[current]"]):
        level = state(time, out, half, start, stop)
        if level in found:
            raise MeasureError(f"OUT is {level} in more than one idle window")
        found[level] = -average(time, supply, start, stop) * 1e6
    for level in ("low", "high"):
        if level not in found:
            raise MeasureError(f"no idle window with OUT {level}")

    return {"idd_low_ua": found["low"], "idd_high_ua": found["high"], "idd_ua": max(found.values())}


def figures(path, options):
    if options:
        raise MeasureError(f"supply takes no options, not {sorted(options)}")
    return idle_current(path)
