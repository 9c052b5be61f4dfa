"""Waveform files written by ngspice's wrdata, and the few operations the benches need."""

import math


class MeasureError(Exception):
    """A waveform or a result that can't give a figure."""


def read(path, names):
    """Columns of a wrdata file with one scale and vector names: {name: [values]} with 'time' first."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (it has {', '.join(header)})")

    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    scale = columns[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {header[0]} runs backwards")
    return {name: columns[name.lower()] for name in [header[0], *names]}


def crossings(time, values, level, edge):
    """Interpolated times at which values pass level, rising or falling."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at one time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def step_delays(time, drive, response, half, name, after=0.0):
    """Drive through zero to response through half, for the one step up and the one step down after a time.

    The response must start each step on the other side of half; the result is in ns.
    """
    ups = [moment for moment in crossings(time, drive, 0, "rise") if moment > after]
    downs = [moment for moment in crossings(time, drive, 0, "fall") if moment > after]
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"the drive passes zero {len(ups)} times upwards and {len(downs)} times downwards, not once each")
    up, down = ups[0], downs[0]
    if down < up:
        raise MeasureError("the drive steps down before it steps up")

    # check that the response starts each step from the other side
    if value_at(time, response, up) >= half:
        raise MeasureError(f"{name} is already high at the step up ({up * 1e6:.3f} us)")
    if value_at(time, response, down) <= half:
        raise MeasureError(f"{name} is already low at the step down ({down * 1e6:.3f} us)")

    # take the first crossing after each edge
    rises = [moment for moment in crossings(time, response, half, "rise") if up < moment < down]
    falls = [moment for moment in crossings(time, response, half, "fall") if moment > down]
    if not rises:
        raise MeasureError(f"{name} never rises after the step up")
    if not falls:
        raise MeasureError(f"{name} never falls after the step down")
    return (rises[0] - up) * 1e9, (falls[0] - down) * 1e9
