"""Decision time from rest against waveforms with a known answer"""

import pytest

from measure.decision import decision, figures
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 2e-9
TIME = [index * STEP for index in range(int(10e-6 / STEP) + 1)]
IREF = 1e-6
EDGE = 6.005e-6


def source(level):
    """Set the other state at 2 Iref, rest at zero from 3 us, step to level Iref at 6 us with a 10 ns edge."""
    set_to = -2 * IREF if level > 0 else 2 * IREF
    return [(0, 0), (1e-6, 0), (1.01e-6, set_to), (3e-6, set_to), (3.01e-6, 0), (6e-6, 0), (6.01e-6, level * IREF), (10e-6, level * IREF)]


def record(path, level, delay, vdd=1.2, current=None):
    """OUT settles in the state that the set phase gives, then passes VDD/2 delay after the input edge, with 4 ns edges."""
    start, end = (0, vdd) if level > 0 else (vdd, 0)
    out = [(0, start), (EDGE + delay - 2e-9, start), (EDGE + delay + 2e-9, end), (10e-6, end)]
    waves = {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(out)": pwl(out, TIME),
             "@iin[current]": pwl(current or source(level), TIME)}
    write(path, waves)


@pytest.mark.parametrize("level, delay", [(1.1, 740e-9), (1.1, 370e-9), (-1.1, 820e-9), (-3, 150e-9)])
def test_known_delay(tmp_path, level, delay):
    print(f"level {level:+g} Iref, decision after {delay * 1e9:g} ns")
    record(tmp_path / "decision.dat", level, delay)
    assert decision(tmp_path / "decision.dat")["time_ns"] == pytest.approx(delay * 1e9, abs=1)


def test_half_supply_follows_vdd(tmp_path):
    print("OUT passes 0.54 V at 1.08 V")
    record(tmp_path / "decision.dat", 1.1, 500e-9, vdd=1.08)
    assert decision(tmp_path / "decision.dat")["time_ns"] == pytest.approx(500, abs=1)


def test_output_already_in_the_new_state_fails(tmp_path):
    print("OUT high before a rising step")
    high = [(0, 1.2), (10e-6, 1.2)]
    write(tmp_path / "decision.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(out)": pwl(high, TIME),
                                      "@iin[current]": pwl(source(1.1), TIME)})
    with pytest.raises(MeasureError, match="already high"):
        decision(tmp_path / "decision.dat")


def test_output_that_never_falls_fails(tmp_path):
    print("OUT stays high after a falling step")
    high = [(0, 1.2), (10e-6, 1.2)]
    write(tmp_path / "decision.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(out)": pwl(high, TIME),
                                      "@iin[current]": pwl(source(-1.1), TIME)})
    with pytest.raises(MeasureError, match="never falls"):
        decision(tmp_path / "decision.dat")


def test_input_back_at_zero_fails(tmp_path):
    print("input returns to zero at the end")
    record(tmp_path / "decision.dat", 1.1, 300e-9, current=source(1.1)[:-1] + [(9e-6, 1.1e-6), (9.01e-6, 0), (10e-6, 0)])
    with pytest.raises(MeasureError, match="ends at zero"):
        decision(tmp_path / "decision.dat")


def test_two_steps_fail(tmp_path):
    print("input steps to the level twice")
    twice = source(1.1)[:-1] + [(7e-6, 1.1e-6), (7.01e-6, 0), (8e-6, 0), (8.01e-6, 1.1e-6), (10e-6, 1.1e-6)]
    record(tmp_path / "decision.dat", 1.1, 300e-9, current=twice)
    with pytest.raises(MeasureError, match="2 times"):
        decision(tmp_path / "decision.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "decision.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks @iin\\[current\\]"):
        decision(tmp_path / "decision.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "decision.dat", 1.1, 300e-9)
    text = (tmp_path / "decision.dat").read_text().split("\n")
    text[700] = text[700].replace("e", "x", 1)
    (tmp_path / "decision.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        decision(tmp_path / "decision.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        decision(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "decision.dat", {"level": "1.1"})
