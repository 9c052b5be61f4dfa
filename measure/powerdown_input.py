"""Power-down with a current held at the input"""

from .powerdown import final_window, settled_current
from .waves import MeasureError, read


def held_input(path):
    """Supply leakage and the range of the IN pin over the final window."""
    waves = read(path, ["v(vdd)", "v(pd)", "v(in)", "i(vdd)", "@iin[current]"])
    time = waves["time"]
    start, stop = final_window(waves)

    # require a steady input in the window
    applied = [value for moment, value in zip(time, waves["@iin[current]"]) if moment >= start]
    if max(applied) - min(applied) > 1e-12:
        raise MeasureError(f"the input current moves inside the window, from {min(applied):g} to {max(applied):g} A")
    if abs(applied[0]) <= 1e-12:
        raise MeasureError("the input current is zero in the window")

    # take the IN range over the same window
    pin = [level for moment, level in zip(time, waves["v(in)"]) if moment >= start]
    return {
        "idd_na": settled_current(time, waves["i(vdd)"], start, stop),
        "x_min_v": min(pin),
        "x_max_v": max(pin),
    }


def figures(path, options):
    if options:
        raise MeasureError(f"powerdown_input takes no options, not {sorted(options)}")
    return held_input(path)
