"""OUT peak after a short power-down pulse, against waveforms with a known answer."""

import pytest

from measure.wake_pulse import figures
from measure.waves import MeasureError
from tests.test_wake_hold import TIME, bump, record
from tests.waveforms import write

PULSE = [(0, 0), (3e-6, 0), (3.001e-6, 1.2), (3.1e-6, 1.2), (3.101e-6, 0)]
HIGH_BEFORE = [(0, 0), (1.5e-6, 0), (1.502e-6, 1.2), (3.01e-6, 1.2), (3.012e-6, 0)]


def test_high_output_before_the_pulse_is_ignored(tmp_path):
    record(tmp_path / "wake_pulse.dat", HIGH_BEFORE, pd=PULSE)
    assert figures(tmp_path / "wake_pulse.dat", {})["out_peak_pct"] == pytest.approx(0, abs=1e-9)


def test_excursion_after_the_release(tmp_path):
    record(tmp_path / "wake_pulse.dat", [*HIGH_BEFORE, *bump(4e-6, 0.3)], pd=PULSE)
    assert figures(tmp_path / "wake_pulse.dat", {})["out_peak_pct"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.12, 0.48), (0.48, 0.12)])
def test_highest_excursion_in_either_order(tmp_path, first, second):
    record(tmp_path / "wake_pulse.dat", [*HIGH_BEFORE, *bump(4e-6, first), *bump(6e-6, second)], pd=PULSE)
    assert figures(tmp_path / "wake_pulse.dat", {})["out_peak_pct"] == pytest.approx(40, abs=0.01)


def test_wake_from_power_down_is_no_pulse(tmp_path):
    record(tmp_path / "wake_pulse.dat", [(0, 0)])
    with pytest.raises(MeasureError, match="not one pulse"):
        figures(tmp_path / "wake_pulse.dat", {})


def test_two_pulses_fail(tmp_path):
    pd = [*PULSE, (3.5e-6, 0), (3.501e-6, 1.2), (3.6e-6, 1.2), (3.601e-6, 0)]
    record(tmp_path / "wake_pulse.dat", HIGH_BEFORE, pd=pd)
    with pytest.raises(MeasureError, match="not one pulse"):
        figures(tmp_path / "wake_pulse.dat", {})


def test_missing_column_fails(tmp_path):
    write(tmp_path / "wake_pulse.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(pd\\)"):
        figures(tmp_path / "wake_pulse.dat", {})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        figures(tmp_path / "absent.dat", {})


def test_options_are_refused(tmp_path):
    record(tmp_path / "wake_pulse.dat", HIGH_BEFORE, pd=PULSE)
    with pytest.raises(MeasureError, match="no options"):
        figures(tmp_path / "wake_pulse.dat", {"width": "100n"})


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "wake_pulse.dat", HIGH_BEFORE, pd=PULSE)
    text = (tmp_path / "wake_pulse.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "wake_pulse.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        figures(tmp_path / "wake_pulse.dat", {})
