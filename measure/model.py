"""Real-number model against the transistors on the step bench's stimulus"""

import math
import os
import re
import subprocess
import sys

from . import step
from .waves import MeasureError, read, value_at

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
STEP_STIMULUS = os.path.join(ROOT, "benches", "step_stimulus.sp")
TOP = os.path.join(ROOT, "netlist", "lishyst.spice")
STEP_NS = 0.5

# share of Iref at which the resting levels near the thresholds are taken
KNEE = 0.9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.01u, 10meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def stimulus(deck):
    """Points (time, current) of the Iin source's PWL in a deck's text."""
    for line in deck.splitlines():
        words = line.split(None, 3)
        if len(words) == 4 and words[0].lower() == "iin":
            match = re.match(r"pwl\s*\((.*)\)\s*$", words[3].strip(), re.IGNORECASE)
            if not match:
                raise MeasureError(f"the Iin source is not a PWL: {line.strip()}")
            values = [spice_number(word) for word in match.group(1).split()]
            if len(values) < 4 or len(values) % 2:
                raise MeasureError(f"the Iin PWL has {len(values)} values, not pairs")
            points = list(zip(values[0::2], values[1::2]))
            if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
                raise MeasureError("the Iin PWL goes back in time")
            return points
    raise MeasureError("the deck has no Iin source")


def edge_time(points):
    """Shortest rise or fall between two PWL points that change the current."""
    edges = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    edges = [edge for edge in edges if edge > 0]
    if not edges:
        raise MeasureError("the stimulus never changes")
    return min(edges)


def echoed(text, names):
    """Values printed as 'name = number' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the simulation printed no {', '.join(missing)}")
    return found


def ramp(time, voltage, current, start, stop):
    """Voltage, current and slope of one ramp between two times, with the voltage rising."""
    pairs = [(v, i) for t, v, i in zip(time, voltage, current) if start <= t <= stop]
    if len(pairs) < 10:
        raise MeasureError(f"the ramp from {start:g} s to {stop:g} s holds {len(pairs)} points")
    slope = (pairs[-1][0] - pairs[0][0]) / (stop - start)
    if slope == 0:
        raise MeasureError(f"the voltage does not move from {start:g} s to {stop:g} s")
    pairs.sort()
    return [v for v, _ in pairs], [i for _, i in pairs], slope


def capacitance(time, voltage, current, first, second, low, high):
    """Charge over swing between low and high, from two ramps of opposite slope.

    The source's current is the node's static current less C dV/dt, so two ramps through the same voltage
    give C = (i2 - i1) / (S1 - S2). The mean of C over the swing is its charge over the swing.
    """
    if not high > low:
        raise MeasureError(f"the swing {low:g} V to {high:g} V is empty")
    volts1, amps1, slope1 = ramp(time, voltage, current, *first)
    volts2, amps2, slope2 = ramp(time, voltage, current, *second)
    if slope1 * slope2 >= 0:
        raise MeasureError("the two ramps do not run in opposite directions")

    # sample the inner 90 % of the swing
    count = 50
    margin = 0.05 * (high - low)
    total = 0.0
    for index in range(count):
        level = low + margin + (high - low - 2 * margin) * (index + 0.5) / count
        total += (value_at(volts2, amps2, level) - value_at(volts1, amps1, level)) / (slope1 - slope2)
    result = total / count
    if not result > 0:
        raise MeasureError(f"the node's capacitance comes out at {result:g} F")
    return result


def lag(time, drive, response, start, stop):
    """Delay and spread of the response's step against the drive's step between two times, in s.

    Both are normalised from their value at the start to their final value. The delay is the difference of
    their first moments, which is what an integrator downstream sees once the step has settled, and the
    spread is the square root of the difference of their variances.
    """
    window = [(t, d, r) for t, d, r in zip(time, drive, response) if start <= t <= stop]
    if len(window) < 10:
        raise MeasureError(f"the window from {start:g} s to {stop:g} s holds {len(window)} points")
    tail = [r for t, _, r in window if t >= stop - 0.1 * (stop - start)]
    drive_from, drive_to = window[0][1], window[-1][1]
    response_from, response_to = window[0][2], sum(tail) / len(tail)
    if drive_to == drive_from or response_to == response_from:
        raise MeasureError("the drive or the response does not step")
    if (drive_to - drive_from) * (response_to - response_from) < 0:
        raise MeasureError("the response steps against the drive")
    if max(tail) - min(tail) > 0.02 * abs(response_to - response_from):
        raise MeasureError("the response has not settled by the end of its window")

    # moments of what is still missing of each step
    moments = {"drive": [0.0, 0.0], "response": [0.0, 0.0]}
    for (t0, d0, r0), (t1, d1, r1) in zip(window, window[1:]):
        middle, width = (t0 + t1) / 2 - start, t1 - t0
        missing = {"drive": 1 - ((d0 + d1) / 2 - drive_from) / (drive_to - drive_from),
                   "response": 1 - ((r0 + r1) / 2 - response_from) / (response_to - response_from)}
        for name, share in missing.items():
            moments[name][0] += share * width
            moments[name][1] += 2 * middle * share * width
    delay = moments["response"][0] - moments["drive"][0]
    variance = (moments["response"][1] - moments["response"][0] ** 2) - (moments["drive"][1] - moments["drive"][0] ** 2)
    if not delay > 0:
        raise MeasureError(f"the response leads its drive by {-delay:g} s")
    if not variance > 0:
        raise MeasureError("the response is no wider than its drive")
    return delay, math.sqrt(variance)


def poles(delay, spread, most=8):
    """Number of equal poles whose step has the given delay and spread."""
    return min(most, max(1, round((delay / spread) ** 2)))


def error_pct(model, transistors):
    """Larger relative error of the model's rise and fall against the transistors', in %."""
    errors = []
    for edge in ("rise_ns", "fall_ns"):
        if not transistors[edge] > 0:
            raise MeasureError(f"the transistors' {edge} is {transistors[edge]:g}")
        errors.append(100 * abs(model[edge] - transistors[edge]) / transistors[edge])
    return max(errors)


def write_parameters(path, values):
    """Parameter file of the model: one 'name value' line each."""
    with open(path, "w") as handle:
        handle.write(f"# lishyst model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.6e}\n")


class Run:
    """Decks run in one folder with the corner's header and the cells' netlist."""

    def __init__(self, folder, header, netlist, stdcells):
        self.folder, self.header, self.netlist, self.stdcells = folder, header, netlist, stdcells

    def spice(self, name, body, values):
        title, _, rest = body.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}", f".include {TOP}", f".include {self.stdcells}"]
        lines += [f".param {key}={value:.9g}" for key, value in values.items()]
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n" + rest)

        print(f"model: running {name}.sp", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        failed = [line for line in log.splitlines()
                  if re.match(r"\s*error", line, re.IGNORECASE) or re.search(r"too small|aborted", line, re.IGNORECASE)]
        if result.returncode != 0 or failed:
            raise MeasureError(f"{name}.sp failed: {failed[0] if failed else f'ngspice exit {result.returncode}'}")
        return log

    def template(self, name, values):
        with open(os.path.join(MODEL, f"{name}.sp")) as handle:
            return self.spice(name, handle.read(), values)


def extract(run, vdd, iref, low, high, edge):
    """Every parameter of the model from block runs, and the voltage at the IREF pin."""
    # vdd and iref come from the corner's header
    trip = echoed(run.template("trip", {}), ["hold", "trip_up", "trip_down", "i_powerdown", "i_active"])
    v_trip = (trip["trip_up"] + trip["trip_down"]) / 2

    knee = KNEE * iref
    dc = echoed(run.template("blocks_dc", {"i_low": low, "i_high": high, "i_knee_pos": knee, "i_knee_neg": -knee,
                                           "v_trip": v_trip}),
                ["in_zero", "iref_pin", "v_low", "v_low_knee", "v_high", "v_high_knee", "conveyor_zero", "conveyor_pos",
                 "conveyor_neg", "icn", "icp"])
    if not dc["v_low"] <= dc["v_low_knee"] < v_trip < dc["v_high_knee"] <= dc["v_high"]:
        raise MeasureError(f"CMP rests at {dc['v_low']:.3f}, {dc['v_low_knee']:.3f}, {dc['v_high_knee']:.3f} and "
                           f"{dc['v_high']:.3f} V, not in order about its trip {v_trip:.3f} V")

    ramp_time = 0.5e-6
    run.template("blocks_tran", {"i_low": low, "i_high": high, "v_trip": v_trip, "v_low": dc["v_low"],
                                 "v_high": dc["v_high"], "in_zero": dc["in_zero"], "ramp": ramp_time, "edge": edge})
    names = ["v(cmpr)", "i(vcmpr)", "v(cmpf)", "i(vcmpf)", "@iinl[current]", "i(vconvl)"]
    waves = read(os.path.join(run.folder, "blocks.dat"), names)
    time = waves["time"]
    # Cp over the swing that the copies' current must charge, from the knee to the trip
    cp_rise = capacitance(time, waves["v(cmpr)"], waves["i(vcmpr)"], (1e-6, 1e-6 + ramp_time),
                          (2e-6, 2e-6 + ramp_time), dc["v_low_knee"], v_trip)
    cp_fall = capacitance(time, waves["v(cmpf)"], waves["i(vcmpf)"], (1e-6, 1e-6 + ramp_time),
                          (2e-6, 2e-6 + ramp_time), v_trip, dc["v_high_knee"])
    tau_rise, spread_rise = lag(time, waves["@iinl[current]"], waves["i(vconvl)"], 0.9e-6, 2.9e-6)
    tau_fall, spread_fall = lag(time, waves["@iinl[current]"], waves["i(vconvl)"], 2.9e-6, 4.9e-6)

    offset = dc["conveyor_zero"]
    values = {
        "vdd": vdd,
        "iref": iref,
        "icn": dc["icn"],
        "icp": dc["icp"],
        "offset": offset,
        "gain_pos": (dc["conveyor_pos"] - offset) / iref,
        "gain_neg": (offset - dc["conveyor_neg"]) / iref,
        "tau_rise": tau_rise,
        "tau_fall": tau_fall,
        "poles_rise": poles(tau_rise, spread_rise),
        "poles_fall": poles(tau_fall, spread_fall),
        "cp_rise": cp_rise,
        "cp_fall": cp_fall,
        "input_low": low,
        "v_low": dc["v_low"],
        "input_knee_pos": knee,
        "v_low_knee": dc["v_low_knee"],
        "input_high": high,
        "v_high": dc["v_high"],
        "input_knee_neg": -knee,
        "v_high_knee": dc["v_high_knee"],
        "v_trip": v_trip,
    }

    # output delay with CMP at the slope that the model gives it before the trip
    slope_rise = (values["gain_pos"] * high + offset - values["icn"]) / cp_rise
    slope_fall = -(values["gain_neg"] * low + offset + values["icp"]) / cp_fall
    if not (slope_rise > 0 and slope_fall > 0):
        raise MeasureError("the step does not pass the model's thresholds")
    output = echoed(run.template("output", {"v_low": values["v_low"], "v_high": values["v_high"],
                                            "v_trip": v_trip, "slope_rise": slope_rise, "slope_fall": slope_fall}),
                    ["out_rise", "out_fall"])

    values.update({"out_rise": output["out_rise"], "out_fall": output["out_fall"], "hold": trip["hold"],
                   "i_active": trip["i_active"], "i_powerdown": trip["i_powerdown"]})
    return values, dc["iref_pin"]


def write_stimulus(path, points):
    """Stimulus of the model testbench from points (time, current) or (time, current, pd)."""
    with open(path, "w") as handle:
        handle.write("# time current pd\n")
        for point in points:
            time, current, level = (*point, 0) if len(point) == 2 else point
            handle.write(f"{time:.9e} {current:.9e} {int(level)}\n")


def run_model(folder, parameters, stimulus, step_ns=STEP_NS):
    """The model testbench in Icarus: its log, and its waveforms in folder/model.dat."""
    binary = os.path.join(folder, "model.vvp")
    waves = os.path.join(folder, "model.dat")
    define = lambda name, value: f'-Plishyst_tb.{name}="{value}"'
    command = ["iverilog", "-g2012", "-o", binary, define("PARAMETERS", parameters), define("STIMULUS", stimulus),
               define("WAVES", waves), f"-Plishyst_tb.STEP_NS={step_ns}",
               os.path.join(MODEL, "lishyst.sv"), os.path.join(MODEL, "lishyst_tb.sv")]
    print("model: compiling the model", file=sys.stderr)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"can't run iverilog: {error.strerror}") from None
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")

    print(f"model: running on {stimulus}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        fatal = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line]
        raise MeasureError(f"the model failed: {fatal[0] if fatal else f'vvp exit {result.returncode}'}")
    return log, waves


def thresholds(log):
    """Ith+ and Ith- that the model printed, in A."""
    match = re.search(r"Ith\+ (\S+) A, Ith- (\S+) A", log)
    if not match:
        raise MeasureError("the model printed no thresholds")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise MeasureError(f"the model's thresholds are not numbers: {match.group(0)}") from None


def simulate_model(folder, parameters, points):
    """Model run on the stimulus: its step delays and thresholds."""
    stimulus = os.path.join(folder, "stimulus.txt")
    write_stimulus(stimulus, points)
    log, waves = run_model(folder, parameters, stimulus)
    return step.delays(waves), *thresholds(log)


def simulate_transistors(run):
    """The step bench's stimulus on the corner's netlists."""
    with open(STEP_STIMULUS) as handle:
        body = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    run.spice("step", "\n".join(body) + "\n", {})
    return step.delays(os.path.join(run.folder, "step.dat"))


def figures(path, options):
    unknown = set(options) - {"netlist"}
    if unknown or "netlist" not in options:
        raise MeasureError(f"model takes netlist=PATH only, not {sorted(options)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_IREF", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.dirname(os.path.abspath(path))
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    for needed in (options["netlist"], os.environ["SIGNOFF_HEADER"], stdcells):
        if not os.path.isfile(needed):
            raise MeasureError(f"there is no file {needed}")

    vdd, iref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_IREF"])
    with open(STEP_STIMULUS) as handle:
        points = stimulus(handle.read())
    low, high = min(current for _, current in points), max(current for _, current in points)

    # parameters from the blocks
    run = Run(folder, os.environ["SIGNOFF_HEADER"], options["netlist"], stdcells)
    values, iref_pin = extract(run, vdd, iref, low, high, edge_time(points))
    parameters = os.path.join(folder, "lishyst.par")
    write_parameters(parameters, values)

    # model and transistors on the same step
    model, positive, negative = simulate_model(folder, parameters, points)
    transistors = simulate_transistors(run)

    return {
        "step_error_pct": error_pct(model, transistors),
        "rise_ns": model["rise_ns"],
        "fall_ns": model["fall_ns"],
        "transistor_rise_ns": transistors["rise_ns"],
        "transistor_fall_ns": transistors["fall_ns"],
        "ith_pos_error_pct": 100 * (positive - iref) / iref,
        "ith_neg_error_pct": 100 * (-negative - iref) / iref,
        "cp_rise_ff": values["cp_rise"] * 1e15,
        "cp_fall_ff": values["cp_fall"] * 1e15,
        "tau_rise_ns": values["tau_rise"] * 1e9,
        "tau_fall_ns": values["tau_fall"] * 1e9,
        "poles_rise": values["poles_rise"],
        "poles_fall": values["poles_fall"],
        "v_trip": values["v_trip"],
        "hold_us": values["hold"] * 1e6,
        "iref_pin_v": iref_pin,
    }
