"""Wake-up delay and rising edges, against waveforms with a known answer."""

import pytest

from measure.wake_rise import figures, rise
from measure.waves import MeasureError
from tests.test_wake_hold import RELEASE, STEP, TIME, record
from tests.waveforms import write


def step_up(at, height=1.2):
    """OUT rising from zero to height in 2 ns."""
    return [(at, 0), (at + 2e-9, height)]


def test_single_rise(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1.5e-6)])
    result = rise(tmp_path / "wake_rise.dat")
    assert result["rise_us"] == pytest.approx(1.5, abs=0.01)
    assert result["rising_edges"] == 1


def test_second_rise_is_counted_and_first_is_timed(tmp_path):
    out = [(0, 0), *step_up(RELEASE + 0.4e-6), (RELEASE + 1.5e-6, 1.2), (RELEASE + 1.502e-6, 0), *step_up(RELEASE + 3e-6)]
    record(tmp_path / "wake_rise.dat", out)
    result = rise(tmp_path / "wake_rise.dat")
    assert result["rise_us"] == pytest.approx(0.4, abs=0.01)
    assert result["rising_edges"] == 2


def test_rise_in_power_down_is_ignored(tmp_path):
    out = [(0, 0), *step_up(0.3e-6), (0.6e-6, 1.2), (0.602e-6, 0), *step_up(RELEASE + 2e-6)]
    record(tmp_path / "wake_rise.dat", out)
    result = rise(tmp_path / "wake_rise.dat")
    assert result["rise_us"] == pytest.approx(2, abs=0.01)
    assert result["rising_edges"] == 1


def test_half_supply_sets_the_level(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1e-6, height=0.57)], vdd=1.08)
    assert rise(tmp_path / "wake_rise.dat")["rising_edges"] == 1

    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1e-6, height=0.57)], vdd=1.2)
    with pytest.raises(MeasureError, match="never rises"):
        rise(tmp_path / "wake_rise.dat")


def test_output_that_stays_low_fails(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0)])
    with pytest.raises(MeasureError, match="never rises"):
        rise(tmp_path / "wake_rise.dat")


def test_output_high_at_the_release_fails(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 1.2), (RELEASE + 0.5e-6, 1.2), (RELEASE + 0.502e-6, 0), *step_up(RELEASE + 1e-6)])
    with pytest.raises(MeasureError, match="already high"):
        rise(tmp_path / "wake_rise.dat")


def test_power_down_that_never_ends_fails(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(2e-6)], pd=[(0, 1.2)])
    with pytest.raises(MeasureError, match="fall once"):
        rise(tmp_path / "wake_rise.dat")


def test_short_record_fails(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1e-6)], time=TIME[: int(3e-6 / STEP)])
    with pytest.raises(MeasureError, match="record ends"):
        rise(tmp_path / "wake_rise.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "wake_rise.dat", {"time": TIME[:10], "v(pd)": [1.2] * 10, "v(out)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(vdd\\)"):
        rise(tmp_path / "wake_rise.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1e-6)])
    text = (tmp_path / "wake_rise.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "wake_rise.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        rise(tmp_path / "wake_rise.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        rise(tmp_path / "absent.dat")


def test_options_are_refused(tmp_path):
    record(tmp_path / "wake_rise.dat", [(0, 0), *step_up(RELEASE + 1e-6)])
    with pytest.raises(MeasureError, match="no options"):
        figures(tmp_path / "wake_rise.dat", {"iwake": "2e-6"})
