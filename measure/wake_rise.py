"""Wake-up delay and rising edges of OUT after a release above the threshold."""

from .wake_hold import release, supply
from .waves import MeasureError, crossings, read, value_at


def rise(path):
    """Release to the first OUT rise through VDD/2, and the number of such rises after the release."""
    waves = read(path, ["v(vdd)", "v(pd)", "v(out)"])
    time, pd, out = waves["time"], waves["v(pd)"], waves["v(out)"]
    vdd = supply(waves["v(vdd)"])
    when = release(time, pd, vdd / 2)

    # reject an OUT that is high at the release, since its next rise is no wake-up edge
    if value_at(time, out, when) >= vdd / 2:
        raise MeasureError("OUT is already high at the release")

    # count the rises after the release and time the first
    edges = [edge for edge in crossings(time, out, vdd / 2, "rise") if edge > when]
    if not edges:
        raise MeasureError("OUT never rises through VDD/2 after the release")
    return {"rise_us": (edges[0] - when) * 1e6, "rising_edges": len(edges)}


def figures(path, options):
    if options:
        raise MeasureError(f"wake_rise takes no options, not {sorted(options)}")
    return rise(path)
