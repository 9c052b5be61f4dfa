"""Delay of the output block"""

from .waves import MeasureError, crossings, read, value_at

# OUT is read from this long before each BUF crossing, so an OUT edge that leads BUF through VDD/2 still counts.
LEAD = 0.5e-6


def delay(time, buf, out, half, edge):
    """BUF through half to the first OUT crossing in the same direction, in ns, negative when OUT leads."""
    moments = crossings(time, buf, half, edge)
    if len(moments) != 1:
        raise MeasureError(f"BUF passes VDD/2 {len(moments)} times on the {edge}, not once")
    moment = moments[0]
    start = moment - LEAD
    if start < time[0]:
        raise MeasureError(f"BUF's {edge} comes before {LEAD * 1e6:g} us into the record")

    # check that OUT starts on the other side
    high = value_at(time, out, start) > half
    if high == (edge == "rise"):
        raise MeasureError(f"OUT is already {'high' if high else 'low'} before the BUF {edge}")
    later = [when for when in crossings(time, out, half, edge) if when > start]
    if not later:
        raise MeasureError(f"OUT never follows the BUF {edge}")
    return (later[0] - moment) * 1e9


def delays(path):
    """Both edges through VDD/2, once the hold is released, and the worse of the two."""
    waves = read(path, ["v(vdd)", "v(buf)", "v(out)", "v(hold)"])
    time, buf, out, hold = waves["time"], waves["v(buf)"], waves["v(out)"], waves["v(hold)"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    rise = delay(time, buf, out, half, "rise")
    fall = delay(time, buf, out, half, "fall")

    # inv1 is gated while HOLD is high, so the figure counts only after the release
    up = crossings(time, buf, half, "rise")[0]
    if value_at(time, hold, up - LEAD) >= half:
        raise MeasureError(f"HOLD is still high {LEAD * 1e6:g} us before BUF rises")
    return {"rise_ns": rise, "fall_ns": fall, "delay_ns": max(rise, fall)}


def figures(path, options):
    if options:
        raise MeasureError(f"output takes no options, not {sorted(options)}")
    return delays(path)
