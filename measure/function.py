"""Bits of the function pattern that the flop captured correctly."""

from .waves import MeasureError, crossings, read, value_at


def bits_right(path, bits, settle=0.5e-6, least_input=1e-6):
    """Compare Q, settle after each clock edge that falls inside a bit, with the sign of the source current at that edge."""
    waves = read(path, ["v(clk)", "v(q)", "@iin[current]"])
    time, clock, q, current = waves["time"], waves["v(clk)"], waves["v(q)"], waves["@iin[current]"]
    half = max(clock) / 2
    if half <= 0:
        raise MeasureError("the clock never rises")

    edges = [edge for edge in crossings(time, clock, half, "rise") if abs(value_at(time, current, edge)) >= least_input]
    if len(edges) != bits:
        raise MeasureError(f"{len(edges)} clock edges fall inside a bit, not {bits}")

    right = 0
    for edge in edges:
        wanted = value_at(time, current, edge) > 0
        captured = value_at(time, q, edge + settle) > half
        right += wanted == captured
    return {"bits_right": right}


def figures(path, options):
    unknown = set(options) - {"bits"}
    if unknown or "bits" not in options:
        raise MeasureError(f"function takes bits=N and nothing else, not {sorted(options)}")
    try:
        bits = int(options["bits"])
    except ValueError:
        raise MeasureError(f"bits={options['bits']} is not a whole number") from None
    return bits_right(path, bits)
