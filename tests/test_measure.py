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


# TIME ABOVE A LEVEL
def test_time_above_sums_every_pulse_of_either_sign():
    time, wave = pulses(0.6e-6, 1.5e-6)
    wave[time >= 6e-6] *= -1
    assert measure.time_above(time, wave, 0.1) == pytest.approx(2.1e-6, rel=0.01)


def test_time_above_interpolates_its_edges():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    wave = np.array([0.0, 2e-3, 2e-3, 0.0])
    # 1 mA is crossed half way up the first step and half way down the last
    assert measure.time_above(time, wave, 1e-3) == pytest.approx(2e-6, rel=1e-6)


def test_time_above_is_zero_below_level():
    time, wave = pulses(1e-6, 1e-6)
    assert measure.time_above(time, 0.4 * wave, 0.1) == 0.0


# WINDOWS
def test_window_holds_its_ends():
    time = np.arange(11) * 1e-6
    assert list(measure.window(time, 2e-6, 5e-6)) == [2, 3, 4, 5]


def test_window_outside_the_record_fails():
    with pytest.raises(WaveformError):
        measure.window(np.linspace(0, 10e-6, 11), 11e-6, 20e-6)


# SETTLING
def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    wave = 0.6 + np.where(time > 10e-6, 0.1 * np.exp(-(time - 10e-6) / 1e-6), 0.1)
    # 0.1 exp(-t/tau) = 0.01 at t = tau ln 10
    assert measure.settle_time(time, wave, 10e-6, 0.01, 0.6) == pytest.approx(2.303e-6, rel=0.01)


def test_settle_time_is_zero_when_never_outside():
    time = np.linspace(0, 20e-6, 201)
    wave = 0.6 + 0.001 * np.sin(time * 1e6)
    assert measure.settle_time(time, wave, 10e-6, 0.01, 0.6) == 0.0


def test_settle_time_fails_when_settled_at_a_wrong_point():
    time = np.linspace(0, 20e-6, 201)
    wave = np.full_like(time, 0.62)
    with pytest.raises(WaveformError):
        measure.settle_time(time, wave, 10e-6, 0.01, 0.6)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 20e-6, 201)
    wave = np.where(time < 19e-6, 0.0, (time - 19e-6) * 1e6)
    with pytest.raises(WaveformError):
        measure.settle_time(time, wave, 10e-6, 0.01, 0.0)


def test_settle_time_fails_on_a_short_record():
    time = np.linspace(0, 5e-6, 51)
    with pytest.raises(WaveformError):
        measure.settle_time(time, np.zeros_like(time), 10e-6, 0.01, 0.0)


def test_settle_time_fails_without_a_final_value():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(WaveformError):
        measure.settle_time(time, np.zeros_like(time), 10e-6, 0.01, float("nan"))


# HBM FIGURES
# Unequal counts on the two sides, so that a figure divided by the wrong side's count is caught.
UNITS = {"p": 20, "n": 10}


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
    # the pad-path metal drops 0.1 V between the bond pad and the macro's pad
    return {
        "time": time, "BOND": pad, "PAD": pad - sign * 0.1 * shape, "VDD": vdd, "VSS": vss, "RXIN": rxin,
        "GATE": vdd - vss, "TM": zero, "TMI": zero, "ISTRIKE": sign * current,
        "ICLAMP": np.where(time > 2e-9, current, 0.0),
        "ISECP": 0.03 * shape, "ISECN": -0.02 * shape,
    }


def test_ps_figures():
    figures = measure.hbm_figures(strike("ps"), "ps", UNITS)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gate_oxide_v"] == pytest.approx(2.7, rel=1e-3)
    assert figures["rail_peak_v"] == pytest.approx(1.8, rel=1e-3)
    assert figures["sec_drop_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sec_inst_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["clamp_half_ns"] == pytest.approx(2.0, abs=0.2)


def test_negative_strike_prints_a_positive_pad_peak():
    figures = measure.hbm_figures(strike("ns"), "ns", UNITS)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gate_oxide_v"] == pytest.approx(0.9, rel=1e-3)


def test_nd_drop_uses_the_n_side():
    figures = measure.hbm_figures(strike("nd"), "nd", UNITS)
    assert figures["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["sec_drop_v"] == pytest.approx(0.9, rel=1e-3)
    assert figures["sec_inst_ma"] == pytest.approx(2.0, rel=1e-3)


def test_secondary_share_uses_each_side_count():
    units = {"p": 10, "n": 20}
    assert measure.hbm_figures(strike("ps"), "ps", units)["sec_inst_ma"] == pytest.approx(3.0, rel=1e-3)
    assert measure.hbm_figures(strike("nd"), "nd", units)["sec_inst_ma"] == pytest.approx(1.0, rel=1e-3)


def test_secondary_without_units_on_one_side_fails():
    with pytest.raises(WaveformError):
        measure.hbm_figures(strike("ps"), "ps", {"p": 20, "n": 0})


def test_wrong_polarity_gives_no_pad_peak():
    waves = strike("ps")
    assert measure.hbm_figures(waves, "ns", UNITS)["pad_peak_v"] == 0.0


@pytest.mark.parametrize("low_side, high_side", [(2.9, 0.4), (0.4, 2.9)])
def test_gate_oxide_takes_the_larger_side(low_side, high_side):
    waves = strike("ps")
    shape = waves["VDD"] / 1.8
    waves["VDD"] = (low_side + high_side) * shape
    waves["RXIN"] = low_side * shape
    assert measure.hbm_figures(waves, "ps", UNITS)["gate_oxide_v"] == pytest.approx(2.9, rel=1e-3)


def test_clamp_that_never_turns_on_fails():
    waves = strike("ps")
    waves["ICLAMP"] = 0.1 * waves["ICLAMP"]
    with pytest.raises(WaveformError):
        measure.hbm_figures(waves, "ps", UNITS)


def test_unknown_mode_fails():
    with pytest.raises(WaveformError):
        measure.hbm_figures(strike("ps"), "ptp", UNITS)


def test_pad_peak_is_read_at_the_bond_pad():
    waves = strike("ps")
    waves["PAD"] = 0.5 * waves["PAD"]
    assert measure.hbm_figures(waves, "ps", UNITS)["pad_peak_v"] == pytest.approx(4.0, rel=1e-3)


def tm_strike(mode, pin_peak=4.6, tmi_extra=0.4, rail=1.8):
    """Strike on TM: the pad floats, TMI rides a diode drop beyond the clamped rail."""
    waves = strike("ps" if mode == "tm_ps" else "nd", pad_peak=0.0, rail=rail)
    shape = np.abs(waves["ISTRIKE"]) / 1.33
    sign = measure.HBM_MODES[mode]["sign"]
    ground = waves[measure.HBM_MODES[mode]["ground"]]
    waves["TM"] = ground + sign * pin_peak * shape
    if sign > 0:
        waves["TMI"] = (rail + tmi_extra) * shape
    else:
        waves["TMI"] = waves["VSS"] - tmi_extra * shape
    return waves


@pytest.mark.parametrize("mode", ["tm_ps", "tm_nd"])
def test_tm_strike_figures(mode):
    figures = measure.hbm_figures(tm_strike(mode), mode, UNITS)
    assert figures["pin_peak_v"] == pytest.approx(4.6, rel=1e-3)
    assert "pad_peak_v" not in figures
    assert figures["tmi_gate_v"] == pytest.approx(2.2, rel=1e-3)
    assert figures["junction_max_v"] == pytest.approx(4.6, rel=1e-3)


def test_tm_strike_of_the_wrong_polarity_gives_no_pin_peak():
    assert measure.hbm_figures(tm_strike("tm_ps"), "tm_nd", UNITS)["pin_peak_v"] == 0.0


@pytest.mark.parametrize("low_side, high_side", [(2.6, 0.3), (0.3, 2.6)])
def test_tmi_gate_takes_the_larger_side(low_side, high_side):
    waves = tm_strike("tm_ps")
    shape = np.abs(waves["ISTRIKE"]) / 1.33
    waves["VDD"] = (low_side + high_side) * shape
    waves["TMI"] = low_side * shape
    assert measure.hbm_figures(waves, "tm_ps", UNITS)["tmi_gate_v"] == pytest.approx(2.6, rel=1e-3)


def test_missing_bond_pad_fails():
    waves = strike("ps")
    del waves["BOND"]
    with pytest.raises(WaveformError):
        measure.hbm_figures(waves, "ps", UNITS)


def test_mismatched_lengths_fail():
    waves = strike("ps")
    waves["PAD"] = waves["PAD"][:-1]
    with pytest.raises(WaveformError):
        measure.hbm_figures(waves, "ps", UNITS)


# RELEASES
@pytest.mark.parametrize("first, second", [(50e-9, 90e-9), (90e-9, 50e-9)])
def test_releases_between_holds(first, second):
    time = np.arange(0, 12e-6, 1e-9)
    wave = np.full_like(time, 0.16)
    wave[time < 0.1e-6] = 0.0
    wave[(time >= 4e-6) & (time < 4e-6 + first)] = 0.02
    wave[(time >= 8e-6) & (time < 8e-6 + second)] = 0.02
    wave[time >= 11e-6] = 0.0
    assert measure.releases(time, wave, 0.1, 12e-6) == pytest.approx([first, second], abs=1.5e-9)


def test_releases_of_a_wave_that_never_holds_fail():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(WaveformError):
        measure.releases(time, np.full_like(time, 0.05), 0.1, 10e-6)


