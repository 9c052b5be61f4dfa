"""Core decision times against waveforms with a known answer"""

import pytest

from measure.core import delays
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 1e-9
TIME = [index * STEP for index in range(int(9e-6 / STEP) + 1)]
UP, DOWN = 3.005e-6, 6.005e-6
SETTING = [(0, 0), (0.5e-6, 0), (0.51e-6, -2), (3e-6, -2), (3.01e-6, 2), (6e-6, 2), (6.01e-6, -2), (9e-6, -2)]


def record(path, rise, fall, vdd=1.2):
    """BUF starts low, then passes VDD/2 rise after the step up and fall after the step down, with 4 ns edges."""
    buf = [(0, 0), (UP + rise - 2e-9, 0), (UP + rise + 2e-9, vdd)]
    buf += [(DOWN + fall - 2e-9, vdd), (DOWN + fall + 2e-9, 0), (9e-6, 0)]
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(buf)": pwl(buf, TIME), "v(ctl)": pwl(SETTING, TIME)})


@pytest.mark.parametrize("rise, fall", [(40e-9, 70e-9), (90e-9, 30e-9)])
def test_known_delays(tmp_path, rise, fall):
    print(f"rise {rise * 1e9:g} ns, fall {fall * 1e9:g} ns")
    record(tmp_path / "core.dat", rise, fall)
    found = delays(tmp_path / "core.dat")
    assert found["rise_ns"] == pytest.approx(rise * 1e9, abs=0.5)
    assert found["fall_ns"] == pytest.approx(fall * 1e9, abs=0.5)
    assert found["delay_ns"] == pytest.approx(max(rise, fall) * 1e9, abs=0.5)


def test_buffer_ahead_of_step_fails(tmp_path):
    record(tmp_path / "core.dat", -50e-9, 60e-9)
    with pytest.raises(MeasureError):
        delays(tmp_path / "core.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        delays(tmp_path / "core.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "core.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(buf)": [0.0] * len(TIME)})
    with pytest.raises(MeasureError):
        delays(tmp_path / "core.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "core.dat").write_text("time v(vdd) v(buf) v(ctl)\n0 1.2 zero 0\n1e-9 1.2 0 0\n")
    with pytest.raises(MeasureError):
        delays(tmp_path / "core.dat")
