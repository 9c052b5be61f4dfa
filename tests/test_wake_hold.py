"""OUT peak after a wake-up release, against waveforms with a known answer."""

import pytest

from measure.wake_hold import figures, out_peak_pct
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 10e-9
TIME = [index * STEP for index in range(int(8e-6 / STEP) + 1)]
RELEASE = 1e-6


def record(path, out, vdd=1.2, pd=None, time=TIME):
    """PD high until the release at 1 us unless given, OUT through (time, volts) points."""
    pd = pd or [(0, vdd), (RELEASE, vdd), (RELEASE + 1e-9, 0)]
    write(path, {"time": time, "v(vdd)": [vdd] * len(time), "v(pd)": pwl(pd, time), "v(out)": pwl(out, time)})


def bump(start, height, width=0.2e-6):
    """A triangular excursion of OUT from zero."""
    return [(start, 0), (start + width / 2, height), (start + width, 0)]


def test_quiet_output(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)])
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(0, abs=1e-9)


def test_excursion_as_share_of_supply(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0), *bump(2e-6, 0.3)])
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(25, abs=0.01)


def test_share_follows_the_supply(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0), *bump(2e-6, 0.27)], vdd=1.08)
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.12, 0.48), (0.48, 0.12)])
def test_highest_excursion_in_either_order(tmp_path, first, second):
    record(tmp_path / "wake_hold.dat", [(0, 0), *bump(2e-6, first), *bump(4e-6, second)])
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(40, abs=0.01)


def test_output_before_the_release_is_ignored(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 1.2), (0.8e-6, 1.2), (0.81e-6, 0)])
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(0, abs=1e-9)


def test_output_high_at_the_release_counts(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 1.2), (RELEASE + 30e-9, 1.2), (RELEASE + 50e-9, 0)])
    assert out_peak_pct(tmp_path / "wake_hold.dat")["out_peak_pct"] == pytest.approx(100, abs=0.5)


def test_power_down_that_never_ends_fails(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)], pd=[(0, 1.2)])
    with pytest.raises(MeasureError, match="fall once"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_start_outside_power_down_fails(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)], pd=[(0, 0), (0.5e-6, 0), (0.501e-6, 1.2), (RELEASE, 1.2), (RELEASE + 1e-9, 0)])
    with pytest.raises(MeasureError, match="start high"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_short_record_fails(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)], time=TIME[: int(3e-6 / STEP)])
    with pytest.raises(MeasureError, match="record ends"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_moving_supply_fails(tmp_path):
    write(tmp_path / "wake_hold.dat", {"time": TIME, "v(vdd)": pwl([(0, 1.2), (8e-6, 1.08)], TIME), "v(pd)": pwl([(0, 1.2), (RELEASE, 1.2), (RELEASE + 1e-9, 0)], TIME), "v(out)": [0.0] * len(TIME)})
    with pytest.raises(MeasureError, match="VDD moves"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_dead_supply_fails(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)], vdd=0.0, pd=[(0, 0)])
    with pytest.raises(MeasureError, match="VDD never rises"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "wake_hold.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(pd)": [1.2] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(out\\)"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)])
    text = (tmp_path / "wake_hold.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "wake_hold.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        out_peak_pct(tmp_path / "wake_hold.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        out_peak_pct(tmp_path / "absent.dat")


def test_options_are_refused(tmp_path):
    record(tmp_path / "wake_hold.dat", [(0, 0)])
    with pytest.raises(MeasureError, match="no options"):
        figures(tmp_path / "wake_hold.dat", {"bits": "16"})
