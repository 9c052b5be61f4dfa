"""Step response of the slicer"""

from .waves import MeasureError, crossings, read, value_at


def delays(path):
    """Input edge (the source current through zero) to OUT through VDD/2, for the step up and the step down."""
    waves = read(path, ["v(vdd)", "v(out)", "@iin[current]"])
    time, out, current = waves["time"], waves["v(out)"], waves["@iin[current]"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # find the one edge each way
    ups, downs = crossings(time, current, 0, "rise"), crossings(time, current, 0, "fall")
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"the input passes zero {len(ups)} times upwards and {len(downs)} times downwards, not once each")
    up, down = ups[0], downs[0]
    if down < up:
        raise MeasureError("the input steps down before it steps up")

    # check that OUT starts each step from the other state
    if value_at(time, out, up) >= half:
        raise MeasureError(f"OUT is already high at the step up ({up * 1e6:.3f} us)")
    if value_at(time, out, down) <= half:
        raise MeasureError(f"OUT is already low at the step down ({down * 1e6:.3f} us)")

    # take the first OUT crossing after each edge
    rises = [moment for moment in crossings(time, out, half, "rise") if up < moment < down]
    falls = [moment for moment in crossings(time, out, half, "fall") if moment > down]
    if not rises:
        raise MeasureError("OUT never rises after the step up")
    if not falls:
        raise MeasureError("OUT never falls after the step down")
    return {"rise_ns": (rises[0] - up) * 1e9, "fall_ns": (falls[0] - down) * 1e9}


def figures(path, options):
    if options:
        raise MeasureError(f"step takes no options, not {sorted(options)}")
    return delays(path)
