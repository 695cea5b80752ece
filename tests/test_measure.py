import numpy as np
import pytest

from brunt_tools import measure
from brunt_tools.wrdata import WaveformError


# CROSSINGS
def test_crossing_interpolates_rising_edge():
    time = np.linspace(0, 10e-9, 11)
    wave = time * 1e8
    assert measure.crossing_time(time, wave, 0.55) == pytest.approx(5.5e-9)


def test_crossing_sense_matters():
    time = np.linspace(0, 10e-9, 101)
    wave = np.where(time < 3e-9, 1.0, 0.0) + np.where(time > 7e-9, 1.0, 0.0)
    assert measure.crossing_time(time, wave, 0.5, rising=False) == pytest.approx(2.95e-9, abs=0.01e-9)
    assert measure.crossing_time(time, wave, 0.5, rising=True, start=5e-9) == pytest.approx(7.0e-9, abs=0.06e-9)


# INTERVALS
def pulses(first, second):
    time = np.linspace(0, 10e-6, 10001)
    wave = np.zeros_like(time)
    wave[(time >= 1e-6) & (time < 1e-6 + first)] = 0.2
    wave[(time >= 6e-6) & (time < 6e-6 + second)] = 0.2
    return time, wave


@pytest.mark.parametrize("first, second", [(0.6e-6, 1.5e-6), (1.5e-6, 0.6e-6)])
def test_longest_interval_picks_the_longer_pulse(first, second):
    time, wave = pulses(first, second)
    assert measure.longest_interval(time, wave, 0.1) == pytest.approx(1.5e-6, rel=0.01)


def test_longest_interval_is_zero_below_level():
    time, wave = pulses(1e-6, 1e-6)
    assert measure.longest_interval(time, 0.4 * wave, 0.1) == 0.0


# SETTLING
def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    wave = 0.6 + np.where(time > 10e-6, 0.1 * np.exp(-(time - 10e-6) / 1e-6), 0.1)
    # 0.1 exp(-t/tau) = 0.01 at t = tau ln 10
    assert measure.settle_time(time, wave, 10e-6, 0.01) == pytest.approx(2.303e-6, rel=0.01)


def test_settle_time_is_zero_when_never_outside():
    time = np.linspace(0, 20e-6, 201)
    wave = 0.6 + 0.001 * np.sin(time * 1e6)
    assert measure.settle_time(time, wave, 10e-6, 0.01) == 0.0


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 20e-6, 201)
    wave = np.where(time < 19e-6, 0.0, (time - 19e-6) * 1e6)
    with pytest.raises(WaveformError):
        measure.settle_time(time, wave, 10e-6, 0.01, final_window=0.01)


def test_settle_time_fails_on_a_short_record():
    time = np.linspace(0, 5e-6, 51)
    with pytest.raises(WaveformError):
        measure.settle_time(time, np.zeros_like(time), 10e-6, 0.01)


# HBM FIGURES
def strike(mode, pad_peak=4.0, rail=1.8, gate_extra=0.9):
    """Synthetic strike: the grounded pin at 0, the other rail lifted or pulled by the clamp chain."""
    time = np.linspace(0, 400e-9, 4001)
    shape = np.where(time < 5e-9, time / 5e-9, np.exp(-(time - 5e-9) / 150e-9))
    zero = np.zeros_like(time)
    sign = measure.HBM_MODES[mode]["sign"]
    pad = sign * pad_peak * shape
    if mode == "ps":
        vdd, vss, rxin = rail * shape, zero, (rail + gate_extra) * shape
    elif mode == "ns":
        vdd, vss, rxin = zero, zero, -gate_extra * shape
    elif mode == "pd":
        vdd, vss, rxin = zero, zero, gate_extra * shape
    else:
        vdd, vss, rxin = zero, -rail * shape, -(rail + gate_extra) * shape
    current = 1.33 * shape
    return {
        "time": time, "PAD": pad, "VDD": vdd, "VSS": vss, "RXIN": rxin, "GATE": vdd - vss,
        "TM": zero, "TMI": zero, "ISTRIKE": sign * current,
        "ICLAMP": np.where(time > 2e-9, current, 0.0),
        "ISECP": 0.03 * shape, "ISECN": -0.02 * shape,
    }


def test_ps_figures():
    figures = measure.hbm_figures(strike("ps"), "ps", 20)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gate_oxide_v"] == pytest.approx(2.7, rel=1e-3)
    assert figures["rail_peak_v"] == pytest.approx(1.8, rel=1e-3)
    assert figures["sec_drop_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sec_inst_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["clamp_half_ns"] == pytest.approx(2.0, abs=0.2)


def test_negative_strike_prints_a_positive_pad_peak():
    figures = measure.hbm_figures(strike("ns"), "ns", 20)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gate_oxide_v"] == pytest.approx(0.9, rel=1e-3)


def test_nd_drop_uses_the_n_side():
    figures = measure.hbm_figures(strike("nd"), "nd", 10)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["sec_drop_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sec_inst_ma"] == pytest.approx(2.0, rel=1e-3)


def test_wrong_polarity_gives_no_pad_peak():
    waves = strike("ps")
    assert measure.hbm_figures(waves, "ns", 20)["pad_peak_v"] == 0.0


@pytest.mark.parametrize("low_side, high_side", [(2.9, 0.4), (0.4, 2.9)])
def test_gate_oxide_takes_the_larger_side(low_side, high_side):
    waves = strike("ps")
    shape = waves["VDD"] / 1.8
    waves["VDD"] = (low_side + high_side) * shape
    waves["RXIN"] = low_side * shape
    assert measure.hbm_figures(waves, "ps", 20)["gate_oxide_v"] == pytest.approx(2.9, rel=1e-3)


def test_clamp_that_never_turns_on_fails():
    waves = strike("ps")
    waves["ICLAMP"] = 0.1 * waves["ICLAMP"]
    with pytest.raises(WaveformError):
        measure.hbm_figures(waves, "ps", 20)


def test_unknown_mode_fails():
    with pytest.raises(WaveformError):
        measure.hbm_figures(strike("ps"), "ptp", 20)


def test_mismatched_lengths_fail():
    waves = strike("ps")
    waves["PAD"] = waves["PAD"][:-1]
    with pytest.raises(WaveformError):
        measure.hbm_figures(waves, "ps", 20)
