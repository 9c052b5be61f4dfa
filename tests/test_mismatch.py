"""Threshold spread over mismatch samples"""

import math
import os

import pytest

from measure import mismatch
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "mismatch")


def case(name):
    return os.path.join(CASES, name)


def figures(rows, corner, name):
    return next(found for where, figure, found in rows if where == corner and figure == name)


# statistics of three known samples
def test_known_answer():
    rows = mismatch.table(case("good"), ["slow", "fast"], 3)
    assert len(rows) == 4

    positive = figures(rows, "slow", "ith_pos_error_pct")
    assert positive["mean"] == pytest.approx(2.0, abs=1e-12)
    assert positive["sigma"] == pytest.approx(1.0, abs=1e-12)
    assert positive["high"] == pytest.approx(5.0, abs=1e-12)
    assert positive["low"] == pytest.approx(-1.0, abs=1e-12)

    negative = figures(rows, "slow", "ith_neg_error_pct")
    assert negative["mean"] == pytest.approx(1.0, abs=1e-12)
    assert negative["sigma"] == pytest.approx(math.sqrt(13), abs=1e-12)
    assert negative["high"] == pytest.approx(1 + 3 * math.sqrt(13), abs=1e-12)


# each corner reads its own samples
def test_corners_stay_apart():
    rows = mismatch.table(case("good"), ["fast"], 3)
    positive = figures(rows, "fast", "ith_pos_error_pct")
    assert positive["mean"] == pytest.approx(-3.0, abs=1e-12)
    assert positive["sigma"] == pytest.approx(math.sqrt(3), abs=1e-12)
    assert positive["low"] == pytest.approx(-3 - 3 * math.sqrt(3), abs=1e-12)
    negative = figures(rows, "fast", "ith_neg_error_pct")
    assert negative["mean"] == pytest.approx(1.0, abs=1e-12)


# bad run folders
@pytest.mark.parametrize("name", ["missing", "extra", "garbled", "nan", "absent", "unmeasured", "twice",
                                  "no_such_run"])
def test_rejects_bad_runs(name):
    with pytest.raises(MeasureError):
        mismatch.table(case(name), ["slow"], 3)


def test_rejects_a_wrong_count():
    with pytest.raises(MeasureError):
        mismatch.table(case("good"), ["slow"], 4)


def test_rejects_a_missing_corner():
    with pytest.raises(MeasureError):
        mismatch.table(case("good"), ["tt"], 3)


def test_rejects_one_sample():
    with pytest.raises(MeasureError):
        mismatch.statistics([1.0])


# command line
def test_command_prints_the_table(capsys):
    assert mismatch.main([case("good"), "--corner", "slow,fast", "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert lines[1].split() == ["slow", "ith_pos_error_pct", "3", "2.000", "1.000", "5.000", "-1.000"]


def test_command_fails_on_a_bad_run(capsys):
    assert mismatch.main([case("garbled"), "--corner", "slow", "--samples", "3"]) == 1
    assert capsys.readouterr().out.startswith("error: mismatch:")
