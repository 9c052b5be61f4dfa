"""Trip and window of the CMP node against sweeps with a known answer"""

import pytest

from measure.trip_window import figures, trip_window
from measure.waves import MeasureError
from tests.waveforms import write

SWEEP = [index * 0.002 for index in range(661)]


def ramp_current(value, low, high, sweep=SWEEP):
    """A current that holds value between low and high and falls away linearly outside."""
    current = []
    for cmp in sweep:
        if cmp < low:
            current.append(value * (1 - 0.5 * (low - cmp)))
        elif cmp > high:
            current.append(value * (1 - 0.5 * (cmp - high)))
        else:
            current.append(value)
    return current


def record(path, trip=0.62, spans=None, vdd=1.2, falling=True):
    """SW falls through VDD/2 at trip; each current holds its value inside its span."""
    spans = spans or {"i(vsn)": (0.30, 0.95), "i(vsp)": (0.35, 0.90), "i(vscp)": (0.20, 0.98), "i(vscm)": (0.28, 1.05)}
    values = {"i(vsn)": 1e-6, "i(vsp)": -1e-6, "i(vscp)": -1.2e-6, "i(vscm)": 1.2e-6}
    switch = [vdd / (1 + 10 ** ((cmp - trip) * 40)) for cmp in SWEEP]
    if not falling:
        switch = [vdd - level for level in switch]
    columns = {"v-sweep": SWEEP, "v(vdd)": [vdd] * len(SWEEP), "v(sw)": switch}
    for name, (low, high) in spans.items():
        columns[name] = ramp_current(values[name], low, high)
    write(path, columns)


def test_known_trip_and_window(tmp_path):
    record(tmp_path / "trip_window.dat")
    found = trip_window(tmp_path / "trip_window.dat")
    assert found["trip_v"] == pytest.approx(0.62, abs=0.002)
    assert found["window_low_v"] == pytest.approx(0.35, abs=0.025)
    assert found["window_high_v"] == pytest.approx(0.90, abs=0.025)
    assert found["margin_v"] == pytest.approx(0.62 - 0.35, abs=0.03)


@pytest.mark.parametrize("first, second", [("i(vsn)", "i(vscm)"), ("i(vscm)", "i(vsn)")])
def test_narrowest_edges_win_in_either_order(tmp_path, first, second):
    spans = {"i(vsn)": (0.20, 1.1), "i(vsp)": (0.20, 1.1), "i(vscp)": (0.20, 1.1), "i(vscm)": (0.20, 1.1)}
    spans[first] = (0.50, 1.1)
    spans[second] = (0.20, 0.70)
    record(tmp_path / "trip_window.dat", spans=spans)
    found = trip_window(tmp_path / "trip_window.dat")
    assert found["window_low_v"] == pytest.approx(0.50, abs=0.025)
    assert found["window_high_v"] == pytest.approx(0.70, abs=0.025)
    assert found["margin_v"] == pytest.approx(0.08, abs=0.03)


def test_trip_outside_window_gives_negative_margin(tmp_path):
    record(tmp_path / "trip_window.dat", trip=0.97)
    assert trip_window(tmp_path / "trip_window.dat")["margin_v"] < 0.02


def test_rising_switch_fails(tmp_path):
    record(tmp_path / "trip_window.dat", falling=False)
    with pytest.raises(MeasureError, match="not once"):
        trip_window(tmp_path / "trip_window.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "trip_window.dat", {"v-sweep": SWEEP[:20], "v(vdd)": [1.2] * 20, "v(sw)": [1.2] * 20})
    with pytest.raises(MeasureError, match="lacks"):
        trip_window(tmp_path / "trip_window.dat")


def test_garbled_file_fails(tmp_path):
    record(tmp_path / "trip_window.dat")
    text = (tmp_path / "trip_window.dat").read_text().split("\n")
    text[50] = text[50][:30]
    (tmp_path / "trip_window.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        trip_window(tmp_path / "trip_window.dat")


def test_options_refused(tmp_path):
    record(tmp_path / "trip_window.dat")
    with pytest.raises(MeasureError, match="no options"):
        figures(tmp_path / "trip_window.dat", {"iref": "1e-6"})
