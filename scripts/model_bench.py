#!/usr/bin/env python3
"""The model bench: block runs give the real-number model its parameters at one
corner, then the model and the transistors settle the integrator's 1 V step.

signoff runs it once a corner as a command bench, from the project's root, with
$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST set. Every deck and file
stays in $SIGNOFF_DIR. Any failed simulation, fit or measure exits non-zero.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import figures
import model_fit

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the open-loop benches' loads, MIM squares of 2 pF and 1 pF
LOADS = {"2p": "36.5u", "1p": "25.77u"}
# The response is fitted up to 200 MHz, twice the unity-gain frequency. Above it
# a third pole and the wires turn the phase, which the model leaves out.
FIT_MAX_HZ = 200e6
# T5 and T6 carry equal currents (spice/ota_core.spice)
ALPHA = 0.5
# the integrator bench's step falls in the first transfer after 5.22 us; the
# model's step bench starts at 4.65 us of the transistors' time
STEP_AFTER = 5.22e-6
MODEL_START = 4.65e-6
# The model settles at 5 ps, a fiftieth of its fastest time constant.
MODEL_DT_NS = 0.005
MODEL_FILES = ["model/vetfold_int.sv", "model/step_tb.sv"]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def compose(template, output, params=None):
    """A deck of the corner: its header, its cells, the kit's gates, then the template's body.

    The template's own includes of project files are made absolute.
    """
    lines = (ROOT / template).read_text().splitlines()
    head = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            # gates that the benches use beside those of the cells; a
            # redefinition is ignored, so the netlist's own copies stay
            f".include {Path(environment('PDK_ROOT')) / KIT_CELLS}"]
    for name, value in (params or {}).items():
        head.append(f".param {name}={value}")
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"(\.include\s+)(spice/|bench/)(\S+)", line)
        if match:
            line = f"{match.group(1)}{ROOT / (match.group(2) + match.group(3))}"
        body.append(line)
    Path(output).write_text("\n".join(head + body) + "\n")


def ngspice(folder, deck):
    """Run one deck in batch, return its log; an error line or a failed exit fails."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or \
                "doAnalyses: TRAN:  Timestep too small" in line:
            raise BenchError(f"{deck}: {line.strip()} (see {log})")
    return text


def echoed(text, names, deck):
    """Values echoed as 'name = number' in a log."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"{deck} printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck} printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck} printed {name} = {found[0]}")
    return values


def table(folder, name, columns):
    try:
        return figures.load(str(folder / name), columns, scale=columns[0])
    except figures.FigureError as error:
        raise BenchError(str(error)) from None


def capacitance_at(freq, admittance_im, hz=1e6):
    n = int(np.argmin(np.abs(freq - hz)))
    return admittance_im[n] / (2 * math.pi * freq[n])


def mim_area_on(netlist, node, cell="ota_core"):
    """Total w l of the MIM capacitors of cell from node to vdd, in m2."""
    inside, area = False, 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and "cap_cmim" in words and \
                {words[1], words[2]} == {node, "vdd"}:
            size = dict(re.findall(r"(\w+)=(\S+)", line))
            area += spice_number(size["w"]) * spice_number(size["l"])
    if area == 0:
        raise BenchError(f"no MIM capacitor from {node} to vdd in {cell} of {netlist}")
    return area


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise BenchError(f"cannot read the number {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def open_loop_runs(folder):
    """AC, output range and slew of the OTA at both loads."""
    runs = {}
    for tag, width in LOADS.items():
        deck = f"model_ota_{tag}.sp"
        compose("bench/model_ota.sp", folder / deck, {"load_wl": width})
        text = ngspice(folder, deck)
        for name in ("ota_ac.txt", "ota_slew.txt"):
            os.replace(folder / name, folder / f"{Path(name).stem}_{tag}.txt")
        values = echoed(text, ["cm_error_mv"], deck)
        if abs(values["cm_error_mv"]) >= 20:
            raise BenchError(f"{deck}: output common mode {values['cm_error_mv']:.3g} mV off vcm_out")
        ac = table(folder, f"ota_ac_{tag}.txt",
                   ["frequency", "gain_re", "gain_im", "yin_re", "yin_im", "yload_im", "ymim_im"])
        slew = table(folder, f"ota_slew_{tag}.txt", ["time", "vod", "vin_diff"])
        runs[tag] = (values, ac, slew)
    return runs


def rail(finals):
    """The output's rail, the lowest of the open-loop steps' final vod."""
    if not finals:
        raise BenchError("no open-loop step")
    for final in finals:
        if not final > 0:
            raise BenchError(f"an open-loop step ends at {final:g} V, not above zero")
    return min(finals)


def final_level(times, vod, span=2e-9):
    """Mean vod over the last span of a record."""
    last = times >= times[-1] - span
    if last.sum() < 2:
        raise BenchError("the open-loop step has too few points at its end")
    return float(np.mean(vod[last]))


def switch_parameters(switch):
    """The model's switch parameters from model_switch.sp's figures."""
    for name, value in switch.items():
        if not value > 0:
            raise BenchError(f"model_switch.sp gave {name} = {value:g}")
    return {
        "c_sum": switch["c_summing"],
        "r_transfer": switch["r_input"] + switch["r_summing"],
        "r_cal": switch["r_cal"],
        "r_reset": switch["r_reset"],
        # the model counts its phases in ns
        "t_on": switch["t_on"] * 1e9,
    }


def parameters(folder):
    """The model's parameters from the block runs, and the figures of the fit."""
    runs = open_loop_runs(folder)
    fits, loads, fit_errors = {}, {}, []
    for tag, (_, ac, _) in runs.items():
        freq = ac["frequency"]
        gain = ac["gain_re"] + 1j * ac["gain_im"]
        try:
            fits[tag], gain_db, phase_deg = model_fit.fit_open_loop(freq, gain, FIT_MAX_HZ)
        except model_fit.FitError as error:
            raise BenchError(f"load {tag}: {error}") from None
        fit_errors.append((gain_db, phase_deg))
        loads[tag] = capacitance_at(freq, ac["yload_im"])
    ac_2p = runs["2p"][1]
    c_mim = capacitance_at(ac_2p["frequency"], ac_2p["ymim_im"])
    c_in = capacitance_at(ac_2p["frequency"], ac_2p["yin_im"], hz=10e6)

    c_b, gm0 = model_fit.output_and_gm(fits["2p"], loads["2p"], fits["1p"], loads["1p"])
    # CA from the netlist's MIM area on VA, at this corner's MIM density
    ca = mim_area_on(environment("SIGNOFF_NETLIST"), "int_p") * c_mim / (25.77e-6 ** 2)
    params = model_fit.ota_parameters(fits["2p"], loads["2p"], c_b, gm0, ca, ALPHA)

    # boost limit from the held outputs, then slew and knee from the 1 pF
    # step, then the boost limit again less the feedforward path's own limit
    compose("bench/model_held.sp", folder / "model_held.sp")
    ngspice(folder, "model_held.sp")
    held = table(folder, "ota_held.txt", ["v-sweep", "iod", "va"])
    gm_ff = (1 - ALPHA) * params["gm_in"]
    steps = {tag: (slew["time"] - slew["time"][0], slew["vin_diff"], slew["vod"] - slew["vod"][0])
             for tag, (_, _, slew) in runs.items()}
    params["v_rail"] = rail([final_level(times, vod) for times, _, vod in steps.values()])
    params["i_slew"] = None
    for _ in range(2):
        params["i_boost"] = model_fit.boost_limit(held["v-sweep"], held["iod"], held["va"], gm_ff,
                                                  params["i_slew"])
        params["i_slew"], params["v_knee"], low_rise, high_rise = model_fit.slew_and_knee(
            params, loads["1p"], *steps["1p"], params["v_rail"])

    # DAC step referred to the input
    compose("bench/model_dac.sp", folder / "model_dac.sp")
    text = ngspice(folder, "model_dac.sp")
    dac = echoed(text, ["cm_error_mv", "vid_mid", "vid_up", "vid_half"], "model_dac.sp")
    params["v_unit"] = (dac["vid_up"] - dac["vid_mid"]) / 2
    half = dac["vid_half"] - dac["vid_mid"]
    if params["v_unit"] <= 0:
        raise BenchError(f"a code step moves the balance by {2 * params['v_unit'] * 1e3:.3g} mV, "
                         "not up as the logic expects")
    if not 0.5 < half / params["v_unit"] < 1.5:
        raise BenchError(f"trim_half moves the balance by {half * 1e3:.3g} mV, not one unit "
                         f"of {params['v_unit'] * 1e3:.3g} mV")

    # switches and the summing node
    compose("bench/model_switch.sp", folder / "model_switch.sp")
    text = ngspice(folder, "model_switch.sp")
    params.update(switch_parameters(
        echoed(text, ["r_input", "r_summing", "c_summing", "r_cal", "r_reset", "t_on"],
               "model_switch.sp")))
    params.update({"c_in": c_in, "cs": c_mim, "ci": c_mim, "cl": c_mim})
    fit = fits["2p"]
    figures_out = {
        "fit_dc_gain_db": 20 * math.log10(fit["a0"]),
        "fit_p1_khz": fit["p1"] / (2 * math.pi) / 1e3,
        "fit_pa_mhz": fit["pa"] / (2 * math.pi) / 1e6,
        "fit_wz_mhz": fit["wz"] / (2 * math.pi) / 1e6,
        "fit_p2_mhz": fit["p2"] / (2 * math.pi) / 1e6,
        "fit_gain_error_db": max(error for error, _ in fit_errors),
        "fit_phase_error_deg": max(error for _, error in fit_errors),
        "slew_rise_ns": low_rise * 1e9,
        "knee_rise_ns": high_rise * 1e9,
    }
    return params, figures_out


# names of the model's parameters, in model/vetfold_int.sv
MODEL_PARAMETERS = ["alpha", "gm_in", "gm_b", "ro_a", "ca", "ro_b", "c_b", "p_fold", "i_slew",
                    "i_boost", "v_knee", "v_rail", "c_in", "cs", "ci", "cl", "c_sum", "r_transfer", "r_cal",
                    "r_reset", "v_unit", "t_on"]


def write_parameters(params, path, corner):
    lines = [f"// model parameters at {corner}, written by scripts/model_bench.py from its block runs"]
    for name in MODEL_PARAMETERS:
        lines.append(f"defparam dut.{name} = {params[name]:.6e};")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder):
    """The model's step bench in Icarus, with this corner's parameters."""
    iverilog = os.environ.get("IVERILOG", "iverilog")
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", '-DMODEL_PARAMS="model_params.svh"',
               "-o", "model_step.vvp"] + [str(ROOT / name) for name in MODEL_FILES]
    for step in (command, ["vvp", "-n", "model_step.vvp"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        (folder / "model_run.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{step[0]} exited {result.returncode} (see model_run.log)")


def settle_ns(folder, name, step_after):
    data = table(folder, name, ["time", "vod", "phi1", "phi2"])
    try:
        settled, step = figures.settle(data, step_after, 1e-3, 5.0)
    except figures.FigureError as error:
        raise BenchError(f"{name}: {error}") from None
    return settled * 1e9, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--params-only", action="store_true",
                        help="stop after the block runs and the model's parameters")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        params, fit_figures = parameters(folder)
        write_parameters(params, folder / "model_params.svh", corner)
        out = dict(fit_figures)
        out.update({
            "gm_ff_ms": (1 - params["alpha"]) * params["gm_in"] * 1e3,
            "gm_b_ms": params["gm_b"] * 1e3,
            "ro_a_kohm": params["ro_a"] / 1e3,
            "ro_b_kohm": params["ro_b"] / 1e3,
            "c_b_pf": params["c_b"] * 1e12,
            "c_in_pf": params["c_in"] * 1e12,
            "c_sum_ff": params["c_sum"] * 1e15,
            "i_slew_ua": params["i_slew"] * 1e6,
            "i_boost_ua": params["i_boost"] * 1e6,
            "v_knee_v": params["v_knee"],
            "v_rail_v": params["v_rail"],
            "v_unit_mv": params["v_unit"] * 1e3,
            "r_transfer_ohm": params["r_transfer"],
            "t_on_ns": params["t_on"],
        })
        figures.print_figures(out)
        if args.params_only:
            return 0

        # the transistors' step, the integrator bench's own deck
        compose("bench/integrator.sp", folder / "integrator.sp")
        ngspice(folder, "integrator.sp")
        transistor_ns, transistor_step = settle_ns(folder, "integrator.txt", STEP_AFTER)

        with open(folder / "model_params.svh", "a") as stream:
            stream.write(f"defparam dut.dt = {MODEL_DT_NS};\n")
        run_model(folder)
        model_ns, model_step = settle_ns(folder, "model_step.txt", STEP_AFTER - MODEL_START)

        figures.print_figures({
            "settle_transistor_ns": transistor_ns,
            "settle_model_ns": model_ns,
            "step_transistor_v": transistor_step,
            "step_model_v": model_step,
            "settle_error_pct": model_fit.settle_error_pct(model_ns, transistor_ns),
        })
    except (BenchError, model_fit.FitError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
