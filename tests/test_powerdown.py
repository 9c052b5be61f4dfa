"""Power-down leakage against waveforms with a known answer"""

import pytest

from measure.powerdown import figures, leakage
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 10e-9
TIME = [index * STEP for index in range(int(40e-6 / STEP) + 1)]


def record(path, supply, vdd=1.32, pd=None, time=TIME):
    """PD high throughout unless given; supply is a list of (time, VDD current drawn) points."""
    if pd is None:
        pd = [(0, vdd), (time[-1], vdd)]
    drawn = [(moment, -current) for moment, current in supply]
    write(path, {"time": time, "v(vdd)": [vdd] * len(time), "v(pd)": pwl(pd, time), "i(vdd)": pwl(drawn, time)})


def test_settled_leakage(tmp_path):
    print("200 nA decaying to 25 nA by 10 us")
    record(tmp_path / "powerdown.dat", [(0, 200e-9), (10e-6, 25e-9), (40e-6, 25e-9)])
    assert leakage(tmp_path / "powerdown.dat")["idd_na"] == pytest.approx(25, rel=1e-6)


def test_leakage_in_nanoamps(tmp_path):
    record(tmp_path / "powerdown.dat", [(0, 119e-9), (40e-6, 119e-9)])
    assert leakage(tmp_path / "powerdown.dat")["idd_na"] == pytest.approx(119, rel=1e-6)


@pytest.mark.parametrize("first, second", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_drift_fails(tmp_path, first, second):
    record(tmp_path / "powerdown.dat", [(0, first), (35e-6, first), (40e-6, second)])
    with pytest.raises(MeasureError, match="still drifts"):
        leakage(tmp_path / "powerdown.dat")


def test_pd_low_in_window_fails(tmp_path):
    record(tmp_path / "powerdown.dat", [(0, 25e-9), (40e-6, 25e-9)], pd=[(0, 1.32), (37e-6, 1.32), (37.001e-6, 0), (40e-6, 0)])
    with pytest.raises(MeasureError, match="PD is not held high"):
        leakage(tmp_path / "powerdown.dat")


def test_short_record_fails(tmp_path):
    short = [index * STEP for index in range(300)]
    record(tmp_path / "powerdown.dat", [(0, 25e-9), (short[-1], 25e-9)], time=short)
    with pytest.raises(MeasureError, match="shorter than"):
        leakage(tmp_path / "powerdown.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "powerdown.dat", {"time": TIME[:10], "v(vdd)": [1.32] * 10, "v(pd)": [1.32] * 10})
    with pytest.raises(MeasureError, match="lacks i\\(vdd\\)"):
        leakage(tmp_path / "powerdown.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "powerdown.dat", [(0, 25e-9), (40e-6, 25e-9)])
    text = (tmp_path / "powerdown.dat").read_text().split("\n")
    text[3900] = text[3900].replace("e", "x", 1)
    (tmp_path / "powerdown.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        leakage(tmp_path / "powerdown.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        leakage(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "powerdown.dat", {"window": "1u"})
