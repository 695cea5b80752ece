import os
import re
import sys

import numpy as np

from . import measure
from .hbm import arguments, corners, one_record, simulate
from .wrdata import WaveformError, read_wrdata

DEVICES = ("clamp", "primary", "resistor")
COLUMNS = ["VDEVICE", "IDEVICE", "INCIDENT"]
MANIFEST = "pulses.txt"

# AVERAGING WINDOWS
# Seconds after the pulse reaches the device. A TLP I-V depends on where in the pulse it is averaged: right after
# turn-on a device can be far more resistive than once it has settled, and a network designed from the settled
# figures alone can leave the protected gate much higher than planned ("ESD Parameter Extraction by TLP
# Measurement", Section 5). The early window reads the device while it turns on, the late one once it has settled.
WINDOWS = {"early": (5e-9, 15e-9), "late": (70e-9, 90e-9)}

# The incident wave must hold this share of its plateau through the window, or the pulse ended inside it.
PLATEAU_SHARE = 0.9


def run_folder(device, corner):
    return f"build/tlp/sim_{device}_{corner}"


def parse(device, window, corner):
    """Check the make arguments before anything is run or written."""
    if device not in DEVICES:
        raise ValueError(f"DEV must be one of {', '.join(DEVICES)}, not '{device}'")
    if window not in WINDOWS:
        raise ValueError(f"WINDOW must be one of {', '.join(WINDOWS)}, not '{window}'")
    known = corners()
    if corner not in known:
        raise ValueError(f"CORNER must be one of {', '.join(known)}, not '{corner}'")
    return device, window, corner


def arrival(time, incident):
    """Time zero of a pulse: the incident wave at the device crosses half its plateau on the rising edge."""
    plateau = float(np.max(incident))
    if plateau <= 0:
        raise WaveformError("the incident wave never rises")
    start = measure.crossing_time(time, incident, 0.5 * plateau)
    if start is None:
        raise WaveformError("the incident wave never crosses half its plateau")
    return start, plateau


def window_samples(time, wave, start, stop):
    """Samples of wave from start to stop, with the window's edges interpolated."""
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    return edges, np.interp(edges, time, wave)


def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop."""
    edges, values = window_samples(time, wave, start, stop)
    return float(np.trapezoid(values, edges) / (stop - start))


def average(waves, name):
    """Mean device voltage and current of one pulse over the named window."""
    time = waves["time"]
    start, plateau = arrival(time, waves["INCIDENT"])
    begin, end = (start + offset for offset in WINDOWS[name])
    if time[-1] < end:
        raise WaveformError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the {name} window closes at "
                            f"{end * 1e9:.1f} ns")
    if np.min(window_samples(time, waves["INCIDENT"], begin, end)[1]) < PLATEAU_SHARE * plateau:
        raise WaveformError(f"the incident pulse is not on its plateau throughout the {name} window")
    return (window_mean(time, waves["VDEVICE"], begin, end),
            window_mean(time, waves["IDEVICE"], begin, end))


def read_manifest(folder):
    """Record names and open-circuit amplitudes, in the order the deck pulsed them."""
    path = os.path.join(folder, MANIFEST)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["record", "amplitude"]:
        raise WaveformError(f"{path}: no header 'record amplitude'")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two pulses")
    pulses = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2 or not re.fullmatch(r"pulse_\d+\.txt", fields[0]):
            raise WaveformError(f"{path}:{number}: not a record name and an amplitude")
        try:
            amplitude = float(fields[1])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        pulses.append((fields[0], amplitude))
    return pulses


def read_points(folder, window):
    """I-V points of every pulse in a run folder, sorted by current: amplitude, voltage and current arrays."""
    rows = []
    for record, amplitude in read_manifest(folder):
        waves = read_wrdata(os.path.join(folder, record), COLUMNS)
        voltage, current = average(waves, window)
        rows.append((amplitude, voltage, current))
    rows.sort(key=lambda row: row[2])
    amplitude, voltage, current = (np.array(column) for column in zip(*rows))
    return {"amplitude": amplitude, "voltage": voltage, "current": current}


def slope(points):
    """dV/dI fitted over the points at or above half the largest current."""
    upper = points["current"] >= 0.5 * np.max(points["current"])
    if np.count_nonzero(upper) < 2:
        raise WaveformError("fewer than two points in the upper half of the current range")
    return float(np.polyfit(points["current"][upper], points["voltage"][upper], 1)[0])


def voltage_at(points, current):
    """Device voltage at a current, interpolated between points, or None outside the points."""
    currents = points["current"]
    if np.any(np.diff(currents) <= 0):
        raise WaveformError("two pulses gave the same current")
    if not currents[0] <= current <= currents[-1]:
        return None
    return float(np.interp(current, currents, points["voltage"]))


def plot_curves(curves, title, path, source):
    """I-V curves, each a label and its points, on one plot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for label, points in curves:
        axes.plot(points["voltage"], points["current"], "o-", markersize=4, label=label)
    axes.set_xlabel("device voltage (V)")
    axes.set_ylabel("device current (A)")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    if len(curves) > 1:
        axes.legend(fontsize=8)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.005, f"written by {source}", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": source})
    plt.close(figure)


def plot(points, title, path):
    plot_curves([("", points)], title, path, "python3 -m brunt_tools.tlp")


def plot_windows(folder, title, path):
    """Both windows of one run on one plot, for the datasheet."""
    curves = [(f"{window}, {1e9 * start:g} to {1e9 * stop:g} ns", read_points(folder, window))
              for window, (start, stop) in WINDOWS.items()]
    plot_curves(curves, title, path, "python3 -m brunt_tools.tlp --windows")


def report(points):
    """The I-V table and the figures, as printed lines."""
    lines = [f"{'amplitude_v':>12} {'device_v':>10} {'device_a':>10}"]
    for amplitude, voltage, current in zip(points["amplitude"], points["voltage"], points["current"]):
        lines.append(f"{amplitude:12.2f} {voltage:10.4f} {current:10.4f}")
    lines.append(f"slope_ohm = {slope(points):.4g}")
    for amps in (1, 2):
        voltage = voltage_at(points, amps)
        if voltage is None:
            lines.append(f"voltage_at_{amps}a_v: not reached, largest current {points['current'][-1]:.3g} A")
        else:
            lines.append(f"voltage_at_{amps}a_v = {voltage:.4g}")
    return lines


def main(argv):
    if argv[:1] == ["--windows"]:
        if len(argv) != 4:
            print("usage: python3 -m brunt_tools.tlp --windows DEV CORNER IMAGE", file=sys.stderr)
            return 2
        device, corner, image = argv[1:]
        try:
            manifest = one_record(run_folder(device, corner), f"tlp_{device}", corner, MANIFEST)
        except WaveformError as error:
            print(f"error: {error}: run make tlp first", file=sys.stderr)
            return 1
        try:
            plot_windows(os.path.dirname(manifest), f"TLP of {device}, 100 ns pulses, {corner}, drawn cells extracted",
                         image)
        except WaveformError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"plot: {image}")
        return 0

    values, status = arguments(argv, parse, "usage: python3 -m brunt_tools.tlp [--check] DEV WINDOW CORNER")
    if status is not None:
        return status
    device, window, corner = values

    # SIMULATION
    # Both windows come from the same run, but every call runs it again so that no stale record is read.
    bench = f"tlp_{device}"
    out = run_folder(device, corner)
    status = simulate(bench, corner, out)
    if status != 0:
        return status

    # I-V
    try:
        manifest = one_record(out, bench, corner, MANIFEST)
        points = read_points(os.path.dirname(manifest), window)
        lines = report(points)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    start, stop = (1e9 * offset for offset in WINDOWS[window])
    print(f"TLP of {device}, {window} window ({start:g} to {stop:g} ns after arrival), {corner}")
    print("\n".join(lines))
    path = f"build/tlp/tlp_{device}_{window}.png"
    plot(points, f"TLP of {device}, {window} window ({start:g} to {stop:g} ns), {corner}, 100 ns pulses", path)
    print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
