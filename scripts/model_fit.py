"""Parameters of the real-number model from the OTA's block runs, and the model's settling error.

Every voltage and current is differential, every capacitance that of one side,
as in model/vetfold_int.sv.
"""

import math

import numpy as np


class FitError(Exception):
    pass


# open-loop response

FIT_NAMES = ("a0", "p1", "pa", "wz", "p2")
# largest errors of an accepted fit, within its band
FIT_GAIN_DB = 1.5
FIT_PHASE_DEG = 5.0


def open_loop(s, a0, p1, pa, wz, p2):
    """a0 (1 + s/wz) / ((1 + s/p1)(1 + s/pa)(1 + s/p2)), poles and zero in rad/s."""
    return a0 * (1 + s / wz) / ((1 + s / p1) * (1 + s / pa) * (1 + s / p2))


def _first_guess(freq, gain):
    """Start values read off the response: the DC gain, -45 deg for p1 and a doublet and pole about it."""
    a0 = abs(gain[0])
    phase = np.unwrap(np.angle(gain))
    below = np.nonzero(phase < -math.pi / 4)[0]
    if len(below) == 0:
        raise FitError("the phase never reaches -45 deg, so there is no dominant pole in the data")
    p1 = 2 * math.pi * freq[below[0]]
    unity = np.nonzero(np.abs(gain) < 1)[0]
    f_unity = freq[unity[0]] if len(unity) else freq[-1]
    return np.log([a0, p1, 10 * p1, 2 * math.pi * f_unity / 5, 2 * math.pi * f_unity * 4])


def fit_open_loop(freq, gain, f_max, iterations=200):
    """Fit a0, p1, pa, wz, p2 to a complex response up to f_max.

    Levenberg-Marquardt on the logarithms of the five values, so each stays
    positive, with the complex log of model over data as the error: its real
    part is the gain error in nepers and its imaginary part the phase error.
    Returns the values and the largest gain (dB) and phase (deg) errors.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 10:
        raise FitError("the response needs at least 10 points of frequency and gain")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise FitError("the response holds a value that is not finite, or a zero gain")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("frequencies must be positive and rising")
    keep = freq <= f_max
    if keep.sum() < 10:
        raise FitError(f"fewer than 10 points below {f_max:g} Hz")
    freq, gain = freq[keep], gain[keep]
    s = 2j * math.pi * freq

    def errors(logs):
        with np.errstate(all="ignore"):
            e = np.log(open_loop(s, *np.exp(logs)) / gain)
        return np.concatenate([e.real, e.imag])

    logs = _first_guess(freq, gain)
    e = errors(logs)
    cost = e @ e
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(e), len(logs)))
        for k in range(len(logs)):
            nudged = logs.copy()
            nudged[k] += 1e-6
            jacobian[:, k] = (errors(nudged) - e) / 1e-6
        gradient = jacobian.T @ e
        normal = jacobian.T @ jacobian
        if not np.all(np.isfinite(normal)):
            raise FitError("the fit ran out of range")
        while True:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            except np.linalg.LinAlgError:
                raise FitError("the fit met a singular step") from None
            trial = errors(logs + step)
            if np.all(np.isfinite(trial)) and trial @ trial < cost:
                logs, e, cost = logs + step, trial, trial @ trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(step)) < 1e-9:
            break

    values = dict(zip(FIT_NAMES, np.exp(logs)))
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError("the fit ran out of range")
    if values["pa"] < values["p1"]:
        raise FitError("the fit put the doublet's pole below the dominant pole")
    if values["wz"] < values["pa"]:
        raise FitError("the fit put the zero below the doublet's pole, so there is no boost")
    if values["p2"] < values["wz"]:
        raise FitError("the fit put the non-dominant pole below the zero")
    residual = np.log(open_loop(s, *np.exp(logs)) / gain)
    gain_db = float(np.max(np.abs(residual.real)) * 20 / math.log(10))
    phase_deg = float(np.max(np.abs(residual.imag)) * 180 / math.pi)
    if gain_db > FIT_GAIN_DB or phase_deg > FIT_PHASE_DEG:
        raise FitError(f"the fit is {gain_db:.3g} dB and {phase_deg:.3g} deg off the response, "
                       f"beyond {FIT_GAIN_DB} dB or {FIT_PHASE_DEG} deg")
    return values, gain_db, phase_deg


def output_and_gm(fit_a, load_a, fit_b, load_b):
    """Output capacitance c_b and DC transconductance gm0 from two loads.

    a0 p1 = gm0 / (load + c_b) at each load, so the two products give both.
    """
    product_a = fit_a["a0"] * fit_a["p1"]
    product_b = fit_b["a0"] * fit_b["p1"]
    if load_a == load_b:
        raise FitError("the two loads are equal")
    ratio = product_b / product_a
    if ratio == 1:
        raise FitError("the two loads give the same gain-bandwidth")
    c_b = (load_a - ratio * load_b) / (ratio - 1)
    if c_b <= 0:
        raise FitError(f"the loads give a negative output capacitance ({c_b:g} F)")
    return c_b, product_a * (load_a + c_b)


def ota_parameters(fit, load, c_b, gm0, ca, alpha):
    """The model's OTA parameters, named as the circuit names them, from the fit at one load.

    gm_ff = gm0 pa / wz is the transconductance above the doublet, (1 - alpha)
    gm_in. ro_a = 1 / (pa ca), and gm0 = gm_ff + alpha gm_in gm_b ro_a gives gm_b.
    """
    gm_ff = gm0 * fit["pa"] / fit["wz"]
    gm_in = gm_ff / (1 - alpha)
    ro_a = 1 / (fit["pa"] * ca)
    gm_b = (gm0 - gm_ff) / (alpha * gm_in * ro_a)
    return {
        "gm_in": gm_in,
        "gm_b": gm_b,
        "ro_a": ro_a,
        "ro_b": fit["a0"] / gm0,
        "c_b": c_b,
        "p_fold": fit["p2"],
        "alpha": alpha,
        "ca": ca,
    }


# boost limit

def boost_limit(vid, iod, va, gm_ff, i_slew=None):
    """Largest boost current, from the OTA with its outputs held.

    The boost current is the output current less the feedforward current,
    gm_ff vid, or i_slew tanh(gm_ff vid / i_slew) once i_slew is known, and is
    fitted as i_boost tanh(g va / i_boost) over g and i_boost, by a search on
    a grid.
    """
    vid, iod, va = (np.asarray(a, dtype=float) for a in (vid, iod, va))
    if len(vid) < 10 or not (len(vid) == len(iod) == len(va)):
        raise FitError("the held-output sweep needs at least 10 points of vid, iod and va")
    if not all(np.all(np.isfinite(a)) for a in (vid, iod, va)):
        raise FitError("the held-output sweep holds a value that is not finite")
    feedforward = gm_ff * vid if i_slew is None else i_slew * np.tanh(gm_ff * vid / i_slew)
    boost = iod - feedforward
    if np.max(np.abs(va)) == 0 or np.corrcoef(va, boost)[0, 1] <= 0:
        raise FitError("the boost current does not follow VA")
    # the slope at small VA and the largest current seen set the grid
    small = np.abs(va) <= 0.2 * np.max(np.abs(va))
    slope = np.sum(boost[small] * va[small]) / np.sum(va[small] ** 2)
    top = np.max(np.abs(boost))
    best = None
    for current in np.linspace(0.5 * top, 5 * top, 451):
        for g in np.linspace(0.5 * slope, 2 * slope, 151):
            cost = np.sum((current * np.tanh(g * va / current) - boost) ** 2)
            if best is None or cost < best[0]:
                best = (cost, current)
    if best[1] >= 5 * top * (1 - 1e-9):
        raise FitError("the boost current does not saturate within the sweep")
    return float(best[1])


# slew and output stage

def outward(vod, current, v_knee, v_rail):
    """The output current as model/vetfold_int.sv's output stage passes it."""
    if vod * current <= 0 or abs(vod) < v_knee:
        return current
    room = (v_rail - abs(vod)) / (v_rail - v_knee)
    return current * room if room > 0 else 0.0


def open_loop_step(params, load, vid, dt, duration):
    """vod of the model's OTA alone, open loop into load, driven by vid(t).

    The same equations as model/vetfold_int.sv with the output free.
    """
    gm_in, alpha = params["gm_in"], params["alpha"]
    gm_ff = (1 - alpha) * gm_in
    v_lim = params["i_slew"] / gm_ff
    c_out = load + params["c_b"]

    def slope(t, state):
        vod, va, i = state
        vl = v_lim * math.tanh(vid(t) / v_lim)
        ib = params["i_boost"] * math.tanh(params["gm_b"] * va / params["i_boost"])
        return np.array([
            (outward(vod, i, params["v_knee"], params["v_rail"]) - vod / params["ro_b"]) / c_out,
            (alpha * gm_in * vl - va / params["ro_a"]) / params["ca"],
            params["p_fold"] * (gm_ff * vl + ib - i),
        ])

    return runge_kutta(slope, np.zeros(3), dt, duration, 0)


def runge_kutta(slope, state, dt, duration, column):
    """Times and one column of the state, fourth-order Runge-Kutta at a fixed step.

    slope(t, state) gives the state's derivative. Each row is the state at
    the start of its step.
    """
    times = np.arange(int(round(duration / dt)) + 1) * dt
    values = np.empty(len(times))
    for n, t in enumerate(times):
        values[n] = state[column]
        k1 = slope(t, state)
        k2 = slope(t + dt / 2, state + dt / 2 * k1)
        k3 = slope(t + dt / 2, state + dt / 2 * k2)
        k4 = slope(t + dt, state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return times, values


def crossing(times, vod, level):
    """First time that vod rises through level."""
    above = np.nonzero(vod >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"vod never rises through {level:g} V")
    n = above[0]
    return times[n - 1] + (level - vod[n - 1]) * (times[n] - times[n - 1]) / (vod[n] - vod[n - 1])


def rise_time(times, vod, low, high):
    """Time from the first crossing of low to the first crossing of high, rising."""
    return crossing(times, vod, high) - crossing(times, vod, low)


def _bisect(rise_of, target, lo, hi, geometric, what, steps=20):
    """The value between lo and hi whose rise equals target; a larger value rises faster."""
    if not rise_of(hi) < target < rise_of(lo):
        raise FitError(f"no {what} between {lo:g} and {hi:g} gives a rise of {target * 1e9:.3g} ns")
    for _ in range(steps):
        mid = math.sqrt(lo * hi) if geometric else (lo + hi) / 2
        if rise_of(mid) > target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi) if geometric else (lo + hi) / 2


def slew_and_knee(params, load, times, vid, vod, v_rail, dt=10e-12, rounds=3):
    """i_slew and v_knee that give the model the transistors' open-loop rise.

    The transistors' open-loop step, vid and vod against time from their start,
    is rerun on the model's open-loop equations with the same vid. i_slew sets
    the rise from 0.1 to 0.5 V and v_knee the rise from 0.5 to 0.9 V, each found
    by bisection with the other held, for a few rounds.
    """
    times, vid, vod = (np.asarray(a, dtype=float) for a in (times, vid, vod))
    if not (len(times) == len(vid) == len(vod)) or len(times) < 10:
        raise FitError("the open-loop step needs at least 10 points of time, vid and vod")
    if not all(np.all(np.isfinite(a)) for a in (times, vid, vod)):
        raise FitError("the open-loop step holds a value that is not finite")
    if v_rail <= 0.9:
        raise FitError(f"a rail of {v_rail:g} V leaves no room to rise to 0.9 V")
    low_rise = rise_time(times, vod, 0.1, 0.5)
    high_rise = rise_time(times, vod, 0.5, 0.9)

    def drive(t):
        return float(np.interp(t, times, vid))

    def model_rise(trial, low, high):
        t, v = open_loop_step(trial, load, drive, dt, times[-1])
        try:
            return rise_time(t, v, low, high)
        except FitError:
            return math.inf

    trial = dict(params, v_rail=v_rail, v_knee=0.5, i_slew=0.3e-3)
    for _ in range(rounds):
        trial["i_slew"] = _bisect(lambda current: model_rise(dict(trial, i_slew=current), 0.1, 0.5),
                                  low_rise, 0.02e-3, 5e-3, True, "i_slew")
        trial["v_knee"] = _bisect(lambda knee: model_rise(dict(trial, v_knee=knee), 0.5, 0.9),
                                  high_rise, 0.0, 0.9, False, "v_knee")
    return trial["i_slew"], trial["v_knee"], low_rise, high_rise


# agreement

def settle_error_pct(model_ns, transistor_ns):
    """Magnitude of the model's settling time against the transistors', in percent."""
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)):
        raise FitError("a settling time is not finite")
    if transistor_ns <= 0 or model_ns <= 0:
        raise FitError(f"settling times must be positive, not {model_ns:g} and {transistor_ns:g} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
