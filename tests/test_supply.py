"""Idle supply current against waveforms with a known answer"""

import pytest

from measure.supply import average, figures, idle_current
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 2e-9
TIME = [index * STEP for index in range(int(19e-6 / STEP) + 1)]
INPUT = [(0, 0), (1e-6, 0), (1.01e-6, -2e-6), (3e-6, -2e-6), (3.01e-6, 0), (10e-6, 0),
         (10.01e-6, 2e-6), (12e-6, 2e-6), (12.01e-6, 0), (19e-6, 0)]


def record(path, low, high, vdd=1.2, current=INPUT, out=None):
    """OUT low from 1.1 us and high from 10.1 us; VDD draws low or high amps when idle and 20 uA while the input is driven."""
    if out is None:
        out = [(0, vdd), (1.1e-6, vdd), (1.104e-6, 0), (10.1e-6, 0), (10.104e-6, vdd), (19e-6, vdd)]
    supply = [(0, -high), (1e-6, -high), (1.01e-6, -20e-6), (3e-6, -20e-6), (3.01e-6, -low), (10e-6, -low),
              (10.01e-6, -20e-6), (12e-6, -20e-6), (12.01e-6, -high), (19e-6, -high)]
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(out)": pwl(out, TIME),
                 "i(vdd)": pwl(supply, TIME), "@iin[current]": pwl(current, TIME)})


@pytest.mark.parametrize("low, high", [(9e-6, 7e-6), (7e-6, 9e-6)])
def test_larger_state_wins(tmp_path, low, high):
    print(f"low {low * 1e6:g} uA, high {high * 1e6:g} uA")
    record(tmp_path / "supply.dat", low, high)
    found = idle_current(tmp_path / "supply.dat")
    assert found["idd_low_ua"] == pytest.approx(low * 1e6, rel=1e-6)
    assert found["idd_high_ua"] == pytest.approx(high * 1e6, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(max(low, high) * 1e6, rel=1e-6)


def test_average_weights_by_time():
    time = [0, 1, 3, 4]
    values = [0, 0, 4, 4]
    assert average(time, values, 0, 4) == pytest.approx((0 + 4 + 4) / 4)
    assert average(time, values, 2, 4) == pytest.approx((3 + 4) / 2)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="does not lie inside"):
        average([0, 1, 2], [1, 1, 1], 1, 3)


def test_output_that_stays_low_fails(tmp_path):
    low = [(0, 1.2), (1.1e-6, 1.2), (1.104e-6, 0), (19e-6, 0)]
    record(tmp_path / "supply.dat", 9e-6, 7e-6, out=low)
    with pytest.raises(MeasureError, match="OUT is low in more than one"):
        idle_current(tmp_path / "supply.dat")


def test_output_moving_in_window_fails(tmp_path):
    late = [(0, 1.2), (1.1e-6, 1.2), (1.104e-6, 0), (18e-6, 0), (18.004e-6, 1.2), (19e-6, 1.2)]
    record(tmp_path / "supply.dat", 9e-6, 7e-6, out=late)
    with pytest.raises(MeasureError, match="not held at a rail"):
        idle_current(tmp_path / "supply.dat")


def test_short_rest_fails(tmp_path):
    short = INPUT[:-1] + [(16e-6, 0), (16.01e-6, 1e-6), (19e-6, 1e-6)]
    record(tmp_path / "supply.dat", 9e-6, 7e-6, current=short)
    with pytest.raises(MeasureError, match="rests at zero for only"):
        idle_current(tmp_path / "supply.dat")


def test_missing_state_fails(tmp_path):
    one = INPUT[:6] + [(19e-6, 0)]
    record(tmp_path / "supply.dat", 9e-6, 7e-6, current=one)
    with pytest.raises(MeasureError, match="no idle window with OUT low"):
        idle_current(tmp_path / "supply.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "supply.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10, "@iin[current]": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks i\\(vdd\\)"):
        idle_current(tmp_path / "supply.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "supply.dat", 9e-6, 7e-6)
    text = (tmp_path / "supply.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "supply.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        idle_current(tmp_path / "supply.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        idle_current(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "supply.dat", {"window": "1u"})
