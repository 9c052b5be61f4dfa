"""OUT after a power-up from a supply ramped from zero, and the wake-up at the release."""

import sys

from .wake_hold import LEAST_AFTER
from .waves import MeasureError, crossings, read, value_at

# share of the final supply at which the ramp has ended
RAMP_END = 0.999


def ramp(time, vdd):
    """Final supply and the time at which the ramp reaches it; the supply must start at zero and then stay."""
    final = vdd[-1]
    if final <= 0:
        raise MeasureError("VDD ends at or below zero")
    if vdd[0] > 0.1 * final:
        raise MeasureError(f"VDD starts at {vdd[0]:g} V, not from zero")

    # find the end of the ramp and check the supply after it
    end = next(moment for moment, value in zip(time, vdd) if value >= RAMP_END * final)
    after = [value for moment, value in zip(time, vdd) if moment >= end]
    if max(after) - min(after) > 0.01 * final:
        raise MeasureError(f"VDD moves from {min(after):g} to {max(after):g} V after the ramp")
    if time[-1] - end < LEAST_AFTER:
        raise MeasureError(f"the record ends {(time[-1] - end) * 1e6:.3g} us after the ramp, under {LEAST_AFTER * 1e6:g} us")
    return final, end


def release(time, pd, level, end):
    """Time at which PD falls after the ramp, or None where PD stays low throughout."""
    rises = crossings(time, pd, level, "rise")
    falls = crossings(time, pd, level, "fall")

    # PD held low through the whole record
    if not rises and not falls and pd[0] < level:
        return None

    # PD up with the supply, then one release after the ramp
    if len(rises) != 1 or len(falls) != 1 or rises[0] > end or falls[0] <= end:
        raise MeasureError(f"PD neither stays low nor rises with VDD and falls once after the ramp ({len(rises)} rising, {len(falls)} falling edges)")
    when = falls[0]
    if time[-1] - when < LEAST_AFTER:
        raise MeasureError(f"the record ends {(time[-1] - when) * 1e6:.3g} us after the release, under {LEAST_AFTER * 1e6:g} us")
    return when


def peak(time, out, start, stop):
    """Highest OUT from start to stop, the ends included."""
    inside = [value for moment, value in zip(time, out) if start < moment < stop]
    return max([value_at(time, out, start), value_at(time, out, stop), *inside])


def powerup(path):
    """OUT's peaks after the ramp and after the release in % of VDD, and OUT's rises after the release."""
    waves = read(path, ["v(vdd)", "v(pd)", "v(out)"])
    time, pd, out = waves["time"], waves["v(pd)"], waves["v(out)"]
    vdd, end = ramp(time, waves["v(vdd)"])
    when = release(time, pd, vdd / 2, end)

    # PD held low: OUT from the end of the ramp on
    if when is None:
        print("PD stays low through the record", file=sys.stderr)
        return {"out_peak_ramp_pct": 100 * peak(time, out, end, time[-1]) / vdd}

    # PD released: OUT up to the release, after it, and its rises
    result = {
        "out_peak_ramp_pct": 100 * peak(time, out, end, when) / vdd,
        "out_peak_release_pct": 100 * peak(time, out, when, time[-1]) / vdd,
    }
    edges = [edge for edge in crossings(time, out, vdd / 2, "rise") if edge > when]
    result["rising_edges"] = len(edges)

    # time the first rise only from an OUT that is low at the release
    if value_at(time, out, when) >= vdd / 2:
        print("OUT is already high at the release, so no rise is timed", file=sys.stderr)
    elif edges:
        result["rise_us"] = (edges[0] - when) * 1e6
    return result


def figures(path, options):
    if options:
        raise MeasureError(f"powerup takes no options, not {sorted(options)}")
    return powerup(path)
