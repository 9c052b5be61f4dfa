"""Long noisy records on the real-number model"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time

from .waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
AMPLITUDES_UA = [1.02, 1.05, 1.06, 1.07, 1.08, 1.1, 1.2, 1.5, 2.0]
NOISE_ROWS = {"noise_low": "low state, NMOS copy", "noise_high": "high state, PMOS copy"}

# -ln(0.05): no event in N trials bounds the rate below 3.0 / N at 95 % confidence
BOUND_95 = -math.log(0.05)

BITS_LINE = re.compile(r"^records: bits amplitude (\S+) A, bits (\d+), ones (\d+), errors (\d+), ber (\S+)$",
                       re.MULTILINE)
WAKE_LINE = re.compile(r"^records: wake input (\S+) A, cycles (\d+), listening (\S+) s, false_edges (\d+)$",
                       re.MULTILINE)


def noise_density(path, corner):
    """Larger input noise density of the two loop states at a corner, from signoff's values.csv.

    Returns (density in A/sqrt(Hz), the row that gave it).
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for row in rows:
        if row.get("row") in NOISE_ROWS and row.get("where") == corner:
            if row.get("unit") != "pA/sqrt(Hz)":
                raise MeasureError(f"{path}: {row['row']} is in {row.get('unit')}, not pA/sqrt(Hz)")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {row['row']} at {corner} is not a number: {row['value']}") from None
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{path}: {row['row']} at {corner} is {value:g}")
            if row["row"] in found:
                raise MeasureError(f"{path} gives {row['row']} at {corner} twice")
            found[row["row"]] = value
    missing = [name for name in NOISE_ROWS if name not in found]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)} at {corner}")
    worst = max(found, key=found.get)
    return found[worst] * 1e-12, worst


def bound(events, trials):
    """Events per trial, or the 95 % upper bound when none was seen: (value, is_bound)."""
    if trials <= 0:
        raise MeasureError(f"{trials} trials give no rate")
    if events < 0 or events > trials:
        raise MeasureError(f"{events} events in {trials} trials")
    if events == 0:
        return BOUND_95 / trials, True
    return events / trials, False


def parse_bits(text):
    """Amplitude, bits, ones sent and errors from a bits run's output."""
    found = BITS_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} bits results, not one")
    amplitude, bits, ones, errors, _ = found[0]
    bits, ones, errors = int(bits), int(ones), int(errors)
    if bits <= 0 or ones > bits or errors > bits:
        raise MeasureError(f"the run judged {bits} bits, {ones} of them ones, with {errors} errors")
    return {"amplitude": float(amplitude), "bits": bits, "ones": ones, "errors": errors}


def parse_wake(text):
    """Input, cycles, listening time and false edges from a wake run's output."""
    found = WAKE_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} wake results, not one")
    current, cycles, seconds, edges = found[0]
    seconds = float(seconds)
    if not (math.isfinite(seconds) and seconds > 0):
        raise MeasureError(f"the run listened for {seconds:g} s")
    return {"input": float(current), "cycles": int(cycles), "seconds": seconds, "edges": int(edges)}


def simulate(folder, name, parameters, settings):
    """Compile and run the records testbench once, returning its output."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary, f'-Precords_tb.PARAMETERS="{parameters}"']
    for key, value in settings.items():
        command.append(f'-Precords_tb.{key}="{value}"' if isinstance(value, str) else f"-Precords_tb.{key}={value}")
    command += [os.path.join(MODEL, "lishyst.sv"), os.path.join(MODEL, "records_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{name}: iverilog failed: {(result.stdout + result.stderr).strip()}")

    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    fatal = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or fatal:
        raise MeasureError(f"{name}: the model failed: {fatal[0] if fatal else f'vvp exit {result.returncode}'}")
    return log


def bits_cell(errors, bits):
    rate, is_bound = bound(errors, bits)
    return f"below {rate:.1e} (no errors, 95 % bound)" if is_bound else f"{rate:.3e}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="signoff's folder of benches/records.toml at that corner")
    parser.add_argument("--out", required=True, help="folder for the Icarus runs")
    parser.add_argument("--amplitudes", type=float, nargs="+", default=AMPLITUDES_UA, metavar="UA")
    parser.add_argument("--bits", type=int, default=100000)
    parser.add_argument("--cycles", type=int, default=5000)
    parser.add_argument("--listen-us", type=float, default=20.0)
    parser.add_argument("--wake-ua", type=float, default=0.8)
    parser.add_argument("--step-ns", type=float, default=5.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    started = time.time()

    # take the model's parameters and the noise from the same signoff run
    try:
        parameters = os.path.abspath(os.path.join(args.run, "spec", "model", args.corner, "lishyst.par"))
        if not os.path.isfile(parameters):
            raise MeasureError(f"there is no parameter file {parameters}")
        density, row = noise_density(os.path.join(args.run, "spec", "values.csv"), args.corner)
    except MeasureError as error:
        print(f"records FAILED at {args.corner}: {error}")
        return 1

    print(f"Records at {args.corner}. Every figure below comes from the real-number model (model/lishyst.sv) in Icarus.")
    print(f"model parameters: {os.path.relpath(parameters, ROOT)} (signoff sim benches/records.toml model, "
          "bank and core extracted, conveyor and output from their schematics)")
    print(f"input noise: {density * 1e12:.3f} pA/sqrt(Hz) one-sided white, the {NOISE_ROWS[row]} at 1 MHz, "
          f"larger of the two states, from .noise in {os.path.relpath(args.run, ROOT)} (signoff sim benches/records.toml noise)")
    print("ngspice devices are silent in transient, so this noise is an estimate from .noise, added to the model's input")
    print(f"model step {args.step_ns:g} ns, noise sigma per step density * sqrt(1 / (2 step)) = "
          f"{density * math.sqrt(1 / (2 * args.step_ns * 1e-9)) * 1e9:.2f} nA, seed {args.seed}")
    print(f"bits: {args.bits} random bits at 2 us a bit, +A for a 1 and -A for a 0 with 10 ns edges, after 2 lead-in "
          "zeros that are not judged; OUT is sampled mid-bit and compared with the bit sent in that bit")
    print(f"wake: {args.wake_ua:g} uA constant, {args.cycles} cycles of 2 us power-down and a {args.listen_us:g} us "
          "listen window from release, OUT rising edges counted in the windows")
    sys.stdout.flush()

    # start the runs, the long wake run first
    common = {"STEP_NS": args.step_ns, "DENSITY": density, "SEED": args.seed}
    jobs = {"wake": {**common, "MODE": "wake", "WAKE_INPUT": args.wake_ua * 1e-6, "CYCLES": args.cycles,
                     "LISTEN_NS": args.listen_us * 1e3}}
    for amplitude in args.amplitudes:
        jobs[f"bits_{amplitude:g}ua"] = {**common, "MODE": "bits", "AMPLITUDE": amplitude * 1e-6, "BITS": args.bits}

    outputs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        futures = {pool.submit(simulate, args.out, name, parameters, settings): name for name, settings in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                outputs[name] = future.result()
                print(f"records: {name} done after {time.time() - started:.0f} s", file=sys.stderr)
            except MeasureError as error:
                failures.append(str(error))
                print(f"records: {error}", file=sys.stderr)

    # print the bit error rate table
    print()
    print(f"| amplitude, uA | bits | ones | errors | BER ({args.corner}, model) |")
    print("|---|---|---|---|---|")
    for amplitude in args.amplitudes:
        name = f"bits_{amplitude:g}ua"
        if name not in outputs:
            print(f"| {amplitude:g} | | | | FAILED |")
            continue
        try:
            result = parse_bits(outputs[name])
            print(f"| {amplitude:g} | {result['bits']} | {result['ones']} | {result['errors']} | "
                  f"{bits_cell(result['errors'], result['bits'])} |")
        except MeasureError as error:
            failures.append(f"{name}: {error}")
            print(f"| {amplitude:g} | | | | FAILED |")

    # print the false wake-ups
    print()
    try:
        if "wake" not in outputs:
            raise MeasureError("no result")
        wake = parse_wake(outputs["wake"])
        rate, is_bound = bound(wake["edges"], wake["seconds"])
        text = f"below {rate:.1f} per s (none seen, 95 % bound 3.0 / listening time)" if is_bound else f"{rate:.3g} per s"
        print(f"false wake-ups at {wake['input'] * 1e6:g} uA ({args.corner}, model): {wake['edges']} rising edges in "
              f"{wake['cycles']} releases, {wake['seconds']:.4g} s of listening, rate {text}")
    except MeasureError as error:
        if "wake" in outputs:
            failures.append(f"wake: {error}")
        print(f"false wake-ups: FAILED, {error}")

    print()
    print(f"records took {time.time() - started:.0f} s")
    if failures:
        print(f"records FAILED at {args.corner}: " + "; ".join(failures))
        return 1
    print(f"records done at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
