"""Verilog stub of the macro in Yosys and Icarus."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "model" / "lishyst_stub.v"
TOP = ROOT / "netlist" / "lishyst.spice"
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IN": "input", "IREF": "input", "PD": "input", "OUT": "output"}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def schematic_ports():
    match = re.search(r"(?im)^\.subckt\s+lishyst\s+(.*)$", TOP.read_text())
    assert match, f"{TOP} has no .subckt lishyst"
    return match.group(1).split()


def yosys_ports(tmp_path, defines):
    result_path = tmp_path / "stub.json"
    script = f"read_verilog {defines} {STUB}; write_json {result_path}"
    print(f"yosys -p \"{script}\"")
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True)
    module = json.loads(result_path.read_text())["modules"]["lishyst"]
    assert int(module["attributes"].get("blackbox", "0"), 2) == 1
    return {name: port["direction"] for name, port in module["ports"].items()}


def test_yosys_with_power_pins(tmp_path):
    ports = yosys_ports(tmp_path, "-DUSE_POWER_PINS")
    assert list(ports) == schematic_ports()
    assert ports == DIRECTIONS


def test_yosys_without_power_pins(tmp_path):
    ports = yosys_ports(tmp_path, "")
    assert list(ports) == [name for name in schematic_ports() if name not in ("VDD", "VSS")]
    assert ports == {name: way for name, way in DIRECTIONS.items() if name not in ("VDD", "VSS")}


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles(tmp_path, defines):
    command = [tool("iverilog"), *defines, "-o", str(tmp_path / "stub.vvp"), str(STUB)]
    print(" ".join(command))
    subprocess.run(command, check=True)
