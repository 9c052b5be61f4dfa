"""Highest OUT after a wake-up release."""

from .waves import MeasureError, crossings, read, value_at

# a record that stops sooner could end before a late excursion or edge
LEAST_AFTER = 4e-6


def supply(vdd):
    """The bench supply, which must be steady over the record."""
    low, high = min(vdd), max(vdd)
    if high <= 0:
        raise MeasureError("VDD never rises above zero")
    if high - low > 0.01 * high:
        raise MeasureError(f"VDD moves from {low:g} to {high:g} V during the record")
    return high


def release(time, pd, level, pulsed=False):
    """Time at which PD falls for the last time, from a power-down start or after a single pulse."""
    rises = crossings(time, pd, level, "rise")
    falls = crossings(time, pd, level, "fall")

    # check the PD sequence
    if pulsed:
        if pd[0] >= level or len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise MeasureError(f"PD is not one pulse from low ({len(rises)} rising, {len(falls)} falling edges)")
    elif pd[0] < level or rises or len(falls) != 1:
        raise MeasureError(f"PD does not start high and fall once ({len(rises)} rising, {len(falls)} falling edges)")

    # demand a record that runs well past the release
    when = falls[-1]
    if time[-1] - when < LEAST_AFTER:
        raise MeasureError(f"the record ends {(time[-1] - when) * 1e6:.3g} us after the release, under {LEAST_AFTER * 1e6:g} us")
    return when


def out_peak_pct(path, pulsed=False):
    """Highest OUT from the release to the end of the record, as a share of VDD."""
    waves = read(path, ["v(vdd)", "v(pd)", "v(out)"])
    time, pd, out = waves["time"], waves["v(pd)"], waves["v(out)"]
    vdd = supply(waves["v(vdd)"])
    when = release(time, pd, vdd / 2, pulsed)

    # take the highest OUT from the release on
    after = [value_at(time, out, when)] + [value for moment, value in zip(time, out) if moment > when]
    return {"out_peak_pct": 100 * max(after) / vdd}


def figures(path, options):
    if options:
        raise MeasureError(f"wake_hold takes no options, not {sorted(options)}")
    return out_peak_pct(path)
