"""Fits and measurements behind the succor model, and the figures read from its waveforms."""
import math

import numpy as np
from scipy import constants, optimize, signal, special

from benches import loopgain

PASS_LAW = ("pass_is", "pass_vt", "pass_n", "pass_theta", "pass_lambda", "pass_dibl")


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return constants.k / constants.e * (temp_c + constants.zero_Celsius)


# reading ngspice output

def read_columns(path, count, complex_values=False):
    """The scale and `count` vectors of a wrdata file, two columns a vector (scale, value) or three
    for complex data (scale, real, imaginary)."""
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
    if complex_values:
        vectors = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(count)]
    else:
        vectors = [data[:, width * k + 1] for k in range(count)]
    return data[:, 0], vectors


# least squares

def solve(name, residual, starts, bound, accept=None):
    """Least squares from each start point, the best solution that `accept` allows, and its rms
    residual (a complex point counts once), which must not exceed `bound`."""

    def real(p):
        values = np.asarray(residual(p))
        return np.concatenate([values.real, values.imag]) if np.iscomplexobj(values) else values

    best = None
    with np.errstate(all="ignore"):
        for start in starts:
            try:
                result = optimize.least_squares(real, np.asarray(start, dtype=float), x_scale="jac")
            except ValueError:
                continue
            if (accept is None or accept(result.x)) and (best is None or result.cost < best.cost):
                best = result
        if best is None:
            raise FitError(f"{name}: no start point converged")
        rms = math.sqrt(2 * best.cost / np.size(residual(best.x)))
    if not math.isfinite(rms) or rms > bound:
        raise FitError(f"{name}: residual {rms:.3g} above {bound:.3g}")
    return best.x, rms


def _log_ratio(model, measured):
    return np.log(np.maximum(model, 1e-30) / measured)


# device laws, as in models/succor.va

def ekv(u):
    return np.logaddexp(0, np.asarray(u, dtype=float) / 2) ** 2


def diode_conductance(specific, threshold, slope, vsg, ut):
    """d/dVSG of the EKV diode law specific ekv((VSG - threshold) / slope / ut)."""
    half = (vsg - threshold) / slope / ut / 2
    return specific / (slope * ut) * np.logaddexp(0, half) * special.expit(half)


def positive(z, width):
    return width * np.logaddexp(0, np.asarray(z, dtype=float) / width)


def pass_current(vsg, vsd, specific, threshold, slope, theta, lam, dibl, ut, segments=1):
    vsg, vsd = np.asarray(vsg, dtype=float), np.asarray(vsd, dtype=float)
    pinch = (vsg - threshold + dibl * (vsd - positive(vsd - 1, 0.05))) / slope
    forward = ekv(pinch / ut)
    reverse = ekv((pinch - vsd) / ut)
    return (segments * specific * (forward - reverse) * (1 + lam * np.sqrt(vsd ** 2 + 1e-4))
            / (1 + theta * 2 * slope * ut * np.sqrt(forward)))


def mos_current(pinch, source, drain, specific, ut):
    """EKV drain current from the pinch-off voltage and source and drain, all against the body."""
    return specific * (ekv((pinch - source) / ut) - ekv((pinch - drain) / ut))


def boost_transfer(vd, limit, ratio, slope, offset=0.0, rounding=0.02):
    """Boost current against the OTA input: a pair into a mirror with a built-in ratio."""
    return limit * positive((1 + ratio) * special.expit((np.asarray(vd) - offset) / slope) - ratio, rounding)


# DC fits

def fit_pass(vsg, vsd, current, ut, floor=1e-6, bound=0.15):
    """Pass device law from I-V data of one segment; rms error in ln(I) above `floor`."""
    vsg, vsd, current = (np.asarray(a, dtype=float) for a in (vsg, vsd, current))
    keep = current > floor
    if keep.sum() < 10:
        raise FitError("pass: too few points above the floor")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]

    def law(p):
        return np.exp(p[0]), p[1], p[2], np.exp(p[3]), np.exp(p[4]), p[5]

    def residual(p):
        return _log_ratio(pass_current(vsg, vsd, *law(p), ut), current)

    starts = [[math.log(specific), threshold, 1.4, math.log(0.3), math.log(0.2), 0.05]
              for threshold in (0.35, 0.5, 0.65) for specific in (1e-5, 1e-4, 1e-3)]
    params, rms = solve("pass", residual, starts, bound)
    return dict(zip(PASS_LAW, map(float, law(params)))), rms


def fit_mos(name, gate, source, drain, current, ut, thresholds=(0.3, 0.5, 0.7), slope=None, floor=1e-8,
            bound=0.1):
    """EKV MOS against its body, with the rms error in ln(I). Seen only in strong inversion, its
    slope factor can't be told from its specific current, so `slope` then fixes it."""
    gate, source, drain, current = np.broadcast_arrays(*(np.asarray(a, dtype=float)
                                                         for a in (gate, source, drain, current)))
    keep = current > floor
    gate, source, drain, current = gate[keep], source[keep], drain[keep], current[keep]
    if gate.size < 5:
        raise FitError(f"{name}: too few points")

    def law(p):
        return float(np.exp(p[0])), float(p[1]), float(slope or p[2])

    def residual(p):
        specific, threshold, factor = law(p)
        return _log_ratio(mos_current((gate - threshold) / factor, source, drain, specific, ut), current)

    starts = [[math.log(current.max()), threshold] + ([] if slope else [1.3]) for threshold in thresholds]
    params, rms = solve(name, residual, starts, bound)
    return law(params), rms


def fit_boost(vd, current, rounding=0.02, bound=0.05):
    """Limit, mirror ratio and slope of a boost path from its DC transfer; rms error relative to
    the largest current."""
    vd, current = np.asarray(vd, dtype=float), np.asarray(current, dtype=float)
    peak = current.max()
    if not peak > 0:
        raise FitError("boost: no current")

    def residual(p):
        return (boost_transfer(vd, p[0] * peak, p[1], p[2], 0.0, rounding) - current) / peak

    starts = [[1.0, ratio, slope] for ratio in (1.0, 2.0, 4.0) for slope in (0.01, 0.03)]
    params, rms = solve("boost", residual, starts, bound, accept=lambda p: p[1] > 0 and p[2] > 0)
    return {"limit": params[0] * peak, "ratio": params[1], "slope": params[2]}, rms


def dead_band(ratio, slope, share=0.1, rounding=0.02):
    """Input at which the boost reaches `share` of its limit."""
    try:
        return optimize.brentq(lambda vd: boost_transfer(vd, 1.0, ratio, slope, 0.0, rounding) - share, -1.0, 1.0)
    except ValueError as error:
        raise FitError(f"dead band: {error}")


def fit_knee(voltage, current, amplitude=None, bound=0.08):
    """Knee of I = A (1 - exp(-V / knee)), for a sink or mirror leaving saturation, with A fitted
    unless `amplitude` gives it; rms error relative to A."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    peak = amplitude or current.max()
    if voltage.size < 5 or not peak > 0:
        raise FitError("knee: too few points or no current")

    def residual(p):
        height = amplitude or p[1] * peak
        return (height * (1 - np.exp(-voltage / p[0])) - current) / peak

    starts = [[knee] + ([] if amplitude else [1.0]) for knee in (0.02, 0.1, 0.3)]
    params, rms = solve("knee", residual, starts, bound, accept=lambda p: p[0] > 0)
    return float(params[0]), rms


def fit_diode_with_sink(vsg, extra, ut, bound=0.05):
    """Sink, specific current, threshold, slope factor and rms error of an EKV diode carrying a
    sink plus `extra`. A sink above every extra is refused, where the law flattens to fit any curve."""
    vsg, extra = np.asarray(vsg, dtype=float), np.asarray(extra, dtype=float)
    top = max(float(np.max(extra)), 1e-10)

    def residual(p):
        total = np.exp(p[0]) + extra
        return (np.exp(p[1]) * ekv((vsg - p[2]) / p[3] / ut) - total) / total

    starts = [[math.log(top * share), math.log(top / 100), threshold, 1.3] for share in (0.001, 0.01, 0.1)
              for threshold in (0.4, 0.6, 0.8)]
    params, rms = solve("diode", residual, starts, bound, accept=lambda p: p[3] > 0 and np.exp(p[0]) < top)
    return math.exp(params[0]), math.exp(params[1]), params[2], params[3], rms


def fit_mirror(name, output, reference, units, bound=0.05, spread=0.25):
    """Ratio of a mirror's output current to its reference, as the mean of ln(output / reference),
    with the rms error in ln(I). The ratio must lie within `spread` of the unit count."""
    output, reference = np.asarray(output, dtype=float), np.asarray(reference, dtype=float)
    if output.size < 5 or output.shape != reference.shape or not (np.all(output > 0) and np.all(reference > 0)):
        raise FitError(f"{name}: no positive mirror currents")
    logs = np.log(output / reference)
    ratio = float(np.exp(np.mean(logs)))
    rms = float(np.sqrt(np.mean((logs - np.mean(logs)) ** 2)))
    if rms > bound:
        raise FitError(f"{name}: mirror residual {rms:.3g} above {bound:.3g}")
    if abs(ratio / units - 1) > spread:
        raise FitError(f"{name}: mirror ratio {ratio:.3g} against {units:g} units")
    return ratio, rms


def lag_time_constant(time, value, start):
    """First-order time constant of a step response: its time to half of the final change, over ln 2."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 10 or not np.all(np.isfinite(value)) or time[0] > start:
        raise FitError("lag: no waveform before the step")
    initial = value[np.flatnonzero(time <= start)[-1]]
    with np.errstate(all="ignore"):
        share = (value - initial) / (np.mean(value[time >= time[0] + 0.9 * (time[-1] - time[0])]) - initial)
    after = np.flatnonzero((time > start) & (share >= 0.5))
    if not np.all(np.isfinite(share)) or after.size == 0:
        raise FitError("lag: no response, or it never reaches half")
    k = after[0]
    return (np.interp(0.5, share[k - 1:k + 1], time[k - 1:k + 1]) - start) / math.log(2)


# small-signal fits

def capacitance(frequency, admittance):
    """Median of Im(Y) / omega."""
    values = np.imag(np.asarray(admittance)) / (2 * np.pi * np.asarray(frequency, dtype=float))
    if values.size == 0:
        raise FitError("capacitance: no points")
    return float(np.median(np.abs(values)))


def node_capacitance(name, frequency, drawn, coupled):
    """A node's capacitance to ground and to a second node from its voltage with 1 A AC drawn out of
    it (admittance -1 / drawn) and with 1 V AC on the second node, whatever conductances it has."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    drawn, coupled = np.asarray(drawn), np.asarray(coupled)
    if omega.size == 0 or drawn.shape != omega.shape or coupled.shape != omega.shape or np.any(drawn == 0):
        raise FitError(f"{name}: no AC points")
    admittance = -1 / drawn
    total = float(np.median(admittance.imag / omega))
    to_node = float(np.median((admittance * coupled).imag / omega))
    if not total > 0 or not 0 <= to_node <= total * (1 + 1e-6):
        raise FitError(f"{name}: capacitance {total:.3g} F with {to_node:.3g} F to the second node")
    return max(total - to_node, 0.0), to_node


def fit_first_order(name, frequency, response, bound=0.1, h0=None, h_inf=None, relative=False):
    """h0, h_inf, tau and the rms error of (h0 + h_inf s tau) / (1 + s tau) on complex data. A held
    h0 or h_inf (0 for a high-pass or a single pole) leaves the other gain, which must come out
    positive. The error is taken against |response| point by point (`relative`) or its peak."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response)
    s = 2j * np.pi * frequency
    peak = np.max(np.abs(response))
    scale = np.abs(response) if relative else peak

    def unpack(p):
        values = iter(p)
        low = next(values) * peak if h0 is None else h0
        high = next(values) * peak if h_inf is None else h_inf
        return low, high, float(np.exp(next(values)))

    def residual(p):
        low, high, tau = unpack(p)
        return ((low + high * s * tau) / (1 + s * tau) - response) / scale

    gains = ([response[0].real / peak] if h0 is None else []) + ([response[-1].real / peak] if h_inf is None else [])
    starts = [gains + [-math.log(2 * math.pi * corner)]
              for corner in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 5)]
    held = h0 is not None or h_inf is not None
    params, error = solve(name, residual, starts, bound, accept=lambda p: not held or p[0] > 0)
    return unpack(params) + (error,)


def coupler_response(frequency, c_hp, r_hp, c_node, g_cm, c_cm):
    """hp and vcm against VOUT for a high-pass whose resistor returns to a common-mode node of
    conductance g_cm and capacitance c_cm."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    share = (1 / r_hp) / (1 / r_hp + g_cm + s * c_cm)
    hp = s * c_hp / (s * c_hp + s * c_node + (1 - share) / r_hp)
    return hp, hp * share


def fit_coupler(frequency, hp, cm, c_hp, r_hp, bound=0.08):
    """c_node, g_cm and c_cm of a coupler from its hp and vcm transfers."""
    hp, cm = np.asarray(hp), np.asarray(cm)

    def residual(p):
        model_hp, model_cm = coupler_response(frequency, c_hp, r_hp, *np.exp(p))
        return np.concatenate([model_hp - hp, model_cm - cm])

    starts = [np.log([0.1e-12, g_cm, 0.1e-12]) for g_cm in (1e-7, 1e-6, 1e-5)]
    params, error = solve("coupler", residual, starts, bound)
    c_node, g_cm, c_cm = np.exp(params)
    return {"c_node": float(c_node), "g_cm": float(g_cm), "c_cm": float(c_cm)}, error


# the OTAs' response to a VOUT move, as in models/succor.va

def ota_inputs(time, vout, params):
    """ota_b's pair input (coupler against its common-mode node) and kicked mirror gate from rest
    for a VOUT waveform, each signed so that it drives the OTA up."""
    r, g = params["r_hp_b"], params["g_cm_b"]
    capacitance_matrix = np.diag([params["c_hp_b"] + params["c_node_b"], params["c_cm_b"],
                                  params["c_kick_ota"] + params["kick_ota_c"]])
    conductance = np.array([[1 / r, -1 / r, 0], [-1 / r, 1 / r + g, 0], [0, 0, params["kick_ota_g"]]])
    coupling = np.array([params["c_hp_b"], 0, params["c_kick_ota"]])

    # Backward Euler, because c_cm can fit to almost nothing and leave the system too stiff
    # for lsim's matrix exponential
    vout = np.asarray(vout, dtype=float)
    states = np.zeros((time.size, 3))
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        states[k] = np.linalg.solve(capacitance_matrix / step + conductance,
                                    (capacitance_matrix @ states[k - 1] + coupling * (vout[k] - vout[k - 1])) / step)
    hp, cm, kick = states.T
    return cm - hp, -kick


def lag(time, drive, tau, rounding=0.02):
    """A drive rounded at zero, through a first-order lag."""
    _, share, _ = signal.lsim(([1.0], [tau, 1.0]), positive(drive, rounding), time)
    return share


def ota_b_drive(pair, params):
    """ota_b's static transfer from its pair input, as a share of its limit."""
    return ((1 + params["ota_b_ratio"]) * special.expit((pair - params["ota_b_offset"]) / params["ota_b_slope"])
            - params["ota_b_ratio"])


def ota_t_drive(pair, line, held, ratio, slope, pull, offset=0.0):
    """ota_t's output over its limit: the right side and pull units on a tail line at `line` times
    its rest, against a mirror diode at `held` times the rest tail (line (1 - right) at DC)."""
    right = special.expit((np.asarray(pair, dtype=float) - offset) / slope)
    return (line * (right + pull) - (ratio * (1 + pull) + pull) * held) / (1 + pull)


def fit_lag(name, time, drive, measured, tau, rounding=0.02, bound=0.15, kick=None, hold_tau=False):
    """Gain of a `kick` added to a drive (zero without one) and the output lag, below the run's
    length, from the measured share of the limit, starting from or holding the lag `tau`."""
    peak = max(float(np.max(measured)), 1e-9)

    def unpack(p):
        return (p[0] if kick is not None else 0.0), (tau if hold_tau else float(np.exp(p[-1])))

    def residual(p):
        gain, lagged = unpack(p)
        return (lag(time, drive + gain * (0 if kick is None else kick), lagged, rounding) - measured) / peak

    start = ([10.0] if kick is not None else []) + ([] if hold_tau else [math.log(tau)])
    fitted, rms = solve(name, residual, [start], bound, accept=lambda p: unpack(p)[0] >= 0 and unpack(p)[1] < time[-1])
    return unpack(fitted) + (rms,)


# figures from waveforms

def _window(time, vout, before, start, stop, name):
    """VOUT at `before`, and VOUT from `start` to `stop`."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.size < 10 or time[0] > before or time[-1] < stop:
        raise FitError(f"{name}: waveform does not span the window")
    if not np.all(np.isfinite(vout)):
        raise FitError(f"{name}: VOUT not finite")
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise FitError(f"{name}: no sample in the window")
    return float(np.interp(before, time, vout)), vout[window]


def undershoot(time, vout, before, start, stop):
    """VOUT at `before` less its least value from `start` to `stop`."""
    initial, window = _window(time, vout, before, start, stop, "undershoot")
    return float(initial - window.min())


def overshoot(time, vout, before, start, stop):
    """The highest VOUT from `start` to `stop` less VOUT at `before`."""
    initial, window = _window(time, vout, before, start, stop, "overshoot")
    return float(window.max() - initial)


def peak_move(time, vout, before, start, stop):
    """Largest |VOUT - VOUT(before)| from `start` to `stop`, with its sign."""
    initial, window = _window(time, vout, before, start, stop, "peak move")
    move = window - initial
    return float(move[np.argmax(np.abs(move))])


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


class Schedule:
    """DC sweeps as windows of one slow transient, which takes a few Newton iterations a time point
    where ngspice's DC sweep of the regulator took some 150 a point."""

    def __init__(self, rest, settle=20e-6, ramp=300e-6):
        self.rest, self.settle, self.ramp, self.windows = dict(rest), settle, ramp, []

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

    def window_at(self, label, swept, time, *vectors):
        """Each vector along the ramp of window `label`, at the swept values of another window.
        The solver places its own time points in each window, so two windows seldom share them."""
        own, *seen = self.window(label, time, *vectors)
        swept = np.asarray(swept, dtype=float)
        if swept.min() < own.min() - 1e-9 or swept.max() > own.max() + 1e-9:
            raise FitError(f"{label}: the swept values reach outside its ramp")
        return tuple(np.interp(swept, own, vector) for vector in seen)
