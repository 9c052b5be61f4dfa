"""Thresholds from slow input ramps."""

import os

from .waves import MeasureError, crossings, read, value_at

# input trend read ahead of the OUT edge
LEAD = 1e-6
SPAN = 2e-6


def reference_current(options):
    """Iref in amperes from the iref option or from SIGNOFF_IREF."""
    text = options.get("iref", os.environ.get("SIGNOFF_IREF"))
    if text is None:
        raise MeasureError("Iref is unknown: give iref=VALUE or set SIGNOFF_IREF")
    try:
        iref = float(text)
    except ValueError:
        raise MeasureError(f"Iref {text!r} is not a number") from None
    if not iref > 0:
        raise MeasureError(f"Iref {text} is not positive")
    return iref


def input_at(time, current, when):
    """Input current at an OUT edge, taken from its trend just before the edge.

    The edge kicks the IN pin by a few nA, so the current is read LEAD ahead
    of the edge and carried forward along the ramp's own slope.
    """
    early = value_at(time, current, when - LEAD - SPAN)
    late = value_at(time, current, when - LEAD)
    return late + (late - early) * LEAD / SPAN


def edges(path, wanted):
    """Input current at each OUT crossing of VDD/2, which must come in the order wanted."""
    waves = read(path, ["v(vdd)", "v(out)", "i(vsense)"])
    time, supply, out, current = waves["time"], waves["v(vdd)"], waves["v(out)"], waves["i(vsense)"]
    half = sum(supply) / len(supply) / 2
    if not half > 0:
        raise MeasureError(f"{path}: VDD is not positive")
    if out[0] >= half:
        raise MeasureError(f"{path}: OUT starts high ({out[0]:.3g} V)")

    # merge rising and falling crossings in time order
    found = sorted(
        [(when, "rise") for when in crossings(time, out, half, "rise")]
        + [(when, "fall") for when in crossings(time, out, half, "fall")]
    )
    order = [edge for _, edge in found]
    if order != wanted:
        raise MeasureError(f"{path}: OUT crosses VDD/2 as {order or 'never'}, not {wanted}")
    return [input_at(time, current, when) for when, _ in found]


def figures(path, options):
    unknown = set(options) - {"iref"}
    if unknown:
        raise MeasureError(f"thresholds takes only iref=VALUE, not {sorted(unknown)}")
    iref = reference_current(options)
    positive, negative = edges(path, ["rise", "fall"])

    # a threshold on the wrong side of zero reads as an error near -200 %
    return {
        "ith_pos_error_pct": 100 * (positive - iref) / iref,
        "ith_neg_error_pct": 100 * (-negative - iref) / iref,
    }
