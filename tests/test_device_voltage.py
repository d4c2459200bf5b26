"""The device voltage extractor of the switch stress bench, on small cells with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "device_voltage"
SCRIPT = ROOT / "scripts" / "device_voltage.py"
INSTANCE = "x:pair:vdd=vdd,vss=0,a=a,b=b"


def run(data, netlist="cell.spice", instance=INSTANCE):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--data", str(CASES / data),
         "--netlist", str(CASES / netlist), "--instance", instance],
        capture_output=True, text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_gate_peak_of_the_first_device():
    result, figures = run("gate_peak.txt")
    assert result.returncode == 0, result.stderr
    # gate 1.7 V against the NMOS source at 0.2 V
    assert figures["device_v_max"] == pytest.approx(1.5, abs=1e-6)
    # the same gate against the grounded body
    assert figures["device_body_v_max"] == pytest.approx(1.7, abs=1e-6)
    assert "gs of xn" in result.stdout


def test_drain_peak_of_the_second_device():
    result, figures = run("drain_peak.txt")
    assert result.returncode == 0, result.stderr
    # PMOS drain at 1.7 V against its source at 0.1 V, above the NMOS's 1.5 V
    assert figures["device_v_max"] == pytest.approx(1.6, abs=1e-6)
    assert "ds of xp" in result.stdout


def test_missing_data_fails():
    result, figures = run("missing.txt")
    assert result.returncode != 0 and not figures


def test_garbled_data_fails():
    result, figures = run("garbled.txt")
    assert result.returncode != 0 and not figures


def test_unknown_device_fails():
    result, figures = run("gate_peak.txt", netlist="unknown.spice")
    assert result.returncode != 0 and "not a device we know" in result.stderr


def test_missing_node_fails():
    # a port mapped to a net the data does not hold
    result, figures = run("gate_peak.txt", instance="x:pair:vdd=vdd,vss=0,a=a,b=nowhere")
    assert result.returncode != 0 and not figures
