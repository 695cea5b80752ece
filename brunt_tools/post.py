import os
import re
import sys

import numpy as np

from . import measure
from .wrdata import WaveformError, read_wrdata

HBM_COLUMNS = measure.HBM_WAVES[1:]


def secondary_instances(netlist):
    """Count the diode units of each side of the secondary in the run's cell netlist, as {"p": ..., "n": ...}."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {netlist}: {error}") from error
    body = re.search(r"^\.subckt brunt_secondary .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise WaveformError(f"{netlist}: no brunt_secondary")
    counts = {}
    for side in ("p", "n"):
        pattern = rf"^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_{side}mos\b"
        counts[side] = len(re.findall(pattern, body.group(0), re.M | re.I))
    return counts


def hbm(folder, mode):
    waves = read_wrdata(os.path.join(folder, "hbm.txt"), HBM_COLUMNS)
    count = secondary_instances(os.path.join(folder, "cells.spice"))
    return measure.hbm_figures(waves, mode, count)


def hold(folder):
    waves = read_wrdata(os.path.join(folder, "hold.txt"), ["ICLAMP"])
    return {"on_time_us": 1e6 * measure.longest_interval(waves["time"], waves["ICLAMP"], 0.1)}


def overdrive(folder, start, stop):
    """The overvoltage from start to stop: the clamp's holds and the releases between them, and the clamp current
    once the supply is back."""
    waves = read_wrdata(os.path.join(folder, "overdrive.txt"), ["ICLAMP", "RAIL"])
    time, clamp, rail = waves["time"], np.abs(waves["ICLAMP"]), waves["RAIL"]
    span = measure.window(time, start, stop)
    gaps = measure.releases(time, clamp, 0.1, stop)
    return {
        "hold_us": 1e6 * measure.longest_interval(time[time <= stop], clamp[time <= stop], 0.1),
        "releases": float(len(gaps)),
        "release_ns": 1e9 * max(gaps, default=0.0),
        "clamp_mean_ma": 1e3 * float(np.trapezoid(clamp[span], time[span]) / (time[span][-1] - time[span][0])),
        "rail_low_v": float(np.min(rail[span])),
        "rail_high_v": float(np.max(rail[span])),
        "after_ua": 1e6 * abs(measure.tail_mean(time, waves["ICLAMP"], share=0.05)),
    }


def printed(log, name):
    """The one value that a deck printed as 'name = value' in its log."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {log}: {error}") from error
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise WaveformError(f"{log} prints {name} {len(found)} times, not once")
    return float(found[0])


def ramp(folder, ramp_end):
    waves = read_wrdata(os.path.join(folder, "ramp.txt"), ["ICLAMP", "RXIN"])
    time = waves["time"]
    final = printed(os.path.join(folder, "run.log"), "rxin_dc")
    return {
        "clamp_peak_ma": 1e3 * float(max(abs(waves["ICLAMP"]))),
        "tia_settle_us": 1e6 * measure.settle_time(time, waves["RXIN"], ramp_end, 0.01, final),
    }


def supply_edge(folder):
    """Clamp current and rail after the power-up and after the recovery from the brown-out.

    The deck prints its timeline in us: the power-up ramp, the recovery edge and the times at which the
    brown-out starts (down) and the recovery starts (up).
    """
    waves = read_wrdata(os.path.join(folder, "supply_edge.txt"), ["RAIL", "ICLAMP"])
    log = os.path.join(folder, "run.log")
    ramp, edge, down, up = (1e-6 * printed(log, name) for name in ("ramp_us", "edge_us", "down_us", "up_us"))
    time, rail, clamp = waves["time"], waves["RAIL"], waves["ICLAMP"]
    if not 0 < ramp < down < up:
        raise WaveformError(f"{log}: the timeline is out of order (ramp {ramp:.3g}, down {down:.3g}, up {up:.3g})")
    if not edge > 0 or time[-1] <= up + edge:
        raise WaveformError("the record ends before the recovery edge does")

    # POWER-UP, THEN RECOVERY
    powerup = measure.window(time, 0.0, down)
    recovery = measure.window(time, up, time[-1])
    figures = {
        "clamp_up_ma": 1e3 * float(np.max(np.abs(clamp[powerup]))),
        "clamp_rec_ma": 1e3 * float(np.max(np.abs(clamp[recovery]))),
    }
    figures["clamp_peak_ma"] = max(figures["clamp_up_ma"], figures["clamp_rec_ma"])
    figures["over_1ma_us"] = 1e6 * measure.time_above(time, clamp, 1e-3)

    # HOLD
    # A set hold keeps the clamp above 100 mA for microseconds; the edge alone turns it on for a few hundred ns.
    figures["on_up_us"] = 1e6 * measure.longest_interval(time[powerup], np.abs(clamp[powerup]), 0.1)
    figures["on_rec_us"] = 1e6 * measure.longest_interval(time[recovery], np.abs(clamp[recovery]), 0.1)
    figures["on_us"] = max(figures["on_up_us"], figures["on_rec_us"])

    # RAIL AFTER EACH EDGE
    figures["rail_up_low_v"] = float(np.min(rail[measure.window(time, ramp, down)]))
    figures["rail_rec_low_v"] = float(np.min(rail[measure.window(time, up + edge, time[-1])]))
    return figures


def step(folder, step_start):
    waves = read_wrdata(os.path.join(folder, "step.txt"), ["GATE"])
    time = waves["time"]
    after = time >= step_start
    if not after.any():
        raise WaveformError("the record ends before the step")
    return {"gate_peak_v": float(max(abs(waves["GATE"][after])))}


def testmode(folder):
    """Rail and pad current, and the pad current of each part, signed as current out of the pad."""
    parts = {"dp_na": "IDP", "dn_na": "IDN", "dsp_na": "IDSP", "dsn_na": "IDSN"}
    waves = read_wrdata(os.path.join(folder, "testmode.txt"), ["IRAIL", "IPAD", *parts.values()])
    time = waves["time"]
    figures = {
        "rail_ua": 1e6 * abs(measure.tail_mean(time, waves["IRAIL"])),
        "pad_na": 1e9 * abs(measure.tail_mean(time, waves["IPAD"])),
    }
    for name, column in parts.items():
        figures[name] = 1e9 * measure.tail_mean(time, waves[column])
    # The parts' leakages partly cancel at the pad, so the screen sees their net, not their sum.
    figures["gross_na"] = sum(abs(figures[name]) for name in parts)
    return figures


def quiescent(folder):
    waves = read_wrdata(os.path.join(folder, "quiescent.txt"), ["IRAIL"])
    return {"rail_na": 1e9 * abs(measure.tail_mean(waves["time"], waves["IRAIL"]))}


def main(argv):
    if len(argv) < 1:
        raise SystemExit("usage: python3 -m brunt_tools.post BENCH [ARG]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    bench, args = argv[0], argv[1:]
    try:
        if bench == "hbm":
            figures = hbm(folder, args[0])
        elif bench == "ramp":
            figures = ramp(folder, float(args[0]))
        elif bench == "overdrive":
            figures = overdrive(folder, float(args[0]), float(args[1]))
        elif bench == "step":
            figures = step(folder, float(args[0]))
        elif bench in ("hold", "testmode", "quiescent", "supply_edge"):
            figures = globals()[bench](folder)
        else:
            raise SystemExit(f"unknown bench {bench}")
    except (WaveformError, IndexError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
