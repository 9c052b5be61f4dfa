"""Threshold readings from synthetic ramps with known crossings."""

import pytest

from measure.thresholds import figures
from measure.waves import MeasureError
from tests.waveforms import pwl, write

IREF = 1e-6
VDD = 1.2
STEP = 50e-9
TIME = [index * STEP for index in range(int(60e-6 / STEP) + 1)]


def ramp(slices):
    """Input current through (time, current) points, with slow stretches between."""
    return pwl(slices, TIME)


def out_edges(edges):
    """OUT stepping between the rails at each (time, rise or fall), 10 ns edges."""
    points, level = [(0, 0.0)], 0.0
    for when, edge in edges:
        points += [(when - 5e-9, level), (when + 5e-9, VDD if edge == "rise" else 0.0)]
        level = points[-1][1]
    return pwl(points, TIME)


def kicked(time, current, edges, size=20e-9):
    """Current with a kick of the given size after each OUT edge, as the switching puts on the IN pin."""
    kicked = list(current)
    for when, _ in edges:
        for index, moment in enumerate(time):
            if 0 <= moment - when < 200e-9:
                kicked[index] += size
    return kicked


# -2 Iref to +2 Iref and back, 10 nA/us from 0.85 to 1.05 Iref and the same negative
INPUT = [(0, -2e-6), (2e-6, -2e-6), (7e-6, 0.85e-6), (27e-6, 1.05e-6), (32e-6, 2e-6),
         (34e-6, 2e-6), (39e-6, -0.85e-6), (59e-6, -1.05e-6), (60e-6, -2e-6)]


def record(path, edges, current=None, out=None):
    current = current or ramp(INPUT)
    write(path, {
        "time": TIME,
        "v(vdd)": [VDD] * len(TIME),
        "v(out)": out or out_edges(edges),
        "i(vsense)": kicked(TIME, current, edges),
    })


def test_thresholds_from_the_input_trend(tmp_path):
    print("Ith+ at 1.03 uA (25 us) and Ith- at -0.98 uA (52 us), each edge kicked by 20 nA")
    edges = [(7e-6 + 18e-6, "rise"), (39e-6 + 13e-6, "fall")]
    record(tmp_path / "thresholds.dat", edges)
    result = figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})
    assert result["ith_pos_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["ith_neg_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_iref_scales_the_errors(tmp_path):
    print("the same crossings against Iref = 0.5 uA read as +106 % and +96 %")
    edges = [(25e-6, "rise"), (52e-6, "fall")]
    record(tmp_path / "thresholds.dat", edges)
    result = figures(tmp_path / "thresholds.dat", {"iref": "0.5e-6"})
    assert result["ith_pos_error_pct"] == pytest.approx(106.0, abs=0.02)
    assert result["ith_neg_error_pct"] == pytest.approx(96.0, abs=0.02)


def test_iref_from_the_environment(tmp_path, monkeypatch):
    print("Iref taken from SIGNOFF_IREF")
    monkeypatch.setenv("SIGNOFF_IREF", "1e-06")
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (52e-6, "fall")])
    assert figures(tmp_path / "thresholds.dat", {})["ith_pos_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_wrong_side_of_zero_reads_far_off(tmp_path):
    print("OUT falls at +0.9 uA, which must not pass as |Ith-| = 0.9 uA")
    current = ramp([(0, -2e-6), (2e-6, -2e-6), (7e-6, 0.85e-6), (27e-6, 1.05e-6), (32e-6, 2e-6),
                    (34e-6, 2e-6), (39e-6, 0.95e-6), (59e-6, 0.75e-6), (60e-6, -2e-6)])
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (44e-6, "fall")], current)
    result = figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})
    assert result["ith_neg_error_pct"] == pytest.approx(-190.0, abs=0.1)


def test_swapped_edges_fail(tmp_path):
    print("OUT falls first, so the output sense is inverted")
    out = [VDD - value for value in out_edges([(25e-6, "rise"), (52e-6, "fall")])]
    record(tmp_path / "thresholds.dat", [(25e-6, "fall"), (52e-6, "rise")], out=out)
    with pytest.raises(MeasureError, match="starts high"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_missing_edge_fails(tmp_path):
    print("OUT rises and never falls")
    record(tmp_path / "thresholds.dat", [(25e-6, "rise")])
    with pytest.raises(MeasureError, match="not \\['rise', 'fall'\\]"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_extra_edge_fails(tmp_path):
    print("OUT chatters at Ith+")
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (25.5e-6, "fall"), (26e-6, "rise"), (52e-6, "fall")])
    with pytest.raises(MeasureError, match="rise', 'fall', 'rise', 'fall"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_edge_too_early_to_read_fails(tmp_path):
    print("OUT rises 1 us into the record, before the input has a trend")
    record(tmp_path / "thresholds.dat", [(1e-6, "rise"), (52e-6, "fall")])
    with pytest.raises(MeasureError, match="outside the record"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_missing_iref_fails(tmp_path, monkeypatch):
    print("no iref option and no SIGNOFF_IREF")
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (52e-6, "fall")])
    with pytest.raises(MeasureError, match="Iref is unknown"):
        figures(tmp_path / "thresholds.dat", {})


@pytest.mark.parametrize("text", ["one", "0", "-1e-6"])
def test_bad_iref_fails(tmp_path, text):
    print(f"iref={text}")
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (52e-6, "fall")])
    with pytest.raises(MeasureError, match="Iref"):
        figures(tmp_path / "thresholds.dat", {"iref": text})


def test_unknown_option_fails(tmp_path):
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (52e-6, "fall")])
    with pytest.raises(MeasureError, match="only iref"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF), "bits": "16"})


def test_missing_column_fails(tmp_path):
    print("record without i(vsense)")
    write(tmp_path / "thresholds.dat", {"time": TIME[:10], "v(vdd)": [VDD] * 10, "v(out)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks i\\(vsense\\)"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "thresholds.dat", [(25e-6, "rise"), (52e-6, "fall")])
    lines = (tmp_path / "thresholds.dat").read_text().split("\n")
    lines[200] = lines[200][: len(lines[200]) // 2]
    (tmp_path / "thresholds.dat").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="line 201"):
        figures(tmp_path / "thresholds.dat", {"iref": str(IREF)})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        figures(tmp_path / "absent.dat", {"iref": str(IREF)})
