"""Known answers for the model's fit, its parameters and its settling error."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
TWO_PI = 2 * math.pi

# a response like the OTA's at typical, 2 pF
KNOWN = {"a0": 2.3e4, "p1": TWO_PI * 106e3, "pa": TWO_PI * 1.13e6,
         "wz": TWO_PI * 24.6e6, "p2": TWO_PI * 430e6}


def response(values, f_max=10e9):
    freq = np.logspace(3, math.log10(f_max), 281)
    return freq, model_fit.open_loop(2j * math.pi * freq, **values)


def test_fit_recovers_poles_and_zero():
    freq, gain = response(KNOWN)
    fitted, gain_db, phase_deg = model_fit.fit_open_loop(freq, gain, 200e6)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert gain_db < 0.01 and phase_deg < 0.1


def test_fit_follows_a_doubled_zero():
    moved = dict(KNOWN, wz=2 * KNOWN["wz"])
    freq, gain = response(moved)
    fitted, _, _ = model_fit.fit_open_loop(freq, gain, 200e6)
    assert fitted["wz"] == pytest.approx(moved["wz"], rel=0.02)
    assert fitted["pa"] == pytest.approx(KNOWN["pa"], rel=0.02)


def test_fit_refuses_a_right_half_plane_zero():
    # A zero at -wz in place of +wz turns the phase the other way, which no
    # set of the model's left-half-plane poles and zero reproduces.
    freq = np.logspace(3, 9, 241)
    s = 2j * math.pi * freq
    v = KNOWN
    gain = v["a0"] * (1 - s / v["wz"]) / ((1 + s / v["p1"]) * (1 + s / v["pa"]) * (1 + s / v["p2"]))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_open_loop(freq, gain, 200e6)


def test_fit_refuses_a_pole_that_it_leaves_out():
    # a third pole at 80 MHz, within the band, is more than the fit can follow
    freq, gain = response(KNOWN)
    gain = gain / (1 + 2j * math.pi * freq / (TWO_PI * 80e6))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_open_loop(freq, gain, 200e6)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "zero"])
def test_fit_refuses_garbled_input(garble):
    freq, gain = response(KNOWN)
    if garble == "nan":
        gain[50] = complex(float("nan"), 0)
    elif garble == "short":
        freq, gain = freq[:5], gain[:5]
    elif garble == "backwards":
        freq = freq[::-1].copy()
    else:
        gain[10] = 0
    with pytest.raises(model_fit.FitError):
        model_fit.fit_open_loop(freq, gain, 200e6)


def test_output_capacitance_and_gm_from_two_loads():
    gm0, c_b = 50e-3, 1.4e-12
    fits = {}
    for load in (2e-12, 1e-12):
        # a0 p1 = gm0 / (load + c_b), with a0 the same at both loads
        fits[load] = {"a0": 2.3e4, "p1": gm0 / ((load + c_b) * 2.3e4)}
    c, g = model_fit.output_and_gm(fits[2e-12], 2e-12, fits[1e-12], 1e-12)
    assert c == pytest.approx(c_b, rel=1e-9)
    assert g == pytest.approx(gm0, rel=1e-9)
    # the loads named the other way round give the same answer
    c, g = model_fit.output_and_gm(fits[1e-12], 1e-12, fits[2e-12], 2e-12)
    assert c == pytest.approx(c_b, rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.output_and_gm(fits[2e-12], 2e-12, fits[2e-12], 2e-12)


def test_ota_parameters_known_answer():
    fit = {"a0": 1e4, "p1": 1e6, "pa": 1e7, "wz": 2e8, "p2": 3e9}
    p = model_fit.ota_parameters(fit, 2e-12, 1e-12, 40e-3, 10e-12, 0.5)
    # gm_ff = gm0 pa / wz = 2 mS, gm_in = 4 mS, ro_a = 10 kOhm
    assert p["gm_in"] == pytest.approx(4e-3)
    assert p["ro_a"] == pytest.approx(1e4)
    # gm0 - gm_ff = alpha gm_in gm_b ro_a, so gm_b = 38 mS / (0.5 4 mS 10 kOhm)
    assert p["gm_b"] == pytest.approx(38e-3 / 20)
    assert p["ro_b"] == pytest.approx(1e4 / 40e-3)
    assert p["p_fold"] == 3e9


def held_sweep(i_boost, g=1.0e-3, gm_ff=2.4e-3):
    vid = np.linspace(-0.06, 0.06, 241)
    va = 0.9 * np.tanh(vid / 0.02)
    return vid, gm_ff * vid + i_boost * np.tanh(g * va / i_boost), va


def test_boost_limit_known_answer():
    vid, iod, va = held_sweep(0.35e-3)
    assert model_fit.boost_limit(vid, iod, va, 2.4e-3) == pytest.approx(0.35e-3, rel=0.03)
    vid, iod, va = held_sweep(0.7e-3)
    assert model_fit.boost_limit(vid, iod, va, 2.4e-3) == pytest.approx(0.7e-3, rel=0.03)


def test_boost_limit_with_a_limited_feedforward():
    vid, _, va = held_sweep(0.35e-3)
    iod = 0.3e-3 * np.tanh(2.4e-3 * vid / 0.3e-3) + 0.35e-3 * np.tanh(1.0e-3 * va / 0.35e-3)
    assert model_fit.boost_limit(vid, iod, va, 2.4e-3, 0.3e-3) == pytest.approx(0.35e-3, rel=0.02)


def test_boost_limit_refuses_bad_sweeps():
    vid, iod, va = held_sweep(0.35e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.boost_limit(vid, iod, -va, 2.4e-3)
    garbled = iod.copy()
    garbled[3] = float("nan")
    with pytest.raises(model_fit.FitError):
        model_fit.boost_limit(vid, garbled, va, 2.4e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.boost_limit(vid[:5], iod[:5], va[:5], 2.4e-3)
    # a straight line never saturates
    with pytest.raises(model_fit.FitError):
        model_fit.boost_limit(vid, 2.4e-3 * vid + 1e-3 * va, va, 2.4e-3)


OTA = {"gm_in": 4.74e-3, "gm_b": 1.46e-3, "ro_a": 14.5e3, "ca": 9.6e-12, "ro_b": 436e3,
       "c_b": 1.15e-12, "p_fold": 2.37e9, "alpha": 0.5, "i_boost": 0.36e-3}


def step_input(t):
    return 0.4 * (1 - math.exp(-max(t - 1e-9, 0) / 0.4e-9))


def test_open_loop_step_slews_at_i_slew():
    # with no boost and no knee the rise is i_slew into load plus c_b
    params = dict(OTA, i_slew=0.3e-3, i_boost=1e-12, v_knee=2.0, v_rail=3.0)
    times, vod = model_fit.open_loop_step(params, 1e-12, step_input, 5e-12, 12e-9)
    rate = 0.4 / model_fit.rise_time(times, vod, 0.1, 0.5)
    assert rate == pytest.approx(0.3e-3 / 2.15e-12, rel=0.03)


def test_outward_current_falls_beyond_the_knee_only():
    assert model_fit.outward(0.2, 1e-3, 0.4, 1.0) == 1e-3
    assert model_fit.outward(0.7, 1e-3, 0.4, 1.0) == pytest.approx(0.5e-3)
    assert model_fit.outward(-0.7, -1e-3, 0.4, 1.0) == pytest.approx(-0.5e-3)
    # driving back toward zero keeps its whole current
    assert model_fit.outward(0.7, -1e-3, 0.4, 1.0) == -1e-3
    assert model_fit.outward(1.1, 1e-3, 0.4, 1.0) == 0.0


def test_slew_and_knee_recover_their_own_step():
    params = dict(OTA, i_slew=0.35e-3, v_knee=0.35, v_rail=1.15)
    times, vod = model_fit.open_loop_step(params, 1e-12, step_input, 10e-12, 25e-9)
    vid = np.array([step_input(t) for t in times])
    slew, knee, low, high = model_fit.slew_and_knee(OTA, 1e-12, times, vid, vod, 1.15)
    assert slew == pytest.approx(0.35e-3, rel=0.03)
    assert knee == pytest.approx(0.35, abs=0.02)
    # the rise above the knee is the slower one
    assert high > low


def test_slew_and_knee_need_a_rise_and_a_rail():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(model_fit.FitError):
        model_fit.slew_and_knee(OTA, 1e-12, times, np.full(101, 0.4), np.zeros(101), 1.15)
    params = dict(OTA, i_slew=0.35e-3, v_knee=0.35, v_rail=1.15)
    times, vod = model_fit.open_loop_step(params, 1e-12, step_input, 10e-12, 25e-9)
    vid = np.array([step_input(t) for t in times])
    with pytest.raises(model_fit.FitError):
        model_fit.slew_and_knee(OTA, 1e-12, times, vid, vod, 0.8)
    garbled = vod.copy()
    garbled[40] = float("nan")
    with pytest.raises(model_fit.FitError):
        model_fit.slew_and_knee(OTA, 1e-12, times, vid, garbled, 1.15)


def test_settle_error_is_a_magnitude():
    # the model settling early gives a positive error, as one settling late does
    assert model_fit.settle_error_pct(40.0, 50.0) == pytest.approx(20.0)
    assert model_fit.settle_error_pct(50.0, 40.0) == pytest.approx(25.0)
    assert model_fit.settle_error_pct(46.1, 46.1) == 0.0


@pytest.mark.parametrize("pair", [(40.0, 0.0), (-1.0, 50.0), (float("nan"), 50.0), (40.0, float("inf"))])
def test_settle_error_refuses_bad_times(pair):
    with pytest.raises(model_fit.FitError):
        model_fit.settle_error_pct(*pair)


def test_rail_is_the_lowest_final_level():
    assert model_bench.rail([1.16, 1.03]) == pytest.approx(1.03)
    assert model_bench.rail([1.03, 1.16]) == pytest.approx(1.03)
    with pytest.raises(model_bench.BenchError):
        model_bench.rail([1.1, -0.2])
    with pytest.raises(model_bench.BenchError):
        model_bench.rail([])


def test_final_level_is_the_mean_of_the_last_two_ns():
    times = np.linspace(0, 40e-9, 4001)
    vod = np.where(times > 38e-9, 1.2, 0.0)
    assert model_bench.final_level(times, vod) == pytest.approx(1.2, rel=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.final_level(times[:1], vod[:1])


def test_capacitance_from_admittance():
    freq = np.logspace(3, 10, 281)
    admittance_im = 2 * math.pi * freq * 1e-12
    assert model_bench.capacitance_at(freq, admittance_im) == pytest.approx(1e-12, rel=1e-9)
    assert model_bench.capacitance_at(freq, 0.5 * admittance_im, hz=10e6) == pytest.approx(0.5e-12, rel=1e-9)


def test_switch_parameters_sum_the_transfer_path():
    found = model_bench.switch_parameters({"r_input": 61.5, "r_summing": 63.2, "c_summing": 56.6e-15,
                                           "r_cal": 246.7, "r_reset": 60.7, "t_on": 1.57e-10})
    assert found["r_transfer"] == pytest.approx(124.7)
    assert found["c_sum"] == pytest.approx(56.6e-15)
    # the model counts t_on in ns
    assert found["t_on"] == pytest.approx(0.157)
    with pytest.raises(model_bench.BenchError):
        model_bench.switch_parameters({"r_input": 61.5, "r_summing": -1.0, "c_summing": 56.6e-15,
                                       "r_cal": 246.7, "r_reset": 60.7, "t_on": 1.57e-10})


def test_mim_area_counts_only_the_cells_node_to_vdd():
    area = model_bench.mim_area_on(CASES / "netlist.spice", "int_p")
    assert area == pytest.approx((73e-6 ** 2) + (33e-6 ** 2))
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_area_on(CASES / "netlist.spice", "cross_p")


def test_echoed_values_once_and_numeric():
    text = "r_cal = 224.1\nr_reset = 60.7\nc = 1e-13\n"
    assert model_bench.echoed(text, ["r_cal", "r_reset"], "deck") == {"r_cal": 224.1, "r_reset": 60.7}
    for bad in ("r_cal = 1\nr_cal = 2\n", "", "r_cal = abc\n", "r_cal = nan\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.echoed(bad, ["r_cal"], "deck")


def test_spice_numbers():
    assert model_bench.spice_number("72.99999u") == pytest.approx(72.99999e-6)
    assert model_bench.spice_number("2") == 2.0
    assert model_bench.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("3meg")
