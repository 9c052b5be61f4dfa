"""Long records on the model"""

import math
import os

import pytest

from measure import records
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "records")
ROUND = os.path.join(os.path.dirname(__file__), "cases", "model", "round.par")


def case(name):
    return os.path.join(CASES, name)


# read the noise figure from signoff's values.csv
def test_noise_picks_the_high_state_when_larger():
    density, row = records.noise_density(case("values_high_worse.csv"), "tt")
    assert density == pytest.approx(2.5e-12, rel=1e-9)
    assert row == "noise_high"


def test_noise_picks_the_low_state_when_larger():
    density, row = records.noise_density(case("values_low_worse.csv"), "tt")
    assert density == pytest.approx(2.5e-12, rel=1e-9)
    assert row == "noise_low"


def test_noise_reads_its_own_corner():
    density, row = records.noise_density(case("values_high_worse.csv"), "slow")
    assert density == pytest.approx(9.5e-12, rel=1e-9)
    assert row == "noise_low"


@pytest.mark.parametrize("name", ["values_no_high.csv", "values_garbled.csv", "values_negative.csv",
                                  "values_wrong_unit.csv", "absent.csv"])
def test_noise_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        records.noise_density(case(name), "tt")


def test_noise_rejects_a_missing_corner():
    with pytest.raises(MeasureError):
        records.noise_density(case("values_high_worse.csv"), "fast")


# count rates and bound them
def test_rate_with_events():
    assert records.bound(5, 100) == (pytest.approx(0.05, rel=1e-12), False)


def test_bound_with_no_event():
    rate, is_bound = records.bound(0, 100000)
    assert is_bound
    assert rate == pytest.approx(2.9957e-5, rel=1e-4)


@pytest.mark.parametrize("events, trials", [(101, 100), (-1, 100), (1, 0)])
def test_bound_rejects_impossible_counts(events, trials):
    with pytest.raises(MeasureError):
        records.bound(events, trials)


# read the result lines of the testbench
BITS = "records: bits amplitude 1.1000e-06 A, bits 1000, ones 490, errors 7, ber 7.0000e-03\n"
WAKE = "records: wake input 8.0000e-07 A, cycles 5000, listening 1.000000e-01 s, false_edges 2\n"


def test_bits_line():
    assert records.parse_bits("noise\n" + BITS) == {"amplitude": 1.1e-6, "bits": 1000, "ones": 490, "errors": 7}


def test_wake_line():
    result = records.parse_wake(WAKE)
    assert result["edges"] == 2 and result["cycles"] == 5000
    assert result["seconds"] == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("text", ["", BITS + BITS, BITS.replace("errors 7", "errors 1007"),
                                  BITS.replace("bits 1000", "bits many")])
def test_bits_line_rejects_bad_output(text):
    with pytest.raises(MeasureError):
        records.parse_bits(text)


@pytest.mark.parametrize("text", ["", WAKE + WAKE, WAKE.replace("1.000000e-01", "0.000000e+00")])
def test_wake_line_rejects_bad_output(text):
    with pytest.raises(MeasureError):
        records.parse_wake(text)


# run the testbench on round parameters, thresholds at exactly +/-1 uA
def run(tmp_path, name, parameters=ROUND, **settings):
    return records.simulate(str(tmp_path), name, parameters, {"STEP_NS": 5.0, "DENSITY": 0.0, "SEED": 1, **settings})


def test_noise_sigma_per_step(tmp_path):
    log = run(tmp_path, "sigma", MODE="bits", AMPLITUDE=2e-6, BITS=5, DENSITY=1e-12, STEP_NS=2.0)
    sigma = float(log.split("sigma ")[1].split()[0])
    assert sigma == pytest.approx(1e-12 * math.sqrt(1 / (2 * 2e-9)), rel=1e-3)


def test_every_bit_right_well_above_threshold(tmp_path):
    result = records.parse_bits(run(tmp_path, "strong", MODE="bits", AMPLITUDE=2e-6, BITS=200))
    assert result["bits"] == 200 and result["errors"] == 0
    assert 60 < result["ones"] < 140


def test_every_one_wrong_below_threshold(tmp_path):
    result = records.parse_bits(run(tmp_path, "weak", MODE="bits", AMPLITUDE=0.5e-6, BITS=200))
    assert result["ones"] > 0
    assert result["errors"] == result["ones"]


def test_wake_at_half_iref_is_quiet(tmp_path):
    result = records.parse_wake(run(tmp_path, "quiet", MODE="wake", WAKE_INPUT=0.8e-6, CYCLES=20))
    assert result["edges"] == 0
    assert result["seconds"] == pytest.approx(20 * 20e-6, rel=1e-9)


def test_wake_above_threshold_rises_once_a_release(tmp_path):
    result = records.parse_wake(run(tmp_path, "strong", MODE="wake", WAKE_INPUT=1.2e-6, CYCLES=20))
    assert result["edges"] == 20


def test_heavy_noise_wakes_it(tmp_path):
    result = records.parse_wake(run(tmp_path, "noisy", MODE="wake", WAKE_INPUT=0.8e-6, CYCLES=20, DENSITY=1e-9))
    assert result["edges"] > 0


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, "missing", parameters=str(tmp_path / "absent.par"), MODE="bits", BITS=5)


def test_garbled_parameters_fail(tmp_path):
    with open(ROUND) as handle:
        text = handle.read().replace("icn 1e-6", "icn 1e-6 1e-6")
    garbled = tmp_path / "garbled.par"
    garbled.write_text(text)
    with pytest.raises(MeasureError):
        run(tmp_path, "garbled", parameters=str(garbled), MODE="bits", BITS=5)


def test_records_fail_without_a_run(tmp_path, capsys):
    assert records.main(["--corner", "tt", "--run", str(tmp_path / "absent"), "--out", str(tmp_path / "out")]) == 1
    assert "records FAILED at tt" in capsys.readouterr().out
