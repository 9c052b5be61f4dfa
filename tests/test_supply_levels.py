"""Supply current at the input's levels against waveforms with a known answer"""

import pytest

from measure.supply_levels import figures, level_currents
from measure.waves import MeasureError
from tests.waveforms import pwl, write

STEP = 5e-9
TIME = [index * STEP for index in range(int(33e-6 / STEP) + 1)]
EDGES = [1e-6, 9e-6, 17e-6, 25e-6]
INPUT = [(0, 0), (1e-6, 0), (1.01e-6, -2e-6), (9e-6, -2e-6), (9.01e-6, 0), (17e-6, 0),
         (17.01e-6, 2e-6), (25e-6, 2e-6), (25.01e-6, 0), (33e-6, 0)]
OUT = [(0, 1.2), (1.1e-6, 1.2), (1.104e-6, 0), (17.1e-6, 0), (17.104e-6, 1.2), (33e-6, 1.2)]


def held(levels, spike):
    """Each level from 1 us after its edge to the next edge, and spike from each edge for 1 us."""
    points = [(0, levels[-1])]
    for edge, level, following in zip(EDGES, levels, EDGES[1:] + [33e-6]):
        points += [(edge, points[-1][1]), (edge + 0.01e-6, spike), (edge + 1e-6, spike), (edge + 1.01e-6, level), (following, level)]
    return points


def record(path, supply, leaving, current=INPUT, out=OUT, vdd=1.2):
    """VDD draws supply[level] amps, and leaving[level] amps leave through IN, at -2 Iref, zero, +2 Iref and zero."""
    write(path, {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(out)": pwl(out, TIME),
                 "i(vdd)": pwl(held([-value for value in supply], -20e-6), TIME),
                 "i(vsense)": pwl(held([-value for value in leaving], 0), TIME),
                 "@iin[current]": pwl(current, TIME)})


@pytest.mark.parametrize("zero_low, zero_high", [(9.8e-6, 8.9e-6), (8.9e-6, 9.8e-6)])
def test_known_levels(tmp_path, zero_low, zero_high):
    print(f"zero input: OUT low {zero_low * 1e6:g} uA, OUT high {zero_high * 1e6:g} uA")
    record(tmp_path / "supply_levels.dat", [13e-6, zero_low, 7.3e-6, zero_high], [2e-6, 0, -2e-6, 0])
    found = level_currents(tmp_path / "supply_levels.dat")
    assert found["idd_neg_ua"] == pytest.approx(13, rel=1e-6)
    assert found["input_neg_ua"] == pytest.approx(2, rel=1e-6)
    assert found["own_neg_ua"] == pytest.approx(11, rel=1e-6)
    assert found["idd_zero_low_ua"] == pytest.approx(zero_low * 1e6, rel=1e-6)
    assert found["idd_zero_high_ua"] == pytest.approx(zero_high * 1e6, rel=1e-6)
    assert found["idd_zero_ua"] == pytest.approx(9.8, rel=1e-6)
    assert found["own_zero_ua"] == pytest.approx(9.8, rel=1e-6)
    assert found["idd_pos_ua"] == pytest.approx(7.3, rel=1e-6)
    assert found["own_pos_ua"] == pytest.approx(7.3, rel=1e-6)


def test_output_high_at_negative_input_fails(tmp_path):
    high = [(0, 1.2), (33e-6, 1.2)]
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0], out=high)
    with pytest.raises(MeasureError, match="OUT is high with the input negative"):
        level_currents(tmp_path / "supply_levels.dat")


def test_output_moving_in_window_fails(tmp_path):
    late = OUT[:-1] + [(32e-6, 1.2), (32.004e-6, 0), (33e-6, 0)]
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0], out=late)
    with pytest.raises(MeasureError, match="not held at a rail"):
        level_currents(tmp_path / "supply_levels.dat")


def test_input_entering_at_negative_level_fails(tmp_path):
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [-2e-6, 0, -2e-6, 0])
    with pytest.raises(MeasureError, match="enters IN with the input negative"):
        level_currents(tmp_path / "supply_levels.dat")


def test_input_leaving_at_positive_level_fails(tmp_path):
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, 2e-6, 0])
    with pytest.raises(MeasureError, match="leaves IN with the input positive"):
        level_currents(tmp_path / "supply_levels.dat")


def test_short_level_fails(tmp_path):
    short = INPUT[:2] + [(1.01e-6, -2e-6), (4e-6, -2e-6)] + INPUT[4:]
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0], current=short)
    with pytest.raises(MeasureError, match="holds negative for only"):
        level_currents(tmp_path / "supply_levels.dat")


def test_input_moving_in_window_fails(tmp_path):
    dip = INPUT[:3] + [(8e-6, -2e-6), (8.01e-6, -1e-6), (8.2e-6, -1e-6), (8.21e-6, -2e-6)] + INPUT[3:]
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0], current=dip)
    with pytest.raises(MeasureError, match="the input moves"):
        level_currents(tmp_path / "supply_levels.dat")


def test_missing_level_fails(tmp_path):
    negative_only = INPUT[:6] + [(33e-6, 0)]
    low = OUT[:3] + [(33e-6, 0)]
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0], current=negative_only, out=low)
    with pytest.raises(MeasureError, match="no window with the input positive and OUT high"):
        level_currents(tmp_path / "supply_levels.dat")


def test_missing_column_fails(tmp_path):
    write(tmp_path / "supply_levels.dat", {"time": TIME[:10], "v(vdd)": [1.2] * 10, "v(out)": [0.0] * 10,
                                           "i(vdd)": [0.0] * 10, "@iin[current]": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks i\\(vsense\\)"):
        level_currents(tmp_path / "supply_levels.dat")


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "supply_levels.dat", [13e-6, 9.8e-6, 7.3e-6, 8.9e-6], [2e-6, 0, -2e-6, 0])
    text = (tmp_path / "supply_levels.dat").read_text().split("\n")
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "supply_levels.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        level_currents(tmp_path / "supply_levels.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        level_currents(tmp_path / "absent.dat")


def test_unknown_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="takes no options"):
        figures(tmp_path / "supply_levels.dat", {"window": "1u"})
