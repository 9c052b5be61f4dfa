"""Step response of the slicer"""

from .waves import MeasureError, read, step_delays


def delays(path):
    """Input edge (the source current through zero) to OUT through VDD/2, for the step up and the step down."""
    waves = read(path, ["v(vdd)", "v(out)", "@iin[current]"])
    time, out, current = waves["time"], waves["v(out)"], waves["@iin[current]"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    rise, fall = step_delays(time, current, out, half, "OUT")
    return {"rise_ns": rise, "fall_ns": fall}


def figures(path, options):
    if options:
        raise MeasureError(f"step takes no options, not {sorted(options)}")
    return delays(path)
