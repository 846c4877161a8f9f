"""Fits and measurements behind the succor model: device laws, boost transfers, lags, passives,
and the figures read from transient and AC waveforms."""
import math
import os

import numpy as np

from benches import loopgain

BOLTZMANN_OVER_Q = 8.617333262e-5


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# reading ngspice output

def read_columns(path, count, complex_values=False):
    """Read a wrdata file of `count` vectors. Each vector takes two columns (scale, value), or
    three for complex data (scale, real, imaginary). Returns the scale and the vectors."""
    width = 3 if complex_values else 2
    try:
        rows = loopgain.read_rows(path, width * count)
    except loopgain.MeasureError as error:
        raise FitError(str(error))
    if len(rows) < 2:
        raise FitError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite values")
    scale = data[:, 0]
    if complex_values:
        vectors = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(count)]
    else:
        vectors = [data[:, width * k + 1] for k in range(count)]
    return scale, vectors


# least squares

def levenberg_marquardt(function, start, iterations=200, tolerance=1e-10):
    """Minimise sum(function(p)^2) from `start` with a numerical Jacobian."""

    def residual(params):
        try:
            with np.errstate(all="ignore"):
                return np.asarray(function(params), dtype=float)
        except (OverflowError, ValueError, ZeroDivisionError):
            return np.full(size, math.inf)

    size = np.asarray(function(np.array(start, dtype=float))).size
    params = np.array(start, dtype=float)
    errors = residual(params)
    if not np.all(np.isfinite(errors)):
        raise FitError("residual not finite at the start point")
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, params.size))
        for k in range(params.size):
            step = 1e-6 * max(abs(params[k]), 1e-3)
            shifted = params.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        improved = False
        for _ in range(30):
            matrix = normal + damping * np.diag(np.diag(normal) + 1e-12)
            try:
                delta = -np.linalg.solve(matrix, gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = params + delta
            trial_errors = residual(trial)
            trial_cost = float(trial_errors @ trial_errors) if np.all(np.isfinite(trial_errors)) else math.inf
            if trial_cost < cost:
                relative = (cost - trial_cost) / max(cost, 1e-300)
                params, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or relative < tolerance:
            break
    return params, math.sqrt(cost / errors.size)


# device laws, as in models/succor.va

def ekv(u):
    half = np.asarray(u, dtype=float) / 2
    soft = np.where(half > 40, half, np.log1p(np.exp(np.minimum(half, 40))))
    return soft * soft


def pass_current(vsg, vsd, specific, threshold, slope, theta, lam, dibl, ut, segments=1):
    pinch = (np.asarray(vsg) - threshold + dibl * np.asarray(vsd)) / slope
    forward = ekv(pinch / ut)
    reverse = ekv((pinch - np.asarray(vsd)) / ut)
    return (segments * specific * (forward - reverse) * (1 + lam * np.sqrt(np.asarray(vsd) ** 2 + 1e-4))
            / (1 + theta * 2 * slope * ut * np.sqrt(forward)))


def mos_current(pinch, source, drain, specific, ut):
    """EKV drain current from the pinch-off voltage and source and drain, all against the body."""
    return specific * (ekv((pinch - source) / ut) - ekv((pinch - drain) / ut))


def logistic(u):
    u = np.asarray(u, dtype=float)
    return np.where(u < -40, np.exp(np.maximum(u, -700)), 1 / (1 + np.exp(-np.maximum(u, -40))))


def positive(z, width):
    z = np.asarray(z, dtype=float)
    return np.where(z / width > 40, z, width * np.log1p(np.exp(np.minimum(z / width, 40))))


def boost_transfer(vd, limit, ratio, slope, offset=0.0, rounding=0.02):
    """Boost current against the OTA input: a pair into a mirror with a built-in ratio."""
    return limit * positive((1 + ratio) * logistic((np.asarray(vd) - offset) / slope) - ratio, rounding)


def _log_error(model, measured):
    return np.log(np.maximum(model, 1e-30)) - np.log(measured)


def _check(name, rms, bound):
    if not math.isfinite(rms) or rms > bound:
        raise FitError(f"{name}: residual {rms:.3g} above {bound:.3g}")


# fits

def fit_pass(vsg, vsd, current, ut, floor=1e-6, bound=0.15):
    """Pass device law from I-V data of one segment; rms error in ln(I) above `floor`."""
    vsg, vsd, current = (np.asarray(a, dtype=float) for a in (vsg, vsd, current))
    keep = current > floor
    if keep.sum() < 10:
        raise FitError("pass: too few points above the floor")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]

    def residual(p):
        model = pass_current(vsg, vsd, math.exp(p[0]), p[1], p[2], math.exp(p[3]), math.exp(p[4]), p[5], ut)
        return _log_error(model, current)

    best = None
    for threshold in (0.35, 0.5, 0.65):
        for specific in (1e-5, 1e-4, 1e-3):
            try:
                params, rms = levenberg_marquardt(
                    residual, [math.log(specific), threshold, 1.4, math.log(0.3), math.log(0.2), 0.05])
            except FitError:
                continue
            if best is None or rms < best[1]:
                best = (params, rms)
    if best is None:
        raise FitError("pass: no start point converged")
    params, rms = best
    _check("pass", rms, bound)
    return {"pass_is": math.exp(params[0]), "pass_vt": params[1], "pass_n": params[2],
            "pass_theta": math.exp(params[3]), "pass_lambda": math.exp(params[4]), "pass_dibl": params[5]}, rms


def fit_m1(overdrive, vsd, current, ut, floor=1e-8, bound=0.1):
    """M1 against its replica: current against vout - v1 at the given source-drain voltage."""
    overdrive, vsd, current = (np.asarray(a, dtype=float) for a in (overdrive, vsd, current))
    keep = current > floor
    overdrive, vsd, current = overdrive[keep], vsd[keep], current[keep]
    if overdrive.size < 5:
        raise FitError("m1: too few points")

    def residual(p):
        pinch = (overdrive + p[1]) / p[2]
        return _log_error(mos_current(pinch, 0.0, vsd, math.exp(p[0]), ut), current)

    params, rms = levenberg_marquardt(residual, [math.log(current.max()), 0.0, 1.3])
    _check("m1", rms, bound)
    return {"m1_is": math.exp(params[0]), "m1_shift": params[1], "m1_n": params[2]}, rms


def fit_nmos(gate, source, drain, current, ut, floor=1e-8, bound=0.1, names=("is", "vt", "n"), slope=None):
    """EKV NMOS with its body on vss: specific current, threshold and slope factor. A device
    seen only in strong inversion can't tell its slope factor from its specific current, so
    `slope` then fixes it."""
    gate, source, drain, current = np.broadcast_arrays(*(np.asarray(a, dtype=float)
                                                         for a in (gate, source, drain, current)))
    keep = current > floor
    gate, source, drain, current = gate[keep], source[keep], drain[keep], current[keep]
    if gate.size < 5:
        raise FitError(f"{names[0]}: too few points")

    def unpack(p):
        return math.exp(p[0]), p[1], (slope if slope else p[2])

    def residual(p):
        specific, threshold, factor = unpack(p)
        return _log_error(mos_current((gate - threshold) / factor, source, drain, specific, ut), current)

    best = None
    for threshold in (0.3, 0.5, 0.7):
        start = [math.log(current.max()), threshold] + ([] if slope else [1.3])
        params, rms = levenberg_marquardt(residual, start)
        if best is None or rms < best[1]:
            best = (params, rms)
    params, rms = best
    _check(names[0], rms, bound)
    specific, threshold, factor = unpack(params)
    return {names[0]: specific, names[1]: threshold, names[2]: factor}, rms


def fit_boost(vd, current, rounding=0.02, bound=0.05):
    """Limit, mirror ratio and slope of a boost path from its DC transfer; rms error relative to
    the largest current."""
    vd, current = np.asarray(vd, dtype=float), np.asarray(current, dtype=float)
    peak = current.max()
    if not peak > 0:
        raise FitError("boost: no current")

    def residual(p):
        return (boost_transfer(vd, p[0] * peak, p[1], p[2], 0.0, rounding) - current) / peak

    best = None
    for ratio in (1.0, 2.0, 4.0):
        for slope in (0.01, 0.03):
            params, rms = levenberg_marquardt(residual, [1.0, ratio, slope])
            if params[2] > 0 and params[1] > 0 and (best is None or rms < best[1]):
                best = (params, rms)
    if best is None:
        raise FitError("boost: no start point converged")
    params, rms = best
    _check("boost", rms, bound)
    return {"limit": params[0] * peak, "ratio": params[1], "slope": params[2]}, rms


def dead_band(limit, ratio, slope, share=0.1, rounding=0.02):
    """Input at which the boost reaches `share` of its limit."""
    low, high = -1.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if boost_transfer(middle, 1.0, ratio, slope, 0.0, rounding) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_saturation(voltage, current, bound=0.08):
    """Amplitude and knee of I = A (1 - exp(-V / knee)), for a sink against its drain voltage."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    peak = current.max()
    if not peak > 0:
        raise FitError("saturation: no current")

    def residual(p):
        return (p[0] * peak * (1 - np.exp(-voltage / p[1])) - current) / peak

    params, rms = levenberg_marquardt(residual, [1.0, 0.05])
    _check("saturation", rms, bound)
    if params[1] <= 0:
        raise FitError("saturation: knee not positive")
    return params[0] * peak, params[1], rms


def fit_diode_with_sink(vsg, extra, ut, bound=0.05):
    """An EKV diode that carries a fixed sink plus `extra`: returns the sink and the diode's
    specific current, threshold and slope factor; rms error relative to the current."""
    vsg, extra = np.asarray(vsg, dtype=float), np.asarray(extra, dtype=float)

    def residual(p):
        total = math.exp(p[0]) + extra
        return (math.exp(p[1]) * ekv((vsg - p[2]) / p[3] / ut) - total) / total

    best = None
    floor = max(float(np.max(extra)) / 100, 1e-10)
    for threshold in (0.4, 0.6, 0.8):
        params, rms = levenberg_marquardt(residual, [math.log(floor), math.log(floor), threshold, 1.3])
        if params[3] > 0 and (best is None or rms < best[1]):
            best = (params, rms)
    if best is None:
        raise FitError("diode: no start point converged")
    params, rms = best
    _check("diode", rms, bound)
    return math.exp(params[0]), math.exp(params[1]), params[2], params[3], rms


def lag_time_constant(time, value, start):
    """First-order time constant of a step response: its time to half of the final change,
    from the step's start, over ln 2."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 10 or not np.all(np.isfinite(value)):
        raise FitError("lag: no waveform")
    before = value[time <= start]
    if before.size == 0:
        raise FitError("lag: no sample before the step")
    initial = before[-1]
    final = np.mean(value[time >= time[0] + 0.9 * (time[-1] - time[0])])
    change = final - initial
    if abs(change) < 1e-15:
        raise FitError("lag: no response")
    share = (value - initial) / change
    after = np.nonzero((time > start) & (share >= 0.5))[0]
    if after.size == 0:
        raise FitError("lag: never reaches half")
    k = after[0]
    t_half = time[k - 1] + (0.5 - share[k - 1]) / (share[k] - share[k - 1]) * (time[k] - time[k - 1])
    return (t_half - start) / math.log(2)


def capacitance(frequency, admittance):
    """Median of Im(Y) / omega."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.imag(np.asarray(admittance)) / (2 * np.pi * frequency)
    if values.size == 0:
        raise FitError("capacitance: no points")
    return float(np.median(np.abs(values)))


def fit_single_pole(frequency, gain, bound=0.1):
    """A0 / (1 + s tau) from complex data: 1 / gain is linear in 1 / A0 and tau / A0, and each
    point is weighted by |gain| so that the fit holds its relative error."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    inverse = 1 / gain
    weight = np.abs(gain)
    matrix = np.concatenate([np.stack([weight, np.zeros_like(omega)], 1),
                             np.stack([np.zeros_like(omega), weight * omega], 1)])
    target = np.concatenate([weight * inverse.real, weight * inverse.imag])
    (a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a <= 0 or b <= 0:
        raise FitError("single pole: gain or pole not positive")
    dc_gain, tau = 1 / a, b / a
    model = dc_gain / (1 + 1j * omega * tau)
    error = float(np.sqrt(np.mean(np.abs(model / gain - 1) ** 2)))
    _check("single pole", error, bound)
    return dc_gain, tau, error


def fit_step_response(frequency, response, bound=0.15):
    """(h0 + h_inf s tau) / (1 + s tau) from complex data: a response that steps from h0 to h_inf
    near 1 / (2 pi tau)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    scale = np.max(np.abs(response))

    def residual(p):
        tau = math.exp(p[2])
        error = ((p[0] + p[1] * s * tau) / (1 + s * tau) - response) / scale
        return np.concatenate([error.real, error.imag])

    best = None
    for corner in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 5):
        start = [response[0].real, response[-1].real, math.log(1 / (2 * math.pi * corner))]
        params, rms = levenberg_marquardt(residual, start)
        if best is None or rms < best[1]:
            best = (params, rms)
    (h0, h_inf, log_tau), rms = best
    error = rms * math.sqrt(2)
    _check("step response", error, bound)
    return h0, h_inf, math.exp(log_tau), error


def fit_high_pass(frequency, transfer, bound=0.1):
    """s a / (1 + s b) from complex data; returns a, b and the rms error against the peak."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer)
    scale = np.max(np.abs(transfer))

    def residual(p):
        error = (s * math.exp(p[0]) / (1 + s * math.exp(p[1])) - transfer) / scale
        return np.concatenate([error.real, error.imag])

    best = None
    for corner in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 5):
        tau = 1 / (2 * math.pi * corner)
        params, rms = levenberg_marquardt(residual, [math.log(scale * tau), math.log(tau)])
        if best is None or rms < best[1]:
            best = (params, rms)
    params, rms = best
    error = rms * math.sqrt(2)
    _check("high-pass", error, bound)
    return math.exp(params[0]), math.exp(params[1]), error


def golden_minimum(function, low, high, iterations=40):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(iterations):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


# figures from waveforms

def _window(time, vout, before, start, stop, name):
    """VOUT at `before`, and VOUT from `start` to `stop`."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.size < 10 or time[0] > before or time[-1] < stop:
        raise FitError(f"{name}: waveform does not span the window")
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise FitError(f"{name}: no sample in the window")
    return float(np.interp(before, time, vout)), vout[window]


def undershoot(time, vout, before, start, stop):
    """VOUT at `before` less its least value from `start` to `stop`."""
    initial, window = _window(time, vout, before, start, stop, "undershoot")
    return float(initial - window.min())


def peak_move(time, vout, before, start, stop):
    """Largest |VOUT - VOUT(before)| from `start` to `stop`, with its sign."""
    initial, window = _window(time, vout, before, start, stop, "peak move")
    move = window - initial
    return float(move[int(np.argmax(np.abs(move)))])


def rejection_db(frequency, vout, vin):
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.abs(np.asarray(vout)) / np.abs(np.asarray(vin))
    if frequency.size < 2 or not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise FitError("rejection: no usable data")
    return -20 * np.log10(ratio)


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    if target < frequency.min() * (1 - 1e-9) or target > frequency.max() * (1 + 1e-9):
        raise FitError(f"{target} Hz outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), np.asarray(values, dtype=float)))


def error_pct(model, reference):
    if not reference > 0 or not math.isfinite(model):
        raise FitError("agreement: reference not positive")
    return 100 * abs(model - reference) / reference


def coupler_response(frequency, c_hp, r_hp, c_node, g_cm, c_cm):
    """hp and vcm against VOUT for a high-pass whose resistor returns to a common-mode node of
    conductance g_cm and capacitance c_cm."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    share = (1 / r_hp) / (1 / r_hp + g_cm + s * c_cm)
    hp = s * c_hp / (s * c_hp + s * c_node + (1 - share) / r_hp)
    return hp, hp * share


def fit_coupler(frequency, hp, cm, c_hp, r_hp, bound=0.08):
    """c_node, g_cm and c_cm of a coupler from its hp and vcm transfers."""
    frequency = np.asarray(frequency, dtype=float)
    hp, cm = np.asarray(hp), np.asarray(cm)

    def residual(p):
        model_hp, model_cm = coupler_response(frequency, c_hp, r_hp, *np.exp(p))
        error = np.concatenate([model_hp - hp, model_cm - cm])
        return np.concatenate([error.real, error.imag])

    best = None
    for g_cm in (1e-7, 1e-6, 1e-5):
        params, rms = levenberg_marquardt(residual, np.log([0.1e-12, g_cm, 0.1e-12]))
        if best is None or rms < best[1]:
            best = (params, rms)
    params, rms = best
    error = rms * math.sqrt(2)
    _check("coupler", error, bound)
    c_node, g_cm, c_cm = np.exp(params)
    return {"c_node": float(c_node), "g_cm": float(g_cm), "c_cm": float(c_cm)}, error


def simulate_ota_b(time, vout, params, kick_gain, tau):
    """ota_b's share of its limit against time for a given VOUT waveform: the hp_b coupler with
    its common-mode node, the kick node of its mirror, the static transfer and the output lag,
    as in models/succor.va. Each step is solved implicitly."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    r, g = params["r_hp_b"], params["g_cm_b"]
    capacitance = np.diag([params["c_hp_b"] + params["c_node_b"], params["c_cm_b"],
                           params["c_kick_ota"] + params["kick_ota_c"]])
    conductance = np.array([[1 / r, -1 / r, 0], [-1 / r, 1 / r + g, 0], [0, 0, params["kick_ota_g"]]])
    coupling = np.array([params["c_hp_b"], 0, params["c_kick_ota"]])
    states, share = np.zeros(3), 0.0
    result = np.zeros(time.size)
    inverse, last_step = None, None
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        if step != last_step:
            inverse = np.linalg.inv(capacitance / step + conductance)
            last_step = step
        states = inverse @ (capacitance @ states / step + coupling * (vout[k] - vout[k - 1]) / step)
        hp, cm, kick = states
        drive = ((1 + params["ota_b_ratio"]) * logistic((cm - hp - params["ota_b_offset"]) / params["ota_b_slope"])
                 - params["ota_b_ratio"] - kick_gain * kick)
        target = float(positive(drive, params["ota_b_round"]))
        share = (share + step / tau * target) / (1 + step / tau)
        result[k] = share
    return result


class Schedule:
    """DC sweeps as windows of one slow transient. ngspice's DC sweep of the whole regulator
    needs some 150 Newton iterations a point, while a ramp of a few hundred us stays
    quasi-static at a few iterations a time point."""

    def __init__(self, rest, settle=20e-6, ramp=300e-6):
        self.rest = dict(rest)
        self.settle, self.ramp = settle, ramp
        self.windows = []

    def add(self, label, source, start, stop, together=None, **held):
        """A window that ramps `source`, and each source in `together` over its own (start, stop),
        with the sources in `held` at their given levels and the rest at rest."""
        ramps = {source: (start, stop)}
        ramps.update(together or {})
        self.windows.append((label, source, start, stop, dict(held, **ramps)))

    def value(self, index, source):
        level = self.windows[index][4].get(source, self.rest[source])
        return level if isinstance(level, tuple) else (level, level)

    def pwl(self, source):
        period = self.settle + self.ramp
        points = []
        for index in range(len(self.windows)):
            begin = index * period
            first, last = self.value(index, source)
            points += [(begin + (1e-6 if index else 0), first), (begin + self.settle, first),
                       (begin + period, last)]
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    def stop_time(self):
        return len(self.windows) * (self.settle + self.ramp)

    def window(self, label, time, *vectors):
        """The swept value and each vector along the ramp of window `label`."""
        period = self.settle + self.ramp
        for index, (name, source, start, stop, _) in enumerate(self.windows):
            if name == label:
                begin = index * period + self.settle
                time = np.asarray(time, dtype=float)
                keep = (time >= begin) & (time <= begin + self.ramp)
                if keep.sum() < 10:
                    raise FitError(f"{label}: too few points on the ramp")
                swept = start + (stop - start) * (time[keep] - begin) / self.ramp
                return (swept,) + tuple(np.asarray(vector)[keep] for vector in vectors)
        raise FitError(f"no window {label}")


def fit_knee(voltage, share, bound=0.05):
    """Knee of share = 1 - exp(-V / knee), for a mirror output leaving saturation."""
    voltage, share = np.asarray(voltage, dtype=float), np.asarray(share, dtype=float)
    if voltage.size < 5:
        raise FitError("knee: too few points")

    def cost(knee):
        return float(np.mean((1 - np.exp(-voltage / knee) - share) ** 2))

    knee = golden_minimum(cost, 1e-3, 1.0)
    rms = math.sqrt(cost(knee))
    _check("knee", rms, bound)
    return knee, rms
