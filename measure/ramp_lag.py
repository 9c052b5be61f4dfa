"""Lag of the threshold ramps against DC sweeps."""

import os

from .thresholds import edges, reference_current
from .waves import MeasureError, crossings, read


def swept(path, edge):
    """Input current at the one OUT crossing of a DC sweep."""
    waves = read(path, ["v(vdd)", "v(out)", "i(vsense)"])
    supply, out, current = waves["v(vdd)"], waves["v(out)"], waves["i(vsense)"]
    half = sum(supply) / len(supply) / 2
    if not half > 0:
        raise MeasureError(f"{path}: VDD is not positive")

    # interpolate the current, not the sweep point, across the jump
    rises = crossings(current, out, half, "rise")
    falls = crossings(current, out, half, "fall")
    found, other = (rises, falls) if edge == "rise" else (falls, rises)
    if len(found) != 1 or other:
        raise MeasureError(f"{path}: OUT should {edge} once, but rises {len(rises)} and falls {len(falls)} times")
    return found[0]


def figures(path, options):
    unknown = set(options) - {"iref"}
    if unknown:
        raise MeasureError(f"ramp_lag takes only iref=VALUE, not {sorted(unknown)}")
    iref = reference_current(options)

    # ramp crossings, then the swept references beside them
    pos_first, neg_first, pos_second, neg_second = edges(path, ["rise", "fall", "rise", "fall"])
    stem = os.path.splitext(path)[0]
    pos_dc = swept(f"{stem}_up.dat", "rise")
    neg_dc = swept(f"{stem}_down.dat", "fall")

    lags = [abs(ramp - reference) for ramp, reference in
            [(pos_first, pos_dc), (neg_first, neg_dc), (pos_second, pos_dc), (neg_second, neg_dc)]]
    return {
        "lag_pct": 100 * max(lags) / iref,
        "ith_pos_dc_ua": pos_dc * 1e6,
        "ith_pos_ramp1_ua": pos_first * 1e6,
        "ith_pos_ramp2_ua": pos_second * 1e6,
        "ith_neg_dc_ua": neg_dc * 1e6,
        "ith_neg_ramp1_ua": neg_first * 1e6,
        "ith_neg_ramp2_ua": neg_second * 1e6,
    }
