"""Overload recovery against waveforms with a known answer"""

import pytest

from measure.overload import figures, recovery
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 2e-9
TIME = [index * STEP for index in range(int(21e-6 / STEP) + 1)]
UP, DOWN = 6.0075e-6, 16.0075e-6


def drive(overload=6e-6):
    """The deck's input: zero, -overload, +2 uA, +overload, -2 uA, with 10 ns edges."""
    return [(0, 0), (1e-6, 0), (1.01e-6, -overload), (6e-6, -overload), (6.01e-6, 2e-6), (11e-6, 2e-6),
            (11.01e-6, overload), (16e-6, overload), (16.01e-6, -2e-6), (21e-6, -2e-6)]


def record(path, up, down, pin, vdd=1.2, current=None):
    """Input edges pass zero at UP and DOWN. OUT falls at 1.2 us, then passes VDD/2 up after the step up and down after the step down, with 4 ns edges."""
    out = [(0, vdd), (1.198e-6, vdd), (1.202e-6, 0)]
    out += [(UP + up - 2e-9, 0), (UP + up + 2e-9, vdd)]
    out += [(DOWN + down - 2e-9, vdd), (DOWN + down + 2e-9, 0), (21e-6, 0)]
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(out)": pwl(out, TIME), "v(in)": pwl(pin, TIME),
                 "@iin[current]": pwl(current or drive(), TIME)})


def settle(low, high):
    """IN from 0.35 V down to low under the negative overload and up to high under the positive one."""
    return [(0, 0.35), (1e-6, 0.35), (3e-6, low), (6e-6, low), (6.5e-6, 0.40), (11e-6, 0.40),
            (13e-6, high), (16e-6, high), (16.5e-6, 0.30), (21e-6, 0.30)]


@pytest.mark.parametrize("up, down", [(329e-9, 140e-9), (140e-9, 329e-9)])
def test_known_recovery(tmp_path, up, down):
    print(f"recovery up {up * 1e9:g} ns, down {down * 1e9:g} ns")
    record(tmp_path / "overload.dat", up, down, settle(-0.43, 0.52))
    found = recovery(tmp_path / "overload.dat")
    assert found["recovery_up_ns"] == pytest.approx(up * 1e9, abs=0.5)
    assert found["recovery_down_ns"] == pytest.approx(down * 1e9, abs=0.5)
    assert found["in_low_v"] == pytest.approx(-0.43, abs=1e-9)
    assert found["in_high_v"] == pytest.approx(0.52, abs=1e-9)


@pytest.mark.parametrize("dip, peak", [((2e-6, -0.45), (15e-6, 0.60)), ((5.5e-6, -0.45), (12e-6, 0.60))])
def test_extremes_anywhere_in_the_overload(tmp_path, dip, peak):
    print(f"IN dips at {dip[0] * 1e6:g} us and peaks at {peak[0] * 1e6:g} us")
    pin = sorted(settle(-0.2, 0.5) + [dip, peak])
    record(tmp_path / "overload.dat", 200e-9, 200e-9, pin)
    found = recovery(tmp_path / "overload.dat")
    assert found["in_low_v"] == pytest.approx(-0.45, abs=1e-9)
    assert found["in_high_v"] == pytest.approx(0.60, abs=1e-9)


def test_extremes_outside_the_overload_are_ignored(tmp_path):
    pin = sorted(settle(-0.1, 0.5) + [(8e-6, -0.6), (18e-6, 0.9)])
    record(tmp_path / "overload.dat", 200e-9, 200e-9, pin)
    found = recovery(tmp_path / "overload.dat")
    assert found["in_low_v"] == pytest.approx(-0.1, abs=1e-9)
    assert found["in_high_v"] == pytest.approx(0.5, abs=1e-9)


def test_half_supply_follows_vdd(tmp_path):
    record(tmp_path / "overload.dat", 250e-9, 120e-9, settle(-0.2, 0.5), vdd=1.08)
    found = recovery(tmp_path / "overload.dat")
    assert found["recovery_up_ns"] == pytest.approx(250, abs=0.5)
    assert found["recovery_down_ns"] == pytest.approx(120, abs=0.5)


def test_step_without_overload_fails(tmp_path):
    plain = [(0, 0), (1e-6, 0), (1.01e-6, -6e-6), (4e-6, -6e-6), (4.01e-6, -2e-6), (6e-6, -2e-6)] + drive()[4:]
    record(tmp_path / "overload.dat", 200e-9, 200e-9, settle(-0.2, 0.5), current=plain)
    with pytest.raises(MeasureError, match="does not ramp straight"):
        recovery(tmp_path / "overload.dat")


def test_swapped_sign_fails(tmp_path):
    inverted = [(moment, -value) for moment, value in drive()]
    record(tmp_path / "overload.dat", 200e-9, 200e-9, settle(-0.2, 0.5), current=inverted)
    with pytest.raises(MeasureError, match="steps down before"):
        recovery(tmp_path / "overload.dat")


def test_output_that_never_rises_fails(tmp_path):
    low = [(0, 1.2), (1.198e-6, 1.2), (1.202e-6, 0), (21e-6, 0)]
    write(tmp_path / "overload.dat", {"time": TIME, "v(vdd)": [1.2] * len(TIME), "v(out)": pwl(low, TIME),
                                      "v(in)": pwl(settle(-0.2, 0.5), TIME), "@iin[current]": pwl(drive(), TIME)})
    with pytest.raises(MeasureError, match="already low at the step down"):
        recovery(tmp_path / "overload.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "overload.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10, "@iin[current]": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks v\\(in\\)"):
        recovery(tmp_path / "overload.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "overload.dat", 200e-9, 200e-9, settle(-0.2, 0.5))
    text = (tmp_path / "overload.dat").read_text().split("\n")
    text[700] = text[700].replace("e", "x", 1)
    (tmp_path / "overload.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        recovery(tmp_path / "overload.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        recovery(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "overload.dat", {"iover": "6u"})
