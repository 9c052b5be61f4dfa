"""Run folders behind the datasheet plots, read against known answers."""

import shutil
import statistics
import sys
from pathlib import Path

import pytest

from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

# import the generators as make plots runs them, with their folder on the path
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import decision  # noqa: E402
import hysteresis  # noqa: E402
import mismatch  # noqa: E402
import runs  # noqa: E402
import thresholds  # noqa: E402
import wakeup  # noqa: E402
from tests.test_wake_hold import RELEASE, TIME  # noqa: E402
from tests.waveforms import pwl, write  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
TITLES = {"tt": "* run at tt, 1.2 V, 27 C\n",
          "slow": "* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs\n",
          "fast": "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs\n"}
SUPPLIES = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
MISMATCH = "tt iref=1e-06, 3sigma of 30 samples"


def with_table(folder, text):
    """A run folder whose spec/values.csv holds text."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def with_case(folder, name):
    """A run folder with a recorded values.csv."""
    return with_table(folder, (CASES / name).read_text())


def with_run(folder, bench, name, corner="tt", post=None, iref=1e-6):
    """One run with its deck title, the extracted netlist and an empty waveform file."""
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text(TITLES[corner] + f".param iref={iref!r}\n.param iref={iref!r}\n")
    shutil.copy(CASES / "cells_extracted.spice", path / "cells.spice")
    (path / f"{bench}.dat").write_text("")
    if post is not None:
        (path / "post.log").write_text(post)
    return path


# values.csv

def test_table_of_a_real_run(tmp_path):
    print("mismatch table: one figure per swept point, two bounds per 3-sigma row")
    figures = runs.table(with_case(tmp_path, "mismatch_values.csv"))
    assert runs.figure(figures, "threshold_typical_pos", "tt iref=1e-06") == pytest.approx(1.70319)
    assert runs.bounds(figures, "threshold_mismatch_neg", MISMATCH) == pytest.approx((-5.544256, 9.113562))


def test_table_of_the_wakeup_runs(tmp_path):
    print("wake-up table: OUT rises 1.638 us after the release at slow")
    figures = runs.table(with_case(tmp_path, "wakeup_values.csv"))
    assert runs.figure(figures, "wake_rise_time", "slow") == pytest.approx(1.63768)
    assert runs.figure(figures, "wake_rise_once", "fast") == 1


@pytest.mark.parametrize("first, second", [("-5.5", "7.7"), ("7.7", "-5.5")])
def test_bounds_in_either_order(tmp_path, first, second):
    print(f"3-sigma bounds listed as {first}, {second}")
    text = HEADER + "".join(f'threshold_mismatch_pos,"{MISMATCH}",{value},%,schematic\n' for value in (first, second))
    figures = runs.table(with_table(tmp_path, text))
    assert runs.bounds(figures, "threshold_mismatch_pos", MISMATCH) == (-5.5, 7.7)


def test_sweep_by_corner_and_iref(tmp_path):
    print("swept table: Ith+ at slow and 4 uA is -1.035 %, at tt and 0.5 uA +1.575 %")
    figures = runs.table(with_case(tmp_path, "sweep_values.csv"))
    positive = runs.sweep(figures, "threshold_typical_pos")
    assert len(positive) == 4
    assert positive[("slow", 4e-6)] == pytest.approx(-1.03517)
    assert positive[("tt", 5e-7)] == pytest.approx(1.57462)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("row,where,value\nwake_hold,tt,0.01\n", "short header"),
    (HEADER, "no figure"),
    (HEADER + "wake_hold,tt,0.01,% of VDD\n", "a field missing"),
    (HEADER + "wake_hold,tt,low,% of VDD,schematic\n", "a word for a number"),
    (HEADER + "wake_hold,tt,nan,% of VDD,schematic\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    print(f"values.csv {reason}")
    with pytest.raises(MeasureError):
        runs.table(with_table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.table(tmp_path)


def test_missing_or_doubled_figure_fails(tmp_path):
    print("a figure that is absent or listed twice, and a 3-sigma row with one bound")
    text = HEADER + "wake_hold,tt,0.01,% of VDD,schematic\nwake_hold,tt,0.02,% of VDD,schematic\n"
    text += f'threshold_mismatch_pos,"{MISMATCH}",7.7,%,schematic\n'
    figures = runs.table(with_table(tmp_path, text))
    with pytest.raises(MeasureError):
        runs.figure(figures, "wake_hold", "slow")
    with pytest.raises(MeasureError):
        runs.figure(figures, "wake_hold", "tt")
    with pytest.raises(MeasureError):
        runs.bounds(figures, "threshold_mismatch_pos", MISMATCH)


def test_sweep_with_an_unknown_place_fails(tmp_path):
    figures = runs.table(with_table(tmp_path, HEADER + "threshold_typical_pos,tt,1.7,%,schematic\n"))
    with pytest.raises(MeasureError):
        runs.sweep(figures, "threshold_typical_pos")


# run folders

def test_place_names_the_run_folder():
    assert runs.place("slow", 1.5e-6) == ("slow iref=1.5e-06", "slow_iref_1.5e-06")


def test_extracted_netlist_passes(tmp_path):
    path = with_run(tmp_path, "thresholds", "tt_iref_1e-06")
    runs.extracted(path / "cells.spice")


@pytest.mark.parametrize("change", ["capacitors", "note", "core"])
def test_schematic_netlist_fails(tmp_path, change):
    print(f"bank and core netlist without its {change}")
    lines = (CASES / "cells_extracted.spice").read_text().splitlines()
    if change == "capacitors":
        lines = [line for line in lines if not line.startswith("Cw")]
    elif change == "note":
        lines = [line for line in lines if "extracted by" not in line]
    else:
        lines = lines[:lines.index(".ends lishyst_bank") + 1]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        runs.extracted(tmp_path / "cells.spice")


def test_run_without_waveform_fails(tmp_path):
    path = with_run(tmp_path, "thresholds", "tt_iref_1e-06")
    (path / "thresholds.dat").unlink()
    with pytest.raises(MeasureError):
        runs.run(tmp_path, "thresholds", "tt_iref_1e-06", "thresholds.dat")


@pytest.mark.parametrize("corner, text", [("tt", "tt 1.2 V 27 C"), ("slow", "slow ss 1.08 V -20 C"),
                                          ("fast", "fast ff 1.32 V 85 C")])
def test_label_from_the_deck_title(tmp_path, corner, text):
    path = with_run(tmp_path, "thresholds", corner, corner)
    assert runs.label(corner, path) == text


def test_deck_without_conditions_fails(tmp_path):
    path = with_run(tmp_path, "thresholds", "tt")
    (path / "run.sp").write_text("* lishyst thresholds: slow ramps through Ith+ and Ith-\n")
    with pytest.raises(MeasureError):
        runs.conditions(path)


def test_parameter_of_the_deck(tmp_path):
    path = with_run(tmp_path, "wake_rise", "tt", iref=1.5e-6)
    assert runs.parameter(path, "iref") == 1.5e-6


@pytest.mark.parametrize("lines, reason", [("", "absent"), (".param iref=1e-06\n.param iref=2e-06\n", "set twice"),
                                           (".param iref=1u\n", "with a unit prefix")])
def test_bad_parameter_fails(tmp_path, lines, reason):
    print(f"Iref {reason}")
    (tmp_path / "run.sp").write_text(TITLES["tt"] + lines)
    with pytest.raises(MeasureError):
        runs.parameter(tmp_path, "iref")


# printed figures and their spread

def test_printed_figures_of_a_real_run():
    found = runs.printed(CASES / "post.log", ["ith_pos_error_pct", "ith_neg_error_pct"])
    assert found == {"ith_pos_error_pct": 2.22661, "ith_neg_error_pct": 2.07405}


@pytest.mark.parametrize("text, reason", [
    ("ith_pos_error_pct = 2.2\n", "Ith- missing"),
    ("ith_pos_error_pct = 2.2\nith_neg_error_pct = 2.0\nith_neg_error_pct = 2.1\n", "Ith- twice"),
    ("ith_pos_error_pct = 2.2\nith_neg_error_pct = none\n", "Ith- not a number"),
    ("error: thresholds: OUT crosses VDD/2 as never, not ['rise', 'fall']\n", "a failed measurement"),
])
def test_bad_printed_figures_fail(tmp_path, text, reason):
    print(f"post.log with {reason}")
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        runs.printed(tmp_path / "post.log", ["ith_pos_error_pct", "ith_neg_error_pct"])


def test_spread_is_the_sample_deviation():
    print("1, 2, 3, 4: mean 2.5, sigma 1.291 (n - 1), not 1.118 (n)")
    mean, sigma = runs.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.29099, abs=1e-4)


def test_spread_of_one_value_fails():
    with pytest.raises(MeasureError):
        runs.spread([1.0])


def test_thresholds_from_errors():
    print("Iref 2 uA, +3 % and -2 %: Ith+ 2.06 uA, Ith- -1.96 uA")
    positive, negative = runs.thresholds(2e-6, 3.0, -2.0)
    assert positive == pytest.approx(2.06e-6)
    assert negative == pytest.approx(-1.96e-6)


# generators on synthetic run folders

def mismatch_folder(folder, positive, negative, count=30, bounds=None):
    """A mismatch run folder with each sample's printed errors and the table's bounds."""
    where, name = runs.place("tt", 1e-6)
    for number in range(1, count + 1):
        post = (f"ith_pos_error_pct = {positive[number - 1]}\n"
                f"ith_neg_error_pct = {negative[number - 1]}\n")
        with_run(folder, "thresholds", f"{name}_sample_{number}", post=post)
    text = HEADER
    for row, values in (("threshold_mismatch_pos", positive), ("threshold_mismatch_neg", negative)):
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        low, high = bounds(row, mean, sigma) if bounds else (mean - 3 * sigma, mean + 3 * sigma)
        text += f'{row},"{MISMATCH}",{low},%,schematic\n{row},"{MISMATCH}",{high},%,schematic\n'
    with_table(folder, text)
    return folder


POSITIVE = [1.0, 3.0] * 15
NEGATIVE = [-2.0, 0.0, 2.0] * 10


def test_mismatch_plot_prints_the_spread(tmp_path, capsys):
    print("Ith+ samples 1 and 3: mean +2.000, sigma 1.017; Ith- samples -2, 0, 2: mean 0, sigma 1.661")
    folder = mismatch_folder(tmp_path / "runs", POSITIVE, NEGATIVE)
    mismatch.draw([str(folder), str(tmp_path / "mismatch.png")])
    out = capsys.readouterr().out
    assert "Ith+ error: mean +2.000 %, sigma 1.017 %, mean - 3 sigma -1.051 %, mean + 3 sigma +5.051 %" in out
    assert "Ith- error: mean +0.000 %, sigma 1.661 %" in out
    assert 10_000 < (tmp_path / "mismatch.png").stat().st_size < runs.LARGEST_PNG


def test_mismatch_plot_with_a_sample_missing_fails(tmp_path):
    folder = mismatch_folder(tmp_path / "runs", POSITIVE[:29], NEGATIVE[:29], count=29)
    with pytest.raises(MeasureError, match="29 sample runs"):
        mismatch.draw([str(folder), str(tmp_path / "mismatch.png")])
    assert not (tmp_path / "mismatch.png").exists()


def test_mismatch_plot_against_other_bounds_fails(tmp_path):
    print("table bounds with the sign of the mean swapped")
    folder = mismatch_folder(tmp_path / "runs", POSITIVE, NEGATIVE,
                             bounds=lambda row, mean, sigma: (-mean - 3 * sigma, -mean + 3 * sigma))
    with pytest.raises(MeasureError, match="values.csv holds"):
        mismatch.draw([str(folder), str(tmp_path / "mismatch.png")])


def thresholds_folder(folder, irefs, skip=None):
    """A swept thresholds run folder at every corner, Ith+ error 1 % and Ith- error -2 %."""
    text = HEADER
    for corner in runs.CORNERS:
        for iref in irefs:
            where, name = runs.place(corner, iref)
            with_run(folder, "thresholds", name, corner)
            if (corner, iref) != skip:
                text += f"threshold_typical_pos,{where},1.0,%,schematic\n"
                text += f"threshold_typical_neg,{where},-2.0,%,schematic\n"
    return with_table(folder, text)


def test_thresholds_plot_prints_both_thresholds(tmp_path, capsys):
    print("Ith+ error +1 % and Ith- error -2 % at 0.5 and 4 uA")
    folder = thresholds_folder(tmp_path / "runs", [5e-7, 4e-6])
    thresholds.draw([str(folder), str(tmp_path / "thresholds.png"), "5e-7,4e-6"])
    out = capsys.readouterr().out
    assert "slow Iref 4 uA: Ith+ 4.0400 uA (+1.00 %), Ith- -3.9200 uA (-2.00 %)" in out
    assert (tmp_path / "thresholds.png").stat().st_size < runs.LARGEST_PNG


def test_thresholds_plot_with_a_point_missing_fails(tmp_path):
    folder = thresholds_folder(tmp_path / "runs", [5e-7, 4e-6], skip=("fast", 4e-6))
    with pytest.raises(MeasureError, match="fast iref=4e-06"):
        thresholds.draw([str(folder), str(tmp_path / "thresholds.png"), "5e-7,4e-6"])
    assert not (tmp_path / "thresholds.png").exists()


def loop(path, vdd, positive, negative):
    """OUT against a ramp from -2 to +2 uA and back, switching at the given thresholds."""
    time = [index * 1e-8 for index in range(4001)]
    current = pwl([(0, -2e-6), (20e-6, 2e-6), (40e-6, -2e-6)], time)
    rise = 20e-6 * (positive + 2e-6) / 4e-6
    fall = 20e-6 + 20e-6 * (2e-6 - negative) / 4e-6
    out = pwl([(0, 0), (rise, 0), (rise + 1e-8, vdd), (fall, vdd), (fall + 1e-8, 0)], time)
    write(path, {"time": time, "v(vdd)": [vdd] * len(time), "v(out)": out, "i(vsense)": current})


def hysteresis_folder(folder, skip=None):
    """Threshold runs at Iref = 1 uA at every corner, Ith+ 1.02 uA and Ith- -0.99 uA."""
    text = HEADER
    for corner in runs.CORNERS:
        where, name = runs.place(corner, 1e-6)
        path = with_run(folder, "thresholds", name, corner)
        loop(path / "thresholds.dat", SUPPLIES[corner], 1.02e-6, -0.99e-6)
        if corner != skip:
            text += f"threshold_typical_pos,{where},2.0,%,schematic\nthreshold_typical_neg,{where},-1.0,%,schematic\n"
    return with_table(folder, text)


def test_hysteresis_plot_prints_both_thresholds(tmp_path, capsys):
    print("loop at every corner, Ith+ +2 % and Ith- -1 %")
    folder = hysteresis_folder(tmp_path / "runs")
    hysteresis.draw([str(folder), str(tmp_path / "hysteresis.png")])
    assert "fast: Ith+ 1.0200 uA (+2.00 %), Ith- -0.9900 uA (-1.00 %)" in capsys.readouterr().out
    assert (tmp_path / "hysteresis.png").stat().st_size < runs.LARGEST_PNG


def test_hysteresis_plot_without_a_figure_fails(tmp_path):
    folder = hysteresis_folder(tmp_path / "runs", skip="slow")
    with pytest.raises(MeasureError, match="slow iref=1e-06"):
        hysteresis.draw([str(folder), str(tmp_path / "hysteresis.png")])
    assert not (tmp_path / "hysteresis.png").exists()


def wakeup_folder(folder, iref=1e-6, column="v(out)"):
    """Wake-up runs at every corner: OUT quiet at 0.8 uA and rising 1.5 us after the release at 1.2 uA."""
    text = HEADER
    for corner in runs.CORNERS:
        vdd = SUPPLIES[corner]
        pd = pwl([(0, vdd), (RELEASE, vdd), (RELEASE + 1e-9, 0)], TIME)
        for bench, out in (("wake_hold", [(0, 0)]), ("wake_rise", [(0, 0), (RELEASE + 1.5e-6, 0), (RELEASE + 1.502e-6, vdd)])):
            path = with_run(folder, bench, corner, corner, iref=iref)
            write(path / f"{bench}.dat", {"time": TIME, "v(vdd)": [vdd] * len(TIME), "v(pd)": pd, column: pwl(out, TIME)})
        text += f"wake_hold,{corner},0.0,% of VDD,schematic\nwake_rise_time,{corner},1.5,us,schematic\n"
        text += f"wake_rise_once,{corner},1.0,edges,schematic\n"
    return with_table(folder, text)


def test_wakeup_plot_prints_the_delays(tmp_path, capsys):
    print("OUT rising 1.5 us after the release at every corner")
    folder = wakeup_folder(tmp_path / "runs")
    wakeup.draw([str(folder), str(tmp_path / "wakeup.png")])
    assert "wake_rise slow: OUT rises 1.500 us after the release, 1 rising edge(s)" in capsys.readouterr().out
    assert (tmp_path / "wakeup.png").stat().st_size < runs.LARGEST_PNG


@pytest.mark.parametrize("iref, column, reason", [(2e-6, "v(out)", "Iref 2 uA"), (1e-6, "v(buf)", "no OUT column")])
def test_wakeup_plot_with_other_runs_fails(tmp_path, iref, column, reason):
    print(f"wake-up runs with {reason}")
    folder = wakeup_folder(tmp_path / "runs", iref=iref, column=column)
    with pytest.raises(MeasureError):
        wakeup.draw([str(folder), str(tmp_path / "wakeup.png")])
    assert not (tmp_path / "wakeup.png").exists()


# step plot

import step  # noqa: E402


def test_step_edges_in_either_direction():
    time = [index * 1e-9 for index in range(8001)]
    current = [-2e-6 if t < 3e-6 or t >= 6e-6 else 2e-6 for t in time]
    assert step.edges(time, current) == [pytest.approx(3e-6), pytest.approx(6e-6)]
    assert step.edges(time, [-value for value in current]) == [pytest.approx(3e-6), pytest.approx(6e-6)]
    assert step.edges(time[:2500], current[:2500]) == []


def test_step_conditions_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* slow\n.lib x mos_ss\n.temp -20\n.param vdd=1.08\n.param iref=1e-06\n")
    assert step.conditions(tmp_path) == "slow, 1.08 V, -20 C"
    (tmp_path / "header.spice").write_text("* slow\n.temp -20\n")
    with pytest.raises(MeasureError, match="lacks"):
        step.conditions(tmp_path)


def test_step_plot_without_its_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds no step.dat"):
        step.draw([str(tmp_path), str(tmp_path / "step.png")])


# decision time against overdrive

def test_decision_levels_of_a_real_run(tmp_path):
    print("decision sweep at 5, 50 and 200 % overdrive, both signs, three corners")
    times, folders = decision.levels(runs.table(with_case(tmp_path, "decision_values.csv")))
    assert len(times) == 18
    assert times[("tt", 1.05)] == pytest.approx(1269.28)
    assert times[("fast", -3.0)] == pytest.approx(152.05)
    assert folders[("slow", -1.5)] == "slow_level_-1.5"


@pytest.mark.parametrize("where, reason", [("tt level=abc", "not a number"), ("tt iref=1e-06", "not at one corner and level"),
                                           ("tt level=0.9", "inside the thresholds")])
def test_decision_levels_with_a_bad_place_fail(tmp_path, where, reason):
    folder = with_table(tmp_path, HEADER + f"decision_time,{where},300,ns,schematic\n")
    with pytest.raises(MeasureError, match=reason):
        decision.levels(runs.table(folder))


def decision_folder(folder, levels, skip=None):
    """Decision runs at every corner, each level taking 1000 / (100 overdrive) us, falling steps 10 % longer."""
    text = HEADER
    for corner in runs.CORNERS:
        for level in levels:
            where = f"{corner} level={level!r}"
            with_run(folder, "decision", where.replace(" ", "_").replace("=", "_"), corner)
            if (corner, level) != skip:
                ns = 1000 / ((abs(level) - 1) * 100) * (1.1 if level < 0 else 1)
                text += f"decision_time,{where},{ns!r},ns,schematic\n"
    return with_table(folder, text)


def test_decision_plot_prints_both_directions(tmp_path, capsys):
    print("rising and falling decisions at 10 and 100 % overdrive")
    folder = decision_folder(tmp_path / "runs", [1.1, 2.0, -1.1, -2.0])
    decision.draw([str(folder), str(tmp_path / "decision.png")])
    out = capsys.readouterr().out
    assert "slow rising at 10 % overdrive: 100.0 ns" in out
    assert "fast falling at 100 % overdrive: 11.0 ns" in out
    assert (tmp_path / "decision.png").stat().st_size < runs.LARGEST_PNG


def test_decision_plot_with_a_point_missing_fails(tmp_path):
    folder = decision_folder(tmp_path / "runs", [1.1, 2.0, -1.1, -2.0], skip=("tt", -2.0))
    with pytest.raises(MeasureError, match="same levels of both signs|no decision_time figure at tt level=-2"):
        decision.draw([str(folder), str(tmp_path / "decision.png")])
    assert not (tmp_path / "decision.png").exists()
