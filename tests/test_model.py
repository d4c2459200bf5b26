"""The real-number model in Icarus: its known answers, and its step against the same equations in Python."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import figures  # noqa: E402
import model_fit  # noqa: E402

IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

# a typical set, written to the model by defparam and used by the Python equations
PARAMS = {"alpha": 0.5, "gm_in": 4.724e-3, "gm_b": 1.492e-3, "ro_a": 14.36e3, "ca": 9.667e-12,
          "ro_b": 434.6e3, "c_b": 1.153e-12, "p_fold": 2.370e9, "i_slew": 0.3685e-3,
          "i_boost": 0.3603e-3, "v_knee": 0.341, "v_rail": 1.158, "c_in": 0.3955e-12,
          "cs": 1.0e-12, "ci": 1.0e-12, "cl": 1.0e-12, "c_sum": 56.6e-15, "r_transfer": 124.3,
          "t_on": 0.157}


def run(folder, sources, defines=()):
    subprocess.run(IVERILOG + list(defines) + ["-o", "sim.vvp"] + [str(ROOT / s) for s in sources],
                   cwd=folder, check=True)
    return subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, check=True,
                          capture_output=True, text=True).stdout


def test_model_known_answers(tmp_path):
    out = run(tmp_path, ["model/vetfold_int.sv", "tests/model_tb.sv"])
    lines = [line for line in out.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1, out
    assert lines[0] == "failures = 0", out


def python_transfer(p, y0, vin, dt=5e-12, duration=99e-9):
    """vod through one transfer phase, the model's equations in numpy, from settled."""
    cx, cy = p["c_in"] + p["c_sum"], p["cl"] + p["c_b"]
    det = (p["ci"] + cx) * (p["ci"] + cy) - p["ci"] ** 2
    gm_ff = (1 - p["alpha"]) * p["gm_in"]
    v_lim = p["i_slew"] / gm_ff

    def slope(t, s):
        x, y, vcs, va, i = s
        vl = v_lim * math.tanh(-x / v_lim)
        ib = p["i_boost"] * math.tanh(p["gm_b"] * va / p["i_boost"])
        i_cs = (x - vcs) / p["r_transfer"] if t >= p["t_on"] * 1e-9 else 0.0
        ix = -i_cs
        iy = model_fit.outward(y, i, p["v_knee"], p["v_rail"]) - y / p["ro_b"]
        return np.array([((p["ci"] + cy) * ix + p["ci"] * iy) / det,
                         (p["ci"] * ix + (p["ci"] + cx) * iy) / det,
                         i_cs / p["cs"],
                         (p["alpha"] * p["gm_in"] * vl - va / p["ro_a"]) / p["ca"],
                         p["p_fold"] * (gm_ff * vl + ib - i)])

    return model_fit.runge_kutta(slope, np.array([0.0, y0, -vin, 0.0, 0.0]), dt, duration, 1)


def test_model_step_follows_its_equations(tmp_path):
    lines = [f"defparam dut.{name} = {value!r};" for name, value in PARAMS.items()]
    (tmp_path / "params.svh").write_text("\n".join(lines + ["defparam dut.dt = 0.005;"]) + "\n")
    run(tmp_path, ["model/vetfold_int.sv", "model/step_tb.sv"], ['-DMODEL_PARAMS="params.svh"'])
    table = figures.load(str(tmp_path / "model_step.txt"), ["time", "vod", "phi1", "phi2"])
    settled, step = figures.settle(table, 0.57e-6, 1e-3, 5.0)

    # the transfer of +1 V, from the rise of phi2 after 0.57 us
    time, vod, phi2 = table["time"], table["vod"], table["phi2"]
    rises = np.nonzero((phi2[1:] > 0.5) & (phi2[:-1] < 0.5))[0] + 1
    start = int(rises[time[rises] > 0.57e-6][0])
    reference_t, reference = python_transfer(PARAMS, vod[start - 1], 1.0)
    model = np.interp(reference_t, time[start:] - time[start], vod[start:])
    # The file's 50 ps rows blur the slew at 0.2 V/ns by a few mV.
    error = np.abs(model - reference)
    assert np.max(error[reference_t > 1e-9]) < 10e-3
    assert np.max(error[reference_t > 30e-9]) < 1e-3

    final = reference[-1]
    outside = np.nonzero(np.abs(reference - final) > 1e-3 * abs(final - reference[0]))[0]
    assert settled * 1e9 == pytest.approx(reference_t[outside[-1]] * 1e9, rel=0.02)
    assert step == pytest.approx(1.0, abs=2e-3)
