"""Ramp lag against DC sweeps with known crossings."""

import pytest

from measure.ramp_lag import figures
from measure.waves import MeasureError
from tests.test_thresholds import kicked
from tests.waveforms import pwl, write

IREF = 1e-6
VDD = 1.2
STEP = 50e-9
TIME = [index * STEP for index in range(int(126e-6 / STEP) + 1)]

# two cycles, 10 nA/us from 0.85 to 1.05 Iref and the same negative
INPUT = [(0, -2e-6), (2e-6, -2e-6), (7e-6, 0.85e-6), (27e-6, 1.05e-6), (32e-6, 2e-6),
         (34e-6, 2e-6), (39e-6, -0.85e-6), (59e-6, -1.05e-6), (64e-6, -2e-6),
         (66e-6, -2e-6), (71e-6, 0.85e-6), (91e-6, 1.05e-6), (96e-6, 2e-6),
         (98e-6, 2e-6), (103e-6, -0.85e-6), (123e-6, -1.05e-6), (126e-6, -2e-6)]

# start of each slow stretch
STARTS = {0: 7e-6, 1: 39e-6, 2: 71e-6, 3: 103e-6}


def edge_time(order, current):
    """Time at which crossing number order of the ramp reaches current."""
    level = 0.85e-6 if order in (0, 2) else -0.85e-6
    return STARTS[order] + abs(current - level) / 10e-9 * 1e-6


def record(folder, ramp_crossings, pos_dc=1.010e-6, neg_dc=-1.015e-6, sweep_step=1e-9):
    """Ramp with OUT edges at the given input currents, and DC sweeps that jump at pos_dc and neg_dc."""
    edges = [(edge_time(order, current), "rise" if order in (0, 2) else "fall")
             for order, current in enumerate(ramp_crossings)]
    points, level = [(0, 0.0)], 0.0
    for when, edge in edges:
        points += [(when - 5e-9, level), (when + 5e-9, VDD if edge == "rise" else 0.0)]
        level = points[-1][1]
    write(folder / "ramp_lag.dat", {
        "time": TIME,
        "v(vdd)": [VDD] * len(TIME),
        "v(out)": pwl(points, TIME),
        "i(vsense)": kicked(TIME, pwl(INPUT, TIME), edges),
    })

    # sweeps straddle each jump by half a step
    half = 2000
    up = [pos_dc + (index - half - 0.5) * sweep_step for index in range(2 * half + 1)]
    down = [neg_dc - (index - half - 0.5) * sweep_step for index in range(2 * half + 1)]
    sweep(folder / "ramp_lag_up.dat", up, [VDD if value > pos_dc else 0.0 for value in up])
    sweep(folder / "ramp_lag_down.dat", down, [VDD if value > neg_dc else 0.0 for value in down])


def sweep(path, current, out):
    write(path, {"point": list(range(len(current))), "v(vdd)": [VDD] * len(current), "v(out)": out, "i(vsense)": current})


def test_largest_lag_last(tmp_path):
    print("lags 20, 15, 10 and 25 nA, so 2.5 % of 1 uA")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    result = figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})
    assert result["lag_pct"] == pytest.approx(2.5, abs=0.01)
    assert result["ith_pos_dc_ua"] == pytest.approx(1.010, abs=1e-4)
    assert result["ith_neg_dc_ua"] == pytest.approx(-1.015, abs=1e-4)
    assert result["ith_pos_ramp1_ua"] == pytest.approx(1.030, abs=1e-4)
    assert result["ith_neg_ramp1_ua"] == pytest.approx(-1.030, abs=1e-4)
    assert result["ith_pos_ramp2_ua"] == pytest.approx(1.020, abs=1e-4)
    assert result["ith_neg_ramp2_ua"] == pytest.approx(-1.040, abs=1e-4)


def test_largest_lag_first(tmp_path):
    print("lags 40, 15, 10 and 5 nA, so 4 % of 1 uA")
    record(tmp_path, [1.050e-6, -1.030e-6, 1.020e-6, -1.020e-6])
    assert figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})["lag_pct"] == pytest.approx(4.0, abs=0.01)


def test_lead_counts_as_lag(tmp_path):
    print("a ramp that switches 30 nA ahead of the sweep lags by 30 nA too")
    record(tmp_path, [1.015e-6, -0.985e-6, 1.012e-6, -1.018e-6])
    assert figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})["lag_pct"] == pytest.approx(3.0, abs=0.01)


def test_iref_scales_the_lag(tmp_path, monkeypatch):
    print("the same 25 nA against SIGNOFF_IREF = 4 uA is 0.625 %")
    monkeypatch.setenv("SIGNOFF_IREF", "4e-6")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    assert figures(str(tmp_path / "ramp_lag.dat"), {})["lag_pct"] == pytest.approx(0.625, abs=0.005)


def test_swapped_sweeps_fail(tmp_path):
    print("the up sweep file holds a falling edge")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    (tmp_path / "ramp_lag_up.dat").write_text((tmp_path / "ramp_lag_down.dat").read_text())
    with pytest.raises(MeasureError, match="should rise once"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


def test_sweep_without_jump_fails(tmp_path):
    print("the down sweep never leaves the high state")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    down = [2e-6 - index * 1e-9 for index in range(4001)]
    sweep(tmp_path / "ramp_lag_down.dat", down, [VDD] * len(down))
    with pytest.raises(MeasureError, match="should fall once, but rises 0 and falls 0"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


def test_one_cycle_fails(tmp_path):
    print("a ramp with one cycle")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    text = (tmp_path / "ramp_lag.dat").read_text().split("\n")
    (tmp_path / "ramp_lag.dat").write_text("\n".join(text[:1300]))
    with pytest.raises(MeasureError, match="not \\['rise', 'fall', 'rise', 'fall'\\]"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


@pytest.mark.parametrize("name", ["ramp_lag.dat", "ramp_lag_up.dat", "ramp_lag_down.dat"])
def test_missing_file_fails(tmp_path, name):
    print(f"no {name}")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="can't read"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


def test_missing_column_fails(tmp_path):
    print("down sweep without v(vdd)")
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    write(tmp_path / "ramp_lag_down.dat", {"point": [0, 1, 2], "v(out)": [1.2] * 3, "i(vsense)": [0.0] * 3})
    with pytest.raises(MeasureError, match="lacks v\\(vdd\\)"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


def test_garbled_sweep_fails(tmp_path):
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    lines = (tmp_path / "ramp_lag_up.dat").read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "ramp_lag_up.dat").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not numeric"):
        figures(str(tmp_path / "ramp_lag.dat"), {"iref": str(IREF)})


def test_missing_iref_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    record(tmp_path, [1.030e-6, -1.030e-6, 1.020e-6, -1.040e-6])
    with pytest.raises(MeasureError, match="Iref is unknown"):
        figures(str(tmp_path / "ramp_lag.dat"), {})
