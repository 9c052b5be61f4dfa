"""Step delays against waveforms with a known answer"""

import pytest

from measure.step import figures, delays
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 1e-9
TIME = [index * STEP for index in range(int(16e-6 / STEP) + 1)]
UP, DOWN = 6.005e-6, 11.005e-6
INPUT = [(0, 0), (1e-6, 0), (1.01e-6, -2e-6), (6e-6, -2e-6), (6.01e-6, 2e-6), (11e-6, 2e-6), (11.01e-6, -2e-6), (16e-6, -2e-6)]


def record(path, rise, fall, vdd=1.2, current=INPUT):
    """OUT starts high, falls at 1.2 us, then passes VDD/2 rise after the step up and fall after the step down, with 4 ns edges."""
    out = [(0, vdd), (1.198e-6, vdd), (1.202e-6, 0)]
    out += [(UP + rise - 2e-9, 0), (UP + rise + 2e-9, vdd)]
    out += [(DOWN + fall - 2e-9, vdd), (DOWN + fall + 2e-9, 0), (16e-6, 0)]
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(out)": pwl(out, TIME), "@iin[current]": pwl(current, TIME)})


@pytest.mark.parametrize("rise, fall", [(250e-9, 120e-9), (120e-9, 250e-9)])
def test_known_delays(tmp_path, rise, fall):
    print(f"rise {rise * 1e9:g} ns, fall {fall * 1e9:g} ns")
    record(tmp_path / "step.dat", rise, fall)
    found = delays(tmp_path / "step.dat")
    assert found["rise_ns"] == pytest.approx(rise * 1e9, abs=0.5)
    assert found["fall_ns"] == pytest.approx(fall * 1e9, abs=0.5)


def test_half_supply_follows_vdd(tmp_path):
    record(tmp_path / "step.dat", 200e-9, 100e-9, vdd=1.08)
    found = delays(tmp_path / "step.dat")
    assert found["rise_ns"] == pytest.approx(200, abs=0.5)
    assert found["fall_ns"] == pytest.approx(100, abs=0.5)


def test_output_ahead_of_input_fails(tmp_path):
    record(tmp_path / "step.dat", -50e-9, 100e-9)
    with pytest.raises(MeasureError, match="already high at the step up"):
        delays(tmp_path / "step.dat")


def test_output_that_never_rises_fails(tmp_path):
    low = [(0, 1.2), (1.198e-6, 1.2), (1.202e-6, 0), (16e-6, 0)]
    write(tmp_path / "step.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(out)": pwl(low, TIME), "@iin[current]": pwl(INPUT, TIME)})
    with pytest.raises(MeasureError, match="already low at the step down"):
        delays(tmp_path / "step.dat")


def test_output_that_never_falls_fails(tmp_path):
    high = [(0, 1.2), (1.198e-6, 1.2), (1.202e-6, 0), (UP + 100e-9, 0), (UP + 104e-9, 1.2), (16e-6, 1.2)]
    write(tmp_path / "step.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(out)": pwl(high, TIME), "@iin[current]": pwl(INPUT, TIME)})
    with pytest.raises(MeasureError, match="never falls"):
        delays(tmp_path / "step.dat")


def test_inverted_input_fails(tmp_path):
    inverted = [(moment, -value) for moment, value in INPUT]
    record(tmp_path / "step.dat", 100e-9, 100e-9, current=inverted)
    with pytest.raises(MeasureError, match="steps down before"):
        delays(tmp_path / "step.dat")


def test_extra_input_edge_fails(tmp_path):
    bounce = INPUT[:-1] + [(13e-6, -2e-6), (13.01e-6, 2e-6), (16e-6, 2e-6)]
    record(tmp_path / "step.dat", 100e-9, 100e-9, current=bounce)
    with pytest.raises(MeasureError, match="2 times upwards"):
        delays(tmp_path / "step.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "step.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks @iin\\[current\\]"):
        delays(tmp_path / "step.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "step.dat", 100e-9, 100e-9)
    text = (tmp_path / "step.dat").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "step.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        delays(tmp_path / "step.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        delays(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "step.dat", {"window": "1u"})
