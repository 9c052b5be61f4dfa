"""Highest OUT after the release that ends a short power-down pulse."""

from .wake_hold import out_peak_pct
from .waves import MeasureError


def figures(path, options):
    if options:
        raise MeasureError(f"wake_pulse takes no options, not {sorted(options)}")
    return out_peak_pct(path, pulsed=True)
