"""Output block delays against waveforms with a known answer"""

import pytest

from measure.output import delays
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 1e-9
TIME = [index * STEP for index in range(int(5e-6 / STEP) + 1)]
VDD = 1.2
UP, DOWN = 3e-6, 4e-6
EDGE = 10e-9


def buf_crossing(start, rising):
    """Time at which a 10 ns edge between 0.5 V and VDD passes VDD/2."""
    share = (VDD / 2 - 0.5) / (VDD - 0.5)
    return start + EDGE * (share if rising else 1 - share)


def record(path, rise, fall, hold_low=1e-6, columns=None):
    """BUF from 0.5 V to VDD and back, and OUT passing VDD/2 rise and fall after BUF does, with 2 ns edges."""
    buf = [(0, 0.5), (UP, 0.5), (UP + EDGE, VDD), (DOWN, VDD), (DOWN + EDGE, 0.5), (5e-6, 0.5)]
    up = buf_crossing(UP, True) + rise
    down = buf_crossing(DOWN, False) + fall
    out = [(0, 0), (up - 1e-9, 0), (up + 1e-9, VDD), (down - 1e-9, VDD), (down + 1e-9, 0), (5e-6, 0)]
    hold = [(0, VDD), (hold_low - 1e-9, VDD), (hold_low + 1e-9, 0), (5e-6, 0)]
    waves = {"time": TIME, "v(vdd)": [VDD] * len(TIME), "v(buf)": pwl(buf, TIME),
             "v(out)": pwl(out, TIME), "v(hold)": pwl(hold, TIME)}
    if columns:
        waves = {name: waves[name] for name in columns}
    write(path, waves)


@pytest.mark.parametrize("rise, fall", [(7e-9, -2e-9), (30e-9, 12e-9), (3e-9, 25e-9)])
def test_known_delays(tmp_path, rise, fall):
    print(f"rise {rise * 1e9:g} ns, fall {fall * 1e9:g} ns")
    record(tmp_path / "output.dat", rise, fall)
    found = delays(tmp_path / "output.dat")
    assert found["rise_ns"] == pytest.approx(rise * 1e9, abs=0.2)
    assert found["fall_ns"] == pytest.approx(fall * 1e9, abs=0.2)
    assert found["delay_ns"] == pytest.approx(max(rise, fall) * 1e9, abs=0.2)


def test_hold_not_released_fails(tmp_path):
    record(tmp_path / "output.dat", 7e-9, 5e-9, hold_low=3.2e-6)
    with pytest.raises(MeasureError):
        delays(tmp_path / "output.dat")


def test_out_that_never_moves_fails(tmp_path):
    record(tmp_path / "output.dat", 7e-9, 5e-9)
    text = (tmp_path / "output.dat").read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    with open(tmp_path / "output.dat", "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            row[3] = "0"
            handle.write(" " + " ".join(row) + "\n")
    with pytest.raises(MeasureError):
        delays(tmp_path / "output.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        delays(tmp_path / "output.dat")


def test_missing_column_fails(tmp_path):
    record(tmp_path / "output.dat", 7e-9, 5e-9, columns=["time", "v(vdd)", "v(buf)", "v(out)"])
    with pytest.raises(MeasureError):
        delays(tmp_path / "output.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "output.dat").write_text("time v(vdd) v(buf) v(out) v(hold)\n0 1.2 0.5 low 1.2\n1e-9 1.2 0.5 0 1.2\n")
    with pytest.raises(MeasureError):
        delays(tmp_path / "output.dat")
