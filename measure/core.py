"""Decision time of the core"""

from .waves import MeasureError, read, step_delays


def delays(path):
    """CMP source setting through zero to BUF through VDD/2, for the step up and the step down."""
    waves = read(path, ["v(vdd)", "v(buf)", "v(ctl)"])
    time, buf, current = waves["time"], waves["v(buf)"], waves["v(ctl)"]
    half = min(waves["v(vdd)"]) / 2
    if half <= 0:
        raise MeasureError("the supply never rises")

    # skip the first settling, where the source setting falls to -2 uA
    rise, fall = step_delays(time, current, buf, half, "BUF", after=1e-6)
    return {"rise_ns": rise, "fall_ns": fall, "delay_ns": max(rise, fall)}


def figures(path, options):
    if options:
        raise MeasureError(f"core takes no options, not {sorted(options)}")
    return delays(path)
