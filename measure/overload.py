"""Recovery from an input overload"""

from .waves import MeasureError, crossings, read, step_delays


def overload_before(time, current, edge, side):
    """The level that a step leaves, which must be the lowest (side -1) or highest (side +1) of the whole record."""
    extreme = min(current) if side < 0 else max(current)
    if side * extreme <= 0:
        raise MeasureError(f"the input never goes {'below' if side < 0 else 'above'} zero")

    # find the last sample at the overload before the edge
    held = [index for index, (moment, value) in enumerate(zip(time, current)) if moment < edge and abs(value - extreme) <= 0.01 * abs(extreme)]
    if not held:
        raise MeasureError(f"the step at {edge * 1e6:.3f} us does not start from the input's extreme {extreme:g} A")

    # require a ramp straight from there to the edge, without a plateau on the way
    ramp = [value for moment, value in zip(time[held[-1]:], current[held[-1]:]) if moment < edge]
    if any(side * (later - earlier) >= 0 for earlier, later in zip(ramp, ramp[1:])):
        raise MeasureError(f"the input does not ramp straight from its extreme {extreme:g} A to the step at {edge * 1e6:.3f} us")
    return extreme


def recovery(path):
    """Recovery times after each overload, and the IN range while each overload is held."""
    waves = read(path, ["v(vdd)", "v(out)", "v(in)", "@iin[current]"])
    time, out, pin, current = waves["time"], waves["v(out)"], waves["v(in)"], waves["@iin[current]"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # time both steps, which step_delays requires to be one up and then one down
    up_ns, down_ns = step_delays(time, current, out, half, "OUT")
    up = crossings(time, current, 0, "rise")[0]
    down = crossings(time, current, 0, "fall")[0]

    # require each step to leave an overload of the opposite sign
    low = overload_before(time, current, up, -1)
    high = overload_before(time, current, down, +1)

    # take IN over the spans where each overload is held
    held_low = [level for level, value in zip(pin, current) if value <= 0.99 * low]
    held_high = [level for level, value in zip(pin, current) if value >= 0.99 * high]
    return {
        "recovery_up_ns": up_ns,
        "recovery_down_ns": down_ns,
        "in_low_v": min(held_low),
        "in_high_v": max(held_high),
    }


def figures(path, options):
    if options:
        raise MeasureError(f"overload takes no options, not {sorted(options)}")
    return recovery(path)
