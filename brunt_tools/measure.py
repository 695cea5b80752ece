import numpy as np

from .wrdata import WaveformError

# Strike polarity, struck pin and grounded pin of each HBM mode. The pad's figure is read at the bond pad,
# ahead of the pad-path metal; TM has no pad-path metal, so its die node is its bond pad.
HBM_MODES = {
    "ps": {"sign": 1.0, "pin": "BOND", "ground": "VSS"},
    "ns": {"sign": -1.0, "pin": "BOND", "ground": "VSS"},
    "pd": {"sign": 1.0, "pin": "BOND", "ground": "VDD"},
    "nd": {"sign": -1.0, "pin": "BOND", "ground": "VDD"},
    "tm_ps": {"sign": 1.0, "pin": "TM", "ground": "VSS"},
    "tm_nd": {"sign": -1.0, "pin": "TM", "ground": "VDD"},
}

HBM_WAVES = ["time", "BOND", "PAD", "RXIN", "VDD", "VSS", "GATE", "TM", "TMI", "ISTRIKE", "ICLAMP", "ISECP", "ISECN"]


def _check(time, *waves):
    if len(time) < 2:
        raise WaveformError("fewer than two samples")
    for wave in waves:
        if len(wave) != len(time):
            raise WaveformError("waveform and time differ in length")


def crossing_time(time, wave, level, rising=True, start=0.0):
    """First time at or after start at which wave is at or beyond level in the given sense, interpolated."""
    _check(time, wave)
    sign = 1.0 if rising else -1.0
    above = sign * (np.asarray(wave) - level) >= 0
    candidates = np.nonzero(above & (time >= start))[0]
    if len(candidates) == 0:
        return None
    index = candidates[0]
    if index == 0 or time[index - 1] < start or above[index - 1]:
        return float(time[index])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = wave[index - 1], wave[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def longest_interval(time, wave, level):
    """Longest stretch of time over which wave stays at or above level, with interpolated edges."""
    _check(time, wave)
    wave = np.asarray(wave)
    above = wave >= level
    best = 0.0
    index = 0
    count = len(time)
    while index < count:
        if not above[index]:
            index += 1
            continue
        start = index
        while index < count and above[index]:
            index += 1
        end = index - 1
        t_start = time[start]
        if start > 0:
            t0, t1, v0, v1 = time[start - 1], time[start], wave[start - 1], wave[start]
            t_start = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        t_end = time[end]
        if end < count - 1:
            t0, t1, v0, v1 = time[end], time[end + 1], wave[end], wave[end + 1]
            t_end = t0 + (v0 - level) * (t1 - t0) / (v0 - v1)
        best = max(best, t_end - t_start)
    return float(best)


def window(time, start, stop):
    """Indices of the samples from start up to stop; a window with fewer than two samples fails."""
    inside = np.nonzero((np.asarray(time) >= start) & (np.asarray(time) <= stop))[0]
    if len(inside) < 2:
        raise WaveformError(f"no record from {start:.4g} to {stop:.4g} s")
    return inside


def time_above(time, wave, level):
    """Total time over which |wave| is at or above level, with interpolated edges."""
    _check(time, wave)
    time = np.asarray(time, dtype=float)
    excess = np.abs(np.asarray(wave, dtype=float)) - level
    total = 0.0
    for t0, t1, e0, e1 in zip(time[:-1], time[1:], excess[:-1], excess[1:]):
        if e0 >= 0 and e1 >= 0:
            total += t1 - t0
        elif e0 >= 0 or e1 >= 0:
            share = max(e0, e1) / (abs(e0) + abs(e1))
            total += share * (t1 - t0)
    return float(total)


def settle_time(time, wave, t_from, band, final):
    """Time from t_from to the last exit of wave from a band around final, never negative.

    final is the value the wave must settle to, taken apart from the record (the receiver's DC operating point),
    so that a wave that settles at a wrong value fails rather than reading zero.
    """
    _check(time, wave)
    wave = np.asarray(wave)
    if not np.isfinite(final):
        raise WaveformError("the final value is not a number")
    if time[-1] <= t_from:
        raise WaveformError("the record ends before the settling starts")
    outside = np.abs(wave - final) > band
    after = np.nonzero(outside & (time >= t_from))[0]
    if len(after) == 0:
        return 0.0
    last = after[-1]
    if last == len(time) - 1:
        raise WaveformError("the waveform is still outside the band at the end of the record")
    return float(max(time[last + 1] - t_from, 0.0))


def releases(time, wave, level, stop):
    """Lengths of the stretches below level that lie between stretches at or above it, up to stop.

    Edges are taken at the samples, so each length is good to one print step.
    """
    _check(time, wave)
    time, wave = np.asarray(time), np.asarray(wave)
    inside = time <= stop
    time, above = time[inside], wave[inside] >= level
    if not above.any():
        raise WaveformError("the wave never reaches the level before stop")
    first, last = np.nonzero(above)[0][[0, -1]]
    lengths, index = [], first
    while index < last:
        if above[index]:
            index += 1
            continue
        start = index
        while not above[index]:
            index += 1
        lengths.append(float(time[index] - time[start]))
    return lengths


def tail_mean(time, wave, share=0.1):
    """Mean of a waveform over the last share of its record."""
    _check(time, wave)
    tail = time >= time[-1] - share * (time[-1] - time[0])
    return float(np.mean(np.asarray(wave)[tail]))


def strike_peaks(time, pin, ground, rxin, vdd, vss, sign):
    """The receiver gate's largest voltage from either rail and the struck pin's peak over the grounded pin."""
    _check(time, pin, ground, rxin, vdd, vss)
    return {
        "gate_oxide_v": float(np.max(np.maximum(np.abs(rxin - vss), np.abs(vdd - rxin)))),
        "pad_peak_v": float(max(np.max(sign * (pin - ground)), 0.0)),
    }


def hbm_figures(waves, mode, secondary_instances):
    """Figures of one HBM strike, each a magnitude in the sense of its row.

    waves holds time, BOND (the pad's bond pad), PAD, RXIN, VDD, VSS, GATE, TM, TMI (die nodes), ISTRIKE (into
    the struck pin), ICLAMP (clamp drain current) and ISEC (secondary rail strap current, P then N).
    secondary_instances counts the secondary's diode units of each side, as {"p": ..., "n": ...}.
    """
    if mode not in HBM_MODES:
        raise WaveformError(f"unknown HBM mode {mode}")
    if min(secondary_instances.get(side, 0) for side in ("p", "n")) < 1:
        raise WaveformError("the secondary has no diode instances on one side")
    missing = [name for name in HBM_WAVES if name not in waves]
    if missing:
        raise WaveformError(f"no waveform {', '.join(missing)}")
    sign = HBM_MODES[mode]["sign"]
    pin = waves[HBM_MODES[mode]["pin"]]
    ground = waves[HBM_MODES[mode]["ground"]]
    time = waves["time"]
    pad, rxin, vdd, vss = waves["PAD"], waves["RXIN"], waves["VDD"], waves["VSS"]
    tm, tmi = waves["TM"], waves["TMI"]
    _check(time, pin, pad, rxin, vdd, vss, tm, tmi)

    figures = strike_peaks(time, pin, ground, rxin, vdd, vss, sign)
    if HBM_MODES[mode]["pin"] != "BOND":
        figures["pin_peak_v"] = figures.pop("pad_peak_v")
    figures["rail_peak_v"] = float(np.max(vdd - vss))
    figures["tm_pin_peak_v"] = float(np.max(np.abs(tm - vss)))
    figures["tmi_peak_v"] = float(np.max(np.abs(tmi - vss)))
    figures["tmi_gate_v"] = float(np.max(np.maximum(np.abs(tmi - vss), np.abs(vdd - tmi))))

    # SECONDARY DROP AND SHARE
    if sign > 0:
        figures["sec_drop_v"] = float(max(np.max(rxin - vdd), 0.0))
        strap, count = waves["ISECP"], secondary_instances["p"]
    else:
        figures["sec_drop_v"] = float(max(np.max(vss - rxin), 0.0))
        strap, count = waves["ISECN"], secondary_instances["n"]
    figures["sec_inst_ma"] = 1e3 * float(np.max(np.abs(strap))) / count

    # JUNCTIONS AND HV OXIDES
    pairs = [pad - vdd, pad - vss, vdd - vss, tm - vdd, tm - vss]
    figures["junction_max_v"] = float(max(np.max(np.abs(pair)) for pair in pairs))
    gate = waves["GATE"]
    pairs += [gate - vss, vdd - gate, tmi - vss, vdd - tmi]
    figures["oxide_max_v"] = float(max(np.max(np.abs(pair)) for pair in pairs))

    # CLAMP TURN-ON
    strike = np.abs(waves["ISTRIKE"])
    clamp = np.abs(waves["ICLAMP"])
    figures["strike_peak_a"] = float(np.max(strike))
    figures["clamp_peak_a"] = float(np.max(clamp))
    if mode in ("ps", "nd", "tm_ps", "tm_nd"):
        start = crossing_time(time, strike, 0.1 * figures["strike_peak_a"])
        if start is None:
            raise WaveformError("the strike current never rises")
        share = clamp - 0.5 * strike
        half = crossing_time(time, share, 0.0, start=start)
        if half is None:
            raise WaveformError("the clamp never carries half the strike current")
        figures["clamp_half_ns"] = 1e9 * half
    return figures
