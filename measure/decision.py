"""Decision time from rest"""

from .waves import MeasureError, crossings, read, value_at


def decision(path):
    """Input through half its final value to OUT through VDD/2, for the one step from rest at the end of the record."""
    waves = read(path, ["v(vdd)", "v(out)", "@iin[current]"])
    time, out, current = waves["time"], waves["v(out)"], waves["@iin[current]"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # find the step to the final level
    final = current[-1]
    if final == 0:
        raise MeasureError("the input ends at zero, so there is no step to time")
    edge = "rise" if final > 0 else "fall"
    steps = crossings(time, current, final / 2, edge)
    if len(steps) != 1:
        raise MeasureError(f"the input passes half its final value {len(steps)} times, not once")
    step = steps[0]

    # check that OUT starts on the other side
    state = value_at(time, out, step)
    if edge == "rise" and state >= half:
        raise MeasureError(f"OUT is already high at the step ({step * 1e6:.3f} us)")
    if edge == "fall" and state <= half:
        raise MeasureError(f"OUT is already low at the step ({step * 1e6:.3f} us)")

    # take the first crossing after the step
    answers = [moment for moment in crossings(time, out, half, edge) if moment > step]
    if not answers:
        raise MeasureError(f"OUT never {'rises' if edge == 'rise' else 'falls'} after the step")
    return {"time_ns": (answers[0] - step) * 1e9}


def figures(path, options):
    if options:
        raise MeasureError(f"decision takes no options, not {sorted(options)}")
    return decision(path)
