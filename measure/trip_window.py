"""CMP trip of inv1 through the buffer, and the window in which every current into CMP holds."""

from .waves import MeasureError, crossings, read

FLAT = 0.01
CURRENTS = {"nmos_copy": "i(vsn)", "pmos_copy": "i(vsp)", "conveyor_pos": "i(vscp)", "conveyor_neg": "i(vscm)"}


def flat_span(sweep, current, at):
    """Contiguous span of the sweep around index at where current stays within FLAT of its value there."""
    reference = current[at]
    if abs(reference) < 1e-12:
        raise MeasureError(f"no current flows at {sweep[at]:.3g} V")
    low = high = at
    while low > 0 and abs(current[low - 1] - reference) <= FLAT * abs(reference):
        low -= 1
    while high < len(sweep) - 1 and abs(current[high + 1] - reference) <= FLAT * abs(reference):
        high += 1
    return sweep[low], sweep[high]


def trip_window(path):
    """Trip, window edges and the smaller distance from the trip to an edge, in volts."""
    waves = read(path, ["v(vdd)", "v(sw)", *CURRENTS.values()])
    sweep, vdd = waves[next(iter(waves))], waves["v(vdd)"][0]
    inside = [index for index, value in enumerate(sweep) if value <= vdd]
    if len(inside) < 10:
        raise MeasureError("the sweep holds too few points below VDD")
    sweep = [sweep[index] for index in inside]

    # find the trip on SW
    switch = [waves["v(sw)"][index] for index in inside]
    trips = crossings(sweep, switch, vdd / 2, "fall")
    if len(trips) != 1:
        raise MeasureError(f"SW crosses VDD/2 falling {len(trips)} times, not once")
    trip = trips[0]
    at = min(range(len(sweep)), key=lambda index: abs(sweep[index] - trip))

    # find each current's flat span around the trip
    spans = {}
    for name, column in CURRENTS.items():
        spans[name] = flat_span(sweep, [waves[column][index] for index in inside], at)
    low = max(span[0] for span in spans.values())
    high = min(span[1] for span in spans.values())
    figures = {"trip_v": trip, "window_low_v": low, "window_high_v": high, "margin_v": min(trip - low, high - trip)}
    for name, (start, stop) in spans.items():
        figures[f"{name}_low_v"], figures[f"{name}_high_v"] = start, stop
    return figures


def figures(path, options):
    if options:
        raise MeasureError(f"trip_window takes no options, not {sorted(options)}")
    return trip_window(path)
