"""Real-number model and its parameter extraction against known answers"""

import math
import os

import pytest

from measure import model
from measure.waves import MeasureError, read

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
ROUND = os.path.join(CASES, "round.par")

# round.par: copies 1 uA, unity conveyor with 2 ns delay, CMP from 0.2 V to a 0.6 V trip and back from 1.0 V,
# Cp 100 fF low and 200 fF high, OUT 10 ns after a rise and 20 ns after a fall, hold 1 us
STEP = [(0, 0), (1e-6, -2e-6), (2e-6, -2e-6), (2.01e-6, 2e-6), (3e-6, 2e-6), (3.01e-6, -2e-6), (4e-6, -2e-6)]


def step_answer(cp, swing, out):
    """Delay from the input's zero crossing, 5 ns into its 10 ns edge, to OUT, in ns.

    The net current into CMP crosses zero 7.5 ns into the edge and reaches 1 uA at its end, so the
    edge carries 1.25 fC and the rest of Cp dV at 1 uA; the conveyor adds its 2 ns delay. The model's
    0.5 ns step adds up to 1 ns more, one step to take the decision and one to write OUT.
    """
    return 10 + (cp * swing - 1.25e-15) / 1e-6 * 1e9 + 2 + out - 5


def edges(waves, level=0.6):
    data = read(waves, ["v(out)"])
    time, out = data["time"], data["v(out)"]
    return [(time[i], out[i] > level) for i in range(1, len(time)) if (out[i] > level) != (out[i - 1] > level)]


# model in Icarus

def test_step_known_answer(tmp_path):
    delays, positive, negative = model.simulate_model(str(tmp_path), ROUND, STEP)
    rise, fall = step_answer(100e-15, 0.4, 10), step_answer(200e-15, 0.4, 20)
    print(f"rise {delays['rise_ns']:.2f} ns (expected {rise:.2f}), fall {delays['fall_ns']:.2f} ns (expected {fall:.2f})")
    assert delays["rise_ns"] == pytest.approx(rise + 0.5, abs=1.0)
    assert delays["fall_ns"] == pytest.approx(fall + 0.5, abs=1.0)
    assert positive == pytest.approx(1e-6, rel=1e-6)
    assert negative == pytest.approx(-1e-6, rel=1e-6)


def test_thresholds_follow_copies_and_offset(tmp_path):
    text = open(ROUND).read().replace("icn 1e-6", "icn 1.2e-6").replace("offset 0", "offset 0.1e-6")
    (tmp_path / "shifted.par").write_text(text)
    _, positive, negative = model.simulate_model(str(tmp_path), str(tmp_path / "shifted.par"), STEP)
    assert positive == pytest.approx(1.1e-6, rel=1e-6)
    assert negative == pytest.approx(-1.1e-6, rel=1e-6)


def test_powerdown_holds_out_low(tmp_path):
    # power-down with +2 uA present, released at 2 us
    points = [(0, 2e-6, 1), (2e-6, 2e-6, 1), (2e-6, 2e-6, 0), (4e-6, 2e-6, 0)]
    stimulus = tmp_path / "stimulus.txt"
    model.write_stimulus(stimulus, points)
    _, waves = model.run_model(str(tmp_path), ROUND, str(stimulus))

    found = edges(waves)
    print(f"OUT edges: {found}")
    assert len(found) == 1 and found[0][1]
    # hold 1 us, then CMP charges 40 fC at 1 uA from its resting level, and OUT follows 10 ns later
    assert found[0][0] == pytest.approx(2e-6 + 1e-6 + 40e-9 + 10e-9, abs=2e-9)

    data = read(waves, ["i(vdd)"])
    supply = dict(zip(data["time"], data["i(vdd)"]))
    assert supply[min(supply, key=lambda t: abs(t - 1e-6))] == pytest.approx(10e-9)
    assert supply[min(supply, key=lambda t: abs(t - 3.5e-6))] == pytest.approx(10e-6)


def test_powerdown_drops_out(tmp_path):
    points = [(0, 2e-6, 0), (2e-6, 2e-6, 0), (2e-6, 2e-6, 1), (3e-6, 2e-6, 1)]
    stimulus = tmp_path / "stimulus.txt"
    model.write_stimulus(stimulus, points)
    _, waves = model.run_model(str(tmp_path), ROUND, str(stimulus))
    found = edges(waves)
    assert [high for _, high in found] == [True, False]
    assert found[1][0] == pytest.approx(2e-6 + 20e-9, abs=2e-9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't open"):
        model.simulate_model(str(tmp_path), str(tmp_path / "none.par"), STEP)


@pytest.mark.parametrize("change, reason", [
    (("icn 1e-6", "icn 1e-6 uA"), "not 'name value'"),
    (("icn 1e-6", "icn one"), "not 'name value'"),
    (("icn 1e-6", "icnn 1e-6"), "unknown parameter"),
    (("icn 1e-6\n", ""), "no value for icn"),
    (("icp 1e-6", "icp 1e-6\nicp 1e-6"), "given twice"),
    (("v_trip 0.6", "v_trip 1.1"), "between its resting levels"),
])
def test_garbled_parameter_file_fails(tmp_path, change, reason):
    text = open(ROUND).read()
    assert change[0] in text
    (tmp_path / "garbled.par").write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MeasureError, match=reason):
        model.simulate_model(str(tmp_path), str(tmp_path / "garbled.par"), STEP)


# parameter extraction

@pytest.mark.parametrize("text, value", [("1.01u", 1.01e-6), ("-2u", -2e-6), ("10meg", 1e7), ("1p", 1e-12),
                                         ("0.3", 0.3), ("2e-6", 2e-6), ("5n", 5e-9)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3u", "", "u1"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        model.spice_number(text)


def test_stimulus_from_deck():
    deck = "* title\nVret ret 0 0.3\nIin ret src PWL(0 0 1u 0 1.01u -2u 6u -2u 6.01u 2u)\nRsrc src ret 10meg\n"
    points = model.stimulus(deck)
    assert points == [(0, 0), (1e-6, 0), (pytest.approx(1.01e-6), -2e-6), (6e-6, -2e-6), (pytest.approx(6.01e-6), 2e-6)]
    assert model.edge_time(points) == pytest.approx(10e-9)


@pytest.mark.parametrize("deck", ["* title\nRsrc src ret 10meg\n", "* t\nIin ret src PWL(0 0 1u)\n",
                                  "* t\nIin ret src 2u\n", "* t\nIin ret src PWL(0 0 2u 1u 1u 0)\n"])
def test_stimulus_garbled(deck):
    with pytest.raises(MeasureError):
        model.stimulus(deck)


def test_echoed_values():
    log = "Circuit: x\nhold = 9.77818E-07\ntrip_up = 0.680303\nnoise line = here\n"
    assert model.echoed(log, ["hold", "trip_up"]) == {"hold": pytest.approx(9.77818e-7), "trip_up": 0.680303}
    with pytest.raises(MeasureError, match="no trip_down"):
        model.echoed(log, ["hold", "trip_down"])
    with pytest.raises(MeasureError, match="not finite"):
        model.echoed("hold = nan\n", ["hold"])
    with pytest.raises(MeasureError, match="not a number"):
        model.echoed("hold = 1.2.3\n", ["hold"])


def ramps(first_up=True, slope=1e6, static=lambda v: 1e-6 * (1 - v), capacitance=lambda v: 100e-15 + 100e-15 * v):
    """CMP ramped between 0 and 1 V and back, with the source's current i = static(V) - C(V) dV/dt."""
    time, volts, amps = [], [], []
    span = 1 / slope
    for index in range(2001):
        t = 3 * span * index / 2000
        if t <= span:
            v, s = (t * slope, slope) if first_up else (1 - t * slope, -slope)
        elif t < 2 * span:
            v, s = (1.0, 0) if first_up else (0.0, 0)
        else:
            u = min(t - 2 * span, span)
            v, s = (1 - u * slope, -slope) if first_up else (u * slope, slope)
        time.append(t)
        volts.append(v)
        amps.append(static(v) - capacitance(v) * s)
    return time, volts, amps, (0, span), (2 * span, 3 * span)


@pytest.mark.parametrize("first_up", [True, False])
def test_capacitance_known_mean(first_up):
    time, volts, amps, first, second = ramps(first_up)
    # C = 100 fF + 100 fF/V, so its mean from 0.2 to 0.6 V is 140 fF
    found = model.capacitance(time, volts, amps, first, second, 0.2, 0.6)
    print(f"mean Cp {found * 1e15:.2f} fF")
    assert found == pytest.approx(140e-15, rel=0.01)


def test_capacitance_fails_on_one_direction():
    time, volts, amps, first, _ = ramps()
    with pytest.raises(MeasureError, match="opposite"):
        model.capacitance(time, volts, amps, first, first, 0.2, 0.6)
    with pytest.raises(MeasureError, match="empty"):
        model.capacitance(time, volts, amps, first, (2e-6, 3e-6), 0.6, 0.2)


def chain_step(count, tau, start=1e-6, level=(-2e-6, 2e-6), stop=3e-6, step=0.5e-9):
    """A 10 ns input edge at start through count equal poles of tau / count each."""
    time, drive, response = [], [], []
    stages = [level[0]] * count
    t = 0.0
    while t <= stop:
        share = min(max((t - start) / 10e-9, 0), 1)
        value = level[0] + share * (level[1] - level[0])
        alpha = 1 - math.exp(-step * count / tau)
        stages[0] += (value - stages[0]) * alpha
        for k in range(1, count):
            stages[k] += (stages[k - 1] - stages[k]) * alpha
        time.append(t)
        drive.append(value)
        response.append(stages[-1])
        t += step
    return time, drive, response


@pytest.mark.parametrize("count, tau", [(1, 50e-9), (2, 100e-9), (4, 100e-9)])
def test_lag_known_delay_and_spread(count, tau):
    time, drive, response = chain_step(count, tau)
    delay, spread = model.lag(time, drive, response, 0.9e-6, 3e-6)
    print(f"{count} poles: delay {delay * 1e9:.2f} ns, spread {spread * 1e9:.2f} ns")
    assert delay == pytest.approx(tau, rel=0.02)
    assert spread == pytest.approx(tau / math.sqrt(count), rel=0.03)
    assert model.poles(delay, spread) == count


def test_lag_of_a_falling_step():
    time, drive, response = chain_step(2, 80e-9, level=(2e-6, -2e-6))
    delay, spread = model.lag(time, drive, response, 0.9e-6, 3e-6)
    assert delay == pytest.approx(80e-9, rel=0.02)


def test_lag_fails_on_bad_records():
    time, drive, response = chain_step(1, 50e-9)
    with pytest.raises(MeasureError, match="against"):
        model.lag(time, drive, [-value for value in response], 0.9e-6, 3e-6)
    with pytest.raises(MeasureError, match="settled"):
        model.lag(time, drive, response, 0.9e-6, 1.1e-6)
    with pytest.raises(MeasureError, match="holds"):
        model.lag(time, drive, response, 5e-6, 6e-6)


def test_poles_bounds():
    assert model.poles(100e-9, 100e-9) == 1
    assert model.poles(100e-9, 200e-9) == 1
    assert model.poles(100e-9, 50e-9) == 4
    assert model.poles(100e-9, 10e-9) == 8


@pytest.mark.parametrize("found, expected", [
    ({"rise_ns": 110, "fall_ns": 95}, 10),
    ({"rise_ns": 95, "fall_ns": 120}, 20),
    ({"rise_ns": 80, "fall_ns": 100}, 20),
])
def test_error_takes_the_worse_edge(found, expected):
    assert model.error_pct(found, {"rise_ns": 100, "fall_ns": 100}) == pytest.approx(expected)


def test_error_against_unequal_edges():
    assert model.error_pct({"rise_ns": 220, "fall_ns": 220}, {"rise_ns": 200, "fall_ns": 250}) == pytest.approx(12)
    with pytest.raises(MeasureError):
        model.error_pct({"rise_ns": 100, "fall_ns": 100}, {"rise_ns": 0, "fall_ns": 100})


def test_thresholds_from_log():
    assert model.thresholds("model: Ith+ 1.02e-06 A, Ith- -9.9e-07 A\n") == (1.02e-6, -9.9e-7)
    with pytest.raises(MeasureError):
        model.thresholds("model: nothing\n")


def test_bench_needs_its_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="netlist"):
        model.figures(str(tmp_path / "model.dat"), {})
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.figures(str(tmp_path / "model.dat"), {"netlist": str(tmp_path / "cells.spice")})
