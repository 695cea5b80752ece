import numpy as np
import pytest

from brunt_tools import fit

VT = fit.thermal_voltage(27.0)


# FORWARD DIODE
def diode_record(saturation=2e-12, ideality=1.15, knee=0.01, series=1.6):
    current = np.geomspace(1e-9, 5.0, 400)
    return fit.diode_voltage(current, saturation, ideality, knee, series, VT), current


def test_diode_known_answer():
    voltage, current = diode_record()
    result = fit.fit_diode(voltage, current, VT)
    assert result["rs"] == pytest.approx(1.6, rel=0.01)
    assert result["n"] == pytest.approx(1.15, rel=0.01)
    assert result["ikf"] == pytest.approx(0.01, rel=0.05)
    assert result["is"] == pytest.approx(2e-12, rel=0.1)


def test_diode_series_resistance_doubled_is_seen():
    voltage, current = diode_record(series=3.2)
    assert fit.fit_diode(voltage, current, VT)["rs"] == pytest.approx(3.2, rel=0.01)


def test_diode_order_of_points_does_not_matter():
    voltage, current = diode_record()
    forward = fit.fit_diode(voltage, current, VT)
    backward = fit.fit_diode(voltage[::-1], current[::-1], VT)
    assert backward["rs"] == pytest.approx(forward["rs"], rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "short", "ragged", "dead"])
def test_diode_bad_input_fails(damage):
    voltage, current = diode_record()
    if damage == "nan":
        voltage[100] = np.nan
    elif damage == "short":
        voltage, current = voltage[:3], current[:3]
    elif damage == "ragged":
        voltage = voltage[:-1]
    else:
        current = np.full_like(current, 1e-12)
    with pytest.raises(fit.FitError):
        fit.fit_diode(voltage, current, VT)


# DEPLETION CAPACITANCE
def test_junction_known_answer():
    reverse = np.linspace(-0.3, 3.3, 13)
    capacitance = fit.junction_capacitance(reverse, 1.2e-12, 0.8, 0.35)
    result = fit.fit_junction(reverse, capacitance)
    assert result["cj0"] == pytest.approx(1.2e-12, rel=0.01)
    assert result["m"] == pytest.approx(0.35, rel=0.02)


def test_junction_factor_two_is_seen():
    reverse = np.linspace(0.0, 3.0, 11)
    result = fit.fit_junction(reverse, fit.junction_capacitance(reverse, 2.4e-12, 0.8, 0.35))
    assert result["cj0"] == pytest.approx(2.4e-12, rel=0.01)


def test_junction_negative_capacitance_fails():
    reverse = np.linspace(0.0, 3.0, 11)
    capacitance = fit.junction_capacitance(reverse, 1e-12, 0.8, 0.35)
    capacitance[4] = -capacitance[4]
    with pytest.raises(fit.FitError):
        fit.fit_junction(reverse, capacitance)


# CLAMP CHANNEL
CLAMP = dict(beta=2.2, vth=0.55, ns=1.4, theta=0.3, asat=0.6, v0=0.08, lam=0.03)


def clamp_grid(**change):
    values = {**CLAMP, **change}
    vgs, vds = np.meshgrid(np.arange(0.4, 3.01, 0.2), np.arange(0.0, 3.01, 0.1))
    vgs, vds = vgs.ravel(), vds.ravel()
    return vgs, vds, fit.clamp_current(vgs, vds, *values.values(), VT)


def test_clamp_known_answer():
    vgs, vds, current = clamp_grid()
    result = fit.fit_clamp(vgs, vds, current, VT)
    assert result["rms_pct"] < 0.5
    predicted = fit.clamp_current(2.0, 2.0, *[result[name] for name in fit.CLAMP_NAMES], VT)
    assert predicted == pytest.approx(fit.clamp_current(2.0, 2.0, *CLAMP.values(), VT), rel=0.005)


def test_clamp_half_width_is_seen():
    vgs, vds, current = clamp_grid()
    half = fit.fit_clamp(vgs, vds, current / 2, VT)
    full = fit.fit_clamp(vgs, vds, current, VT)
    assert half["beta"] == pytest.approx(full["beta"] / 2, rel=0.02)


def test_clamp_without_on_state_fails():
    vgs, vds, current = clamp_grid()
    with pytest.raises(fit.FitError):
        fit.fit_clamp(vgs, vds, current * 1e-6, VT)


# TRIGGER STATES
def detector_record(te):
    time = np.linspace(0, 2e-6, 801)
    rail = np.minimum(time / 5e-9, 1.0) * 2.0
    return time, rail, fit.detector_wave(time, rail, te)


def test_detector_known_answer():
    time, rail, det = detector_record(0.3e-6)
    assert fit.fit_detector(time, rail, det)["te"] == pytest.approx(0.3e-6, rel=0.01)


def test_detector_factor_two_is_seen():
    time, rail, det = detector_record(0.6e-6)
    assert fit.fit_detector(time, rail, det)["te"] == pytest.approx(0.6e-6, rel=0.01)


def test_detector_time_running_backwards_fails():
    time, rail, det = detector_record(0.3e-6)
    with pytest.raises(fit.FitError):
        fit.fit_detector(time[::-1], rail, det)


def pullup_record(tr_t):
    time = np.linspace(0, 3e-6, 601)
    rail = np.minimum(time / 1e-6, 1.0) * 1.2
    return time, rail, fit.trip_wave(time, rail, np.zeros_like(time), tr_t, 0.0, 0.0, 0.0)


def test_pullup_known_answer():
    assert fit.fit_pullup(*pullup_record(0.15e-6))["tr_t"] == pytest.approx(0.15e-6, rel=0.01)


def test_pullup_factor_two_is_seen():
    assert fit.fit_pullup(*pullup_record(0.3e-6))["tr_t"] == pytest.approx(0.3e-6, rel=0.01)


def test_pullup_short_record_fails():
    time, rail, trig = pullup_record(0.15e-6)
    with pytest.raises(fit.FitError):
        fit.fit_pullup(time[:5], rail[:5], trig[:5])


def test_trip_slew_known_answer():
    time = np.linspace(0, 20e-6, 2001)
    rail = np.full_like(time, 1.2)
    hold = 1.2 * np.exp(-time / 5e-6)
    trig = fit.trip_wave(time, rail, hold, 0.15e-6, 3e9, 0.5, 0.0)
    fitted = fit.fit_trip(time, rail, hold, trig, 0.15e-6)
    assert fitted["tr_vt"] == pytest.approx(0.5, abs=0.02)
    # k and the threshold trade against each other; the release time they give is what counts
    replay = fit.trip_wave(time, rail, hold, 0.15e-6, fitted["tr_k"], fitted["tr_vt"], 0.0)
    assert time[np.argmax(replay > 0.6)] == pytest.approx(time[np.argmax(trig > 0.6)], rel=0.01)


def test_trip_slew_sees_a_later_release():
    time = np.linspace(0, 20e-6, 2001)
    rail = np.full_like(time, 1.2)
    hold = 1.2 * np.exp(-time / 5e-6)
    early = fit.fit_trip(time, rail, hold, fit.trip_wave(time, rail, hold, 0.15e-6, 3e9, 0.5, 0.0), 0.15e-6)
    late = fit.fit_trip(time, rail, hold, fit.trip_wave(time, rail, hold, 0.15e-6, 3e9, 0.3, 0.0), 0.15e-6)
    assert late["tr_vt"] < early["tr_vt"] - 0.15


def test_hold_known_answer():
    time = np.concatenate([np.linspace(0, 200e-9, 401), np.linspace(200e-9, 20e-6, 1001)[1:]])
    rail = np.where(time < 3e-9, time / 3e-9 * 2.0, 2.0)
    det = fit.detector_wave(time, rail, 0.3e-6)
    hold = fit.hold_wave(time, rail, det, 5e8, 0.7, 6e-6, 0.3, 0.0)
    result = fit.fit_hold(time, rail, det, hold)
    assert result["th"] == pytest.approx(6e-6, rel=0.02)
    assert result["rms_mv"] < 10.0


def test_hold_is_not_set_below_the_trip():
    time = np.concatenate([np.linspace(0, 200e-9, 401), np.linspace(200e-9, 5e-6, 501)[1:]])
    rail = np.where(time < 3e-9, time / 3e-9 * 1.32, 1.32)
    det = fit.detector_wave(time, rail, 0.3e-6)
    below = fit.hold_wave(time, rail, det, 5e8, 0.7, 6e-6, 0.3, 0.0, trip=1.6)
    above = fit.hold_wave(time, rail, det, 5e8, 0.7, 6e-6, 0.3, 0.0, trip=1.1)
    assert np.max(below) < 0.01
    assert np.max(above) > 1.0


def test_hold_known_answer_at_a_trip():
    time = np.concatenate([np.linspace(0, 200e-9, 401), np.linspace(200e-9, 20e-6, 1001)[1:]])
    rail = np.where(time < 3e-9, time / 3e-9 * 2.2, 2.2)
    det = fit.detector_wave(time, rail, 0.3e-6)
    hold = fit.hold_wave(time, rail, det, 5e8, 0.7, 6e-6, 0.3, 0.0, trip=1.7)
    result = fit.fit_hold(time, rail, det, hold, trip=1.7)
    assert result["th"] == pytest.approx(6e-6, rel=0.02)


# LEVEL DETECTOR
LEVELS = np.round(np.arange(1.2, 2.41, 0.05), 2)


def test_trip_known_answer_in_either_order():
    holds = np.where(LEVELS >= 1.65, LEVELS - 0.02, 0.03)
    assert fit.trip_level(LEVELS, holds) == pytest.approx(1.625)
    assert fit.trip_level(LEVELS[::-1], holds[::-1]) == pytest.approx(1.625)


def test_trip_moves_with_the_steps():
    holds = np.where(LEVELS >= 1.85, LEVELS - 0.02, 0.03)
    assert fit.trip_level(LEVELS, holds) == pytest.approx(1.825)


@pytest.mark.parametrize("holds", [np.full(25, 0.03), np.full(25, 2.0)])
def test_trip_outside_the_steps_fails(holds):
    with pytest.raises(fit.FitError):
        fit.trip_level(LEVELS, holds)


def test_trip_with_a_step_that_misses_above_it_fails():
    holds = np.where(LEVELS >= 1.65, LEVELS - 0.02, 0.03)
    holds[15] = 0.03
    with pytest.raises(fit.FitError):
        fit.trip_level(LEVELS, holds)


def test_trip_with_a_missing_value_fails():
    holds = np.where(LEVELS >= 1.65, LEVELS - 0.02, 0.03)
    holds[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.trip_level(LEVELS, holds)


@pytest.mark.parametrize("toff", [100e-9, 200e-9])
def test_release_known_answer(toff):
    time = np.linspace(0, 1e-6, 501)
    gate = 1.8 * np.exp(-time / toff)
    assert fit.fit_release(time, gate)["toff"] == pytest.approx(toff, rel=0.01)


def test_gate_known_answer_with_a_release():
    time = np.linspace(0, 400e-9, 2001)
    rail = np.minimum(time / 5e-9, 1.0) * 2.0
    trig = np.where(time < 100e-9, 0.0, rail)
    gate = fit.gate_wave(time, rail, trig, 0.45, 0.05, 1.5e-9, 0.4, 0.0, toff=150e-9)
    assert gate[-1] < 0.5 * gate[np.searchsorted(time, 100e-9)]
    result = fit.fit_gate(time, rail, trig, gate, toff=150e-9)
    assert result["tg"] == pytest.approx(1.5e-9, rel=0.05)


def test_gate_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    rail = np.minimum(time / 5e-9, 1.0) * 2.0
    trig = np.where(time < 2e-9, rail, rail * np.exp(-(time - 2e-9) / 1e-9))
    gate = fit.gate_wave(time, rail, trig, 0.45, 0.05, 1.5e-9, 0.4, 0.0, toff=150e-9)
    result = fit.fit_gate(time, rail, trig, gate, toff=150e-9)
    # The threshold and the coupling trade against each other on this record; the time constant does not.
    assert result["tg"] == pytest.approx(1.5e-9, rel=0.05)
    assert result["dr_k"] == pytest.approx(0.45, abs=0.05)
    assert result["rms_mv"] < 10.0


def test_leakage_known_answer():
    assert fit.leakage_saturation(0.6, -3e-12, VT) == pytest.approx(3e-12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.leakage_saturation(0.0, -3e-12, VT)


# AGREEMENT
def test_error_pct_both_orders():
    assert fit.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert fit.error_pct(3.6, 4.0) == pytest.approx(10.0)
    assert fit.error_pct(4.0, 3.6) == pytest.approx(11.111, rel=1e-4)


@pytest.mark.parametrize("model, reference", [(np.nan, 4.0), (4.0, 0.0), (4.0, -1.0)])
def test_error_pct_bad_input_fails(model, reference):
    with pytest.raises(fit.FitError):
        fit.error_pct(model, reference)
