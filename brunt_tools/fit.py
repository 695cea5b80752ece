import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FC = 0.5
SOFT = 0.02
# replay tolerance, and the fits' difference step well above it
REPLAY_RTOL = 1e-8
REPLAY_DIFF_STEP = 1e-5


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _arrays(*columns, least=4):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise FitError("columns differ in length or shape")
        if not np.all(np.isfinite(array)):
            raise FitError("a value is not finite")
    if length < least:
        raise FitError(f"{length} points, at least {least} needed")
    return arrays


def _converged(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the {what} fit did not converge: {result.message}")
    return result.x


# SMOOTH RAMP AND STEP
# The same forms as in the Verilog-A model.
def ramp(x, s=SOFT):
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0.0) + s * np.log1p(np.exp(-np.abs(x) / s))


def step(x):
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(x, dtype=float)))


# FORWARD DIODE
# Ideal at low current, square-root (high injection) above the knee current ikf, then the series resistance.
def diode_voltage(current, saturation, ideality, knee, series, vt):
    current = np.asarray(current, dtype=float)
    injected = 0.5 * (current ** 2 / knee + np.sqrt(current ** 4 / knee ** 2 + 4.0 * current ** 2))
    return ideality * vt * np.log1p(injected / saturation) + current * series


def fit_diode(voltage, current, vt, low=1e-6):
    """Saturation current, ideality, knee current and series resistance of a forward I-V, fitted in voltage.

    Points below low amperes are left out, and the rest are taken evenly in log current, so the knee and the
    resistive part weigh alike.
    """
    voltage, current = _arrays(voltage, current)
    order = np.argsort(current)
    voltage, current = voltage[order], current[order]
    keep = current > low
    if np.count_nonzero(keep) < 6:
        raise FitError("fewer than six forward points above the leakage floor")
    voltage, current = voltage[keep], current[keep]
    if np.any(np.diff(current) <= 0) or np.any(np.diff(voltage) < 0):
        raise FitError("the forward I-V is not monotonic")
    grid = np.geomspace(current[0], current[-1], 60)
    sampled = np.interp(np.log(grid), np.log(current), voltage)

    # START FROM THE LOW-CURRENT SLOPE AND THE TOP SLOPE
    series0 = max((sampled[-1] - sampled[-6]) / (grid[-1] - grid[-6]), 1e-3)
    ideality0 = float(np.clip((sampled[5] - sampled[0]) / (vt * np.log(grid[5] / grid[0])), 0.8, 3.0))
    saturation0 = grid[0] / np.expm1(sampled[0] / (ideality0 * vt))

    def residual(p):
        return diode_voltage(grid, np.exp(p[0]), p[1], np.exp(p[2]), p[3], vt) - sampled

    start = [np.log(max(saturation0, 1e-30)), ideality0, np.log(np.sqrt(grid[0] * grid[-1])), series0]
    result = least_squares(residual, start, bounds=([-80, 0.5, np.log(1e-9), 0.0], [0.0, 4.0, np.log(1e3), 1e4]),
                           x_scale=[1.0, 0.1, 1.0, series0])
    log_saturation, ideality, log_knee, series = _converged(result, "diode")
    return {"is": float(np.exp(log_saturation)), "n": float(ideality), "ikf": float(np.exp(log_knee)),
            "rs": float(series), "rms_mv": float(1e3 * np.sqrt(np.mean(result.fun ** 2)))}


def leakage_saturation(reverse, current, vt):
    """Reverse saturation current from one reverse-biased point."""
    if not (np.isfinite(reverse) and np.isfinite(current)) or reverse <= 0:
        raise FitError(f"no leakage point at reverse {reverse} V")
    return float(abs(current) / -np.expm1(-reverse / vt))


# DEPLETION CAPACITANCE
def junction_capacitance(reverse, cj0, vj, m):
    reverse = np.asarray(reverse, dtype=float)
    linear = reverse < -FC * vj
    normal = cj0 * np.power(1.0 + np.maximum(reverse, -FC * vj) / vj, -m)
    edge = cj0 * (1.0 - FC) ** (-m)
    slope = edge * m / (vj * (1.0 - FC))
    return np.where(linear, edge - slope * (reverse + FC * vj), normal)


def fit_junction(reverse, capacitance):
    """Zero-bias capacitance, built-in voltage and grading of a C-V curve, fitted in relative error."""
    reverse, capacitance = _arrays(reverse, capacitance)
    if np.any(capacitance <= 0):
        raise FitError("a capacitance is not positive")
    zero = float(np.interp(0.0, reverse[np.argsort(reverse)], capacitance[np.argsort(reverse)]))

    def residual(p):
        return junction_capacitance(reverse, p[0], p[1], p[2]) / capacitance - 1.0

    result = least_squares(residual, [zero, 0.7, 0.4], bounds=([0.0, 0.1, 0.01], [np.inf, 5.0, 0.9]),
                           x_scale=[zero, 0.1, 0.1])
    cj0, vj, m = _converged(result, "junction")
    return {"cj0": float(cj0), "vj": float(vj), "m": float(m),
            "rms_pct": float(100 * np.sqrt(np.mean(result.fun ** 2)))}


# CLAMP CHANNEL
def clamp_current(vgs, vds, beta, vth, ns, theta, asat, v0, lam, vt):
    vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
    veff = 2.0 * ns * vt * np.log1p(np.exp(np.minimum((vgs - vth) / (2.0 * ns * vt), 80.0)))
    return beta * veff ** 2 / (1.0 + theta * veff) * np.tanh(vds / (asat * veff + v0)) * (1.0 + lam * np.abs(vds))


CLAMP_NAMES = ["beta", "vth", "ns", "theta", "asat", "v0", "lambda"]


def fit_clamp(vgs, vds, current, vt, floor=1e-3):
    """The model's channel law fitted to drain current over a grid of gate and drain voltage.

    Points under floor amperes are left out; the rest are fitted in relative error.
    """
    vgs, vds, current = _arrays(vgs, vds, current, least=20)
    keep = (current > floor) & (vds > 0)
    if np.count_nonzero(keep) < 20:
        raise FitError("fewer than twenty on-state points")
    vgs, vds, current = vgs[keep], vds[keep], current[keep]

    def residual(p):
        return np.log(clamp_current(vgs, vds, *p, vt) / current)

    start = [1.0, 0.6, 1.3, 0.2, 0.5, 0.05, 0.02]
    lower = [1e-4, -0.5, 0.8, 0.0, 0.05, 1e-3, 0.0]
    upper = [1e3, 1.5, 4.0, 10.0, 3.0, 1.0, 1.0]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=[1.0, 0.1, 0.1, 0.1, 0.1, 0.01, 0.01])
    values = _converged(result, "clamp")
    fitted = dict(zip(CLAMP_NAMES, (float(value) for value in values)))
    fitted["rms_pct"] = float(100 * np.sqrt(np.mean(np.expm1(result.fun) ** 2)))
    return fitted


# TRIGGER STATES
# Each stage is replayed on the recorded waveforms of its own inputs, so one stage's error does not leak into the
# next stage's parameters.
def _replay(time, derivative, initial):
    time = np.asarray(time, dtype=float)
    solution = solve_ivp(derivative, (time[0], time[-1]), [initial], method="LSODA", t_eval=time,
                         rtol=REPLAY_RTOL, atol=1e-9, max_step=(time[-1] - time[0]) / 200)
    if not solution.success or solution.y.shape[1] != len(time):
        raise FitError(f"the replay failed: {solution.message}")
    return solution.y[0]


def _record(time, *waves):
    arrays = _arrays(time, *waves, least=20)
    if np.any(np.diff(arrays[0]) <= 0):
        raise FitError("time does not increase")
    return arrays


def detector_wave(time, rail, te):
    return _replay(time, lambda t, y: [(np.interp(t, time, rail) - y[0]) / te], rail[0])


def hold_wave(time, rail, det, set_k, set_vt, th, set_vs, initial, trip=-np.inf, soft=0.02):
    """The hold node, set while the rail leads DET and stands above the level detector's trip."""
    def derivative(t, y):
        supply = np.interp(t, time, rail)
        drive = supply - np.interp(t, time, det)
        level = step((supply - trip) / soft)
        return [level * set_k * ramp(drive - set_vt) ** 2 * np.tanh((supply - y[0]) / set_vs) - y[0] / th]
    return _replay(time, derivative, initial)


def trip_wave(time, rail, hold, tr_t, tr_k, tr_vt, initial):
    def derivative(t, y):
        pull_down = tr_k * ramp(np.interp(t, time, hold) - tr_vt) ** 2 * np.tanh(y[0] / 0.2)
        return [(np.interp(t, time, rail) - y[0]) / tr_t - pull_down]
    return _replay(time, derivative, initial)


def gate_wave(time, rail, trig, dr_k, dr_s, tg, kc, initial, toff=np.inf):
    """The driver pulls the gate to the rail with tg while on; once off, RG lets it down with toff.

    kc is the clamp's drain-gate coupling against the gate's own capacitance.
    """
    slope = np.gradient(rail, time)

    def derivative(t, y):
        supply = np.interp(t, time, rail)
        on = step((dr_k * supply - np.interp(t, time, trig)) / dr_s)
        rate = on / tg + (1.0 - on) / toff
        return [(kc * np.interp(t, time, slope) + (on * supply - y[0]) * rate) / (1.0 + kc)]
    return _replay(time, derivative, initial)


def _fit_wave(target, wave, start, lower, upper, x_scale, what, swing=None):
    """Parameters whose replayed wave best follows the recorded target, and the rms error in mV.

    The residual is taken as a share of swing, by default the target's own.
    """
    scale = max(np.ptp(target if swing is None else swing), 1e-3)
    # The default difference step lies within the replay's integration error. The Jacobian is then noise, and the
    # trust region stops far from the minimum at a point that moves with the machine's BLAS kernels.
    result = least_squares(lambda p: (wave(p) - target) / scale, start, bounds=(lower, upper), x_scale=x_scale,
                           diff_step=REPLAY_DIFF_STEP)
    return _converged(result, what), float(1e3 * scale * np.sqrt(np.mean(result.fun ** 2)))


def fit_detector(time, rail, det):
    time, rail, det = _record(time, rail, det)
    (log_te,), rms = _fit_wave(det, lambda p: detector_wave(time, rail, np.exp(p[0])),
                               [np.log(1e-7)], [np.log(1e-10)], [np.log(1e-3)], [1.0], "edge detector", rail)
    return {"te": float(np.exp(log_te)), "rms_mv": rms}


def fit_hold(time, rail, det, hold, set_vs=0.3, trip=-np.inf):
    """The set slew into the hold node (k, threshold) and the hold node's decay time, at a known trip."""
    time, rail, det, hold = _record(time, rail, det, hold)
    (log_k, vt, log_th), rms = _fit_wave(
        hold, lambda p: hold_wave(time, rail, det, np.exp(p[0]), p[1], np.exp(p[2]), set_vs, hold[0], trip),
        [np.log(1e9), 0.6, np.log(5e-6)], [np.log(1e5), 0.0, np.log(1e-8)], [np.log(1e14), 1.5, np.log(1e-3)],
        [1.0, 0.1, 1.0], "hold node")
    return {"set_k": float(np.exp(log_k)), "set_vt": float(vt), "th": float(np.exp(log_th)), "set_vs": set_vs,
            "rms_mv": rms}


def fit_pullup(time, rail, trig):
    """TRIG's pull-up time, from a rail ramp that leaves the hold node low, so that TRIG only lags the rail."""
    time, rail, trig = _record(time, rail, trig)
    zero = np.zeros_like(time)
    (log_t,), rms = _fit_wave(trig, lambda p: trip_wave(time, rail, zero, np.exp(p[0]), 0.0, 0.0, trig[0]),
                              [np.log(1e-7)], [np.log(1e-10)], [np.log(1e-3)], [1.0], "TRIG pull-up", rail)
    return {"tr_t": float(np.exp(log_t)), "rms_mv": rms}


def fit_trip(time, rail, hold, trig, tr_t):
    """MHN's slew (k, threshold) out of TRIG, at a known pull-up time.

    After a strike TRIG stays low until the hold node has decayed, so the record alone cannot tell the pull-up
    from MHN's slew: fitted together, the pull-up came out anywhere from 57 ns to 0.75 us against RT and CT's
    0.15 us. fit_pullup takes it from a supply ramp instead.
    """
    time, rail, hold, trig = _record(time, rail, hold, trig)
    (log_k, vt), rms = _fit_wave(
        trig, lambda p: trip_wave(time, rail, hold, tr_t, np.exp(p[0]), p[1], trig[0]),
        [np.log(1e9), 0.6], [np.log(1e4), 0.0], [np.log(1e14), 1.5], [1.0, 0.1], "trip")
    return {"tr_k": float(np.exp(log_k)), "tr_vt": float(vt), "rms_mv": rms}


def fit_gate(time, rail, trig, gate, toff=np.inf):
    """The driver's threshold (a share of the rail), its softness and its time constant into the clamp gate."""
    time, rail, trig, gate = _record(time, rail, trig, gate)
    (share, log_s, log_t, coupling), rms = _fit_wave(
        gate, lambda p: gate_wave(time, rail, trig, p[0], np.exp(p[1]), np.exp(p[2]), p[3], gate[0], toff),
        [0.5, np.log(0.05), np.log(1e-9), 0.5], [0.05, np.log(1e-3), np.log(1e-12), 0.0],
        [0.95, np.log(1.0), np.log(1e-6), 20.0], [0.1, 1.0, 1.0, 0.1], "driver")
    return {"dr_k": float(share), "dr_s": float(np.exp(log_s)), "tg": float(np.exp(log_t)), "kc": float(coupling),
            "rms_mv": rms}


def fit_release(time, gate):
    """The time constant with which the gate falls once the driver lets go."""
    time, gate = _record(time, gate)
    (log_t,), rms = _fit_wave(gate, lambda p: _replay(time, lambda t, y: [-y[0] / np.exp(p[0])], gate[0]),
                              [np.log(1e-7)], [np.log(1e-10)], [np.log(1e-4)], [1.0], "gate release")
    return {"toff": float(np.exp(log_t)), "rms_mv": rms}


# LEVEL DETECTOR
def trip_level(levels, holds, share=0.5):
    """The lowest rail step that sets the hold node to at least share of itself, midway to the step below.

    Each step is one timer with its rail stepped from 0 to that level; holds are the hold node's peaks.
    """
    levels, holds = _arrays(levels, holds, least=3)
    order = np.argsort(levels)
    levels, holds = levels[order], holds[order]
    set_ = holds >= share * levels
    if not set_.any():
        raise FitError(f"no rail step up to {levels[-1]:.3g} V sets the hold node")
    if set_[0]:
        raise FitError(f"the lowest rail step, {levels[0]:.3g} V, already sets the hold node")
    first = int(np.argmax(set_))
    if not set_[first:].all():
        raise FitError("a rail step above the trip leaves the hold node unset")
    return float(0.5 * (levels[first - 1] + levels[first]))


# PEAK AGREEMENT
def error_pct(model, reference):
    if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0:
        raise FitError(f"no agreement figure from model {model} and reference {reference}")
    return float(100.0 * abs(model - reference) / reference)
