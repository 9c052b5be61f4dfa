"""Decision time of the core"""

from .waves import MeasureError, crossings, read, value_at


def delays(path):
    """CMP source setting through zero to BUF through VDD/2, for the step up and the step down."""
    waves = read(path, ["v(vdd)", "v(buf)", "v(ctl)"])
    time, buf, current = waves["time"], waves["v(buf)"], waves["v(ctl)"]
    half = min(waves["v(vdd)"]) / 2

    # find the one edge each way after the first settling
    ups = crossings(time, current, 0, "rise")
    downs = [moment for moment in crossings(time, current, 0, "fall") if moment > 1e-6]
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"the CMP source setting passes zero {len(ups)} times upwards and {len(downs)} times downwards after settling, not once each")
    up, down = ups[0], downs[0]

    # check that BUF starts each step from the other side
    if value_at(time, buf, up) >= half:
        raise MeasureError(f"BUF is already high at the step up ({up * 1e6:.3f} us)")
    if value_at(time, buf, down) <= half:
        raise MeasureError(f"BUF is already low at the step down ({down * 1e6:.3f} us)")

    rises = [moment for moment in crossings(time, buf, half, "rise") if up < moment < down]
    falls = [moment for moment in crossings(time, buf, half, "fall") if moment > down]
    if not rises:
        raise MeasureError("BUF never rises after the step up")
    if not falls:
        raise MeasureError("BUF never falls after the step down")
    rise, fall = (rises[0] - up) * 1e9, (falls[0] - down) * 1e9
    return {"rise_ns": rise, "fall_ns": fall, "delay_ns": max(rise, fall)}


def figures(path, options):
    if options:
        raise MeasureError(f"core takes no options, not {sorted(options)}")
    return delays(path)
