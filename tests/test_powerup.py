"""Power-up peaks and wake-up, against waveforms with a known answer."""

import pytest

from measure.powerup import figures, powerup
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 10e-9
TIME = [index * STEP for index in range(int(21e-6 / STEP) + 1)]
RAMP = 10e-6
RELEASE = 15e-6


def record(path, out, vdd=1.2, pd=None, supply=None, time=TIME):
    """Supply ramped from zero over 10 us, PD following it and released at 15 us unless given."""
    supply = supply or [(0, 0), (RAMP, vdd)]
    pd = pd or [(0, 0), (RAMP, vdd), (RELEASE, vdd), (RELEASE + 1e-9, 0)]
    write(path, {"time": time, "v(vdd)": pwl(supply, time), "v(pd)": pwl(pd, time), "v(out)": pwl(out, time)})


def bump(start, height, width=0.2e-6):
    """A triangular excursion of OUT from zero."""
    return [(start, 0), (start + width / 2, height), (start + width, 0)]


def step_up(at, height=1.2):
    """OUT rising from zero to height in 2 ns."""
    return [(at, 0), (at + 2e-9, height)]


def test_quiet_output(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)])
    result = powerup(tmp_path / "powerup.dat")
    assert result["out_peak_ramp_pct"] == pytest.approx(0, abs=1e-9)
    assert result["out_peak_release_pct"] == pytest.approx(0, abs=1e-9)
    assert result["rising_edges"] == 0
    assert "rise_us" not in result


def test_peaks_before_and_after_the_release(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *bump(12e-6, 0.3), *bump(17e-6, 0.12)])
    result = powerup(tmp_path / "powerup.dat")
    assert result["out_peak_ramp_pct"] == pytest.approx(25, abs=0.01)
    assert result["out_peak_release_pct"] == pytest.approx(10, abs=0.01)


def test_share_follows_the_final_supply(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *bump(12e-6, 0.27)], vdd=1.08)
    assert powerup(tmp_path / "powerup.dat")["out_peak_ramp_pct"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.12, 0.48), (0.48, 0.12)])
def test_highest_excursion_in_either_order(tmp_path, first, second):
    record(tmp_path / "powerup.dat", [(0, 0), *bump(16e-6, first), *bump(18e-6, second)])
    assert powerup(tmp_path / "powerup.dat")["out_peak_release_pct"] == pytest.approx(40, abs=0.01)


def test_output_during_the_ramp_is_ignored(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *bump(5e-6, 0.6)])
    assert powerup(tmp_path / "powerup.dat")["out_peak_ramp_pct"] == pytest.approx(0, abs=1e-9)


def test_single_rise_after_the_release(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *step_up(RELEASE + 1.5e-6)])
    result = powerup(tmp_path / "powerup.dat")
    assert result["rise_us"] == pytest.approx(1.5, abs=0.01)
    assert result["rising_edges"] == 1
    assert result["out_peak_ramp_pct"] == pytest.approx(0, abs=1e-9)
    assert result["out_peak_release_pct"] == pytest.approx(100, abs=0.01)


def test_second_rise_is_counted_and_first_is_timed(tmp_path):
    out = [(0, 0), *step_up(RELEASE + 0.4e-6), (RELEASE + 1.5e-6, 1.2), (RELEASE + 1.502e-6, 0), *step_up(RELEASE + 3e-6)]
    record(tmp_path / "powerup.dat", out)
    result = powerup(tmp_path / "powerup.dat")
    assert result["rise_us"] == pytest.approx(0.4, abs=0.01)
    assert result["rising_edges"] == 2


def test_output_high_at_the_release_is_not_timed(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *step_up(12e-6)])
    result = powerup(tmp_path / "powerup.dat")
    assert result["out_peak_ramp_pct"] == pytest.approx(100, abs=0.01)
    assert result["rising_edges"] == 0
    assert "rise_us" not in result


def test_power_down_held_low(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), *bump(18e-6, 0.36)], pd=[(0, 0)])
    assert powerup(tmp_path / "powerup.dat") == {"out_peak_ramp_pct": pytest.approx(30, abs=0.01)}


def test_power_down_held_low_from_the_ramp_end(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0), (4e-6, 0.5), (8e-6, 0.5), (9e-6, 0)], pd=[(0, 0)])
    assert powerup(tmp_path / "powerup.dat")["out_peak_ramp_pct"] == pytest.approx(0, abs=1e-9)


def test_release_inside_the_ramp_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)], pd=[(0, 0), (6e-6, 0.72), (8e-6, 0.96), (8.001e-6, 0)])
    with pytest.raises(MeasureError, match="falls once after the ramp"):
        powerup(tmp_path / "powerup.dat")


def test_second_power_down_fails(tmp_path):
    pd = [(0, 0), (RAMP, 1.2), (RELEASE, 1.2), (RELEASE + 1e-9, 0), (17e-6, 0), (17.001e-6, 1.2)]
    record(tmp_path / "powerup.dat", [(0, 0)], pd=pd)
    with pytest.raises(MeasureError, match="falls once after the ramp"):
        powerup(tmp_path / "powerup.dat")


def test_supply_from_above_zero_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)], supply=[(0, 0.6), (RAMP, 1.2)])
    with pytest.raises(MeasureError, match="not from zero"):
        powerup(tmp_path / "powerup.dat")


def test_supply_that_never_rises_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)], supply=[(0, 0)], pd=[(0, 0)])
    with pytest.raises(MeasureError, match="at or below zero"):
        powerup(tmp_path / "powerup.dat")


def test_supply_that_moves_after_the_ramp_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)], supply=[(0, 0), (RAMP, 1.2), (12e-6, 1.2), (13e-6, 1.1), (14e-6, 1.2)])
    with pytest.raises(MeasureError, match="VDD moves"):
        powerup(tmp_path / "powerup.dat")


def test_short_record_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)], time=TIME[: int(17e-6 / STEP)])
    with pytest.raises(MeasureError, match="after the release"):
        powerup(tmp_path / "powerup.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "powerup.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(pd)": [1.2] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(out\\)"):
        powerup(tmp_path / "powerup.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)])
    text = (tmp_path / "powerup.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "powerup.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        powerup(tmp_path / "powerup.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        powerup(tmp_path / "absent.dat")


def test_options_are_refused(tmp_path):
    record(tmp_path / "powerup.dat", [(0, 0)])
    with pytest.raises(MeasureError, match="no options"):
        figures(tmp_path / "powerup.dat", {"bits": "16"})
