"""Power-down with a held input against waveforms with a known answer"""

import pytest

from measure.powerdown_input import figures, held_input
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 10e-9
TIME = [index * STEP for index in range(int(40e-6 / STEP) + 1)]


def record(path, current, pin, leak=30e-9, vdd=1.32):
    """Input applied at 1 us; pin is a list of (time, IN voltage) points."""
    source = [(0, 0), (1e-6, 0), (1.01e-6, current), (40e-6, current)]
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(pd)": [vdd] * len(TIME), "v(in)": pwl(pin, TIME),
                 "i(vdd)": [-leak] * len(TIME), "@iin[current]": pwl(source, TIME)})


def test_negative_input(tmp_path):
    print("IN settles to -0.10 V with a 20 mV ripple late in the window")
    pin = [(0, 0.01), (1e-6, 0.01), (3e-6, -0.10), (37e-6, -0.10), (38e-6, -0.12), (39e-6, -0.08), (40e-6, -0.10)]
    record(tmp_path / "powerdown_input.dat", -2e-6, pin)
    found = held_input(tmp_path / "powerdown_input.dat")
    assert found["x_min_v"] == pytest.approx(-0.12, abs=1e-9)
    assert found["x_max_v"] == pytest.approx(-0.08, abs=1e-9)
    assert found["idd_na"] == pytest.approx(30, rel=1e-6)


def test_positive_input(tmp_path):
    pin = [(0, 0.01), (1e-6, 0.01), (3e-6, 0.34), (40e-6, 0.34)]
    record(tmp_path / "powerdown_input.dat", 2e-6, pin, leak=45e-9)
    found = held_input(tmp_path / "powerdown_input.dat")
    assert found["x_min_v"] == pytest.approx(0.34, abs=1e-9)
    assert found["x_max_v"] == pytest.approx(0.34, abs=1e-9)
    assert found["idd_na"] == pytest.approx(45, rel=1e-6)


def test_early_dip_is_outside_window(tmp_path):
    pin = [(0, 0.01), (1e-6, 0.01), (2e-6, -0.5), (3e-6, -0.1), (40e-6, -0.1)]
    record(tmp_path / "powerdown_input.dat", -2e-6, pin)
    assert held_input(tmp_path / "powerdown_input.dat")["x_min_v"] == pytest.approx(-0.1, abs=1e-9)


def test_zero_input_fails(tmp_path):
    record(tmp_path / "powerdown_input.dat", 0, [(0, 0.01), (40e-6, 0.01)])
    with pytest.raises(MeasureError, match="input current is zero"):
        held_input(tmp_path / "powerdown_input.dat")


def test_input_still_moving_fails(tmp_path):
    record(tmp_path / "powerdown_input.dat", -2e-6, [(0, 0.01), (40e-6, -0.1)])
    waves = (tmp_path / "powerdown_input.dat").read_text().split("\n")
    late = waves[-2].split()
    late[-1] = "-1.0000000000e-06"
    waves[-2] = " " + " ".join(late)
    (tmp_path / "powerdown_input.dat").write_text("\n".join(waves))
    with pytest.raises(MeasureError, match="moves inside the window"):
        held_input(tmp_path / "powerdown_input.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "powerdown_input.dat", {"time": TIME[:10], "v(vdd)": [1.32] * 10, "v(pd)": [1.32] * 10,
                                             "i(vdd)": [0.0] * 10, "@iin[current]": [2e-6] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(in\\)"):
        held_input(tmp_path / "powerdown_input.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "powerdown_input.dat", -2e-6, [(0, 0.01), (40e-6, -0.1)])
    text = (tmp_path / "powerdown_input.dat").read_text().split("\n")
    text[3900] = text[3900].replace("e", "x", 1)
    (tmp_path / "powerdown_input.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        held_input(tmp_path / "powerdown_input.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        held_input(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "powerdown_input.dat", {"window": "1u"})
