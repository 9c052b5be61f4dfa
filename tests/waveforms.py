"""Synthetic wrdata files with known answers for the measurement tests."""


def write(path, columns):
    """Write {name: [values]} as ngspice's wrdata does with one scale and vector names."""
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def pwl(points, time):
    """A piecewise-linear waveform through (time, value) points, sampled at time."""
    values = []
    for moment in time:
        if moment <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1])
    return values
