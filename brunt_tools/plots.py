import os
import sys

import numpy as np

from .hbm import one_record, simulate
from .wrdata import WaveformError, read_wrdata

CORNER = "typical"
RUNS = "build/plots"
IMAGES = "doc/img"
SOURCE = "make plots (brunt_tools/plots.py)"

# LOCKED ROWS
ROW_BIAS_V = 0.6
CAP_BUDGET_FF = 300.0
ROW_FREQUENCY_HZ = 1e9
RATIO_MAX = 1.8

# RECORDS
# Each bench's record, its columns, the sweep's ends and its least number of points.
CAP_BIAS = {"columns": ["PAD_FF", "RECEIVER_FF", "ADDED_FF"], "first": 0.0, "last": 1.2, "points": 13}
NOISE_FREQ = {"columns": ["WITH_PA", "WITHOUT_PA", "RATIO"], "first": 1e7, "last": 1e10, "points": 31}


def read_sweep(path, layout):
    """Read a bench's record and check that its sweep is whole."""
    waves = read_wrdata(path, layout["columns"])
    # wrdata's scale column comes back under "time"
    sweep = waves.pop("time")
    if len(sweep) < layout["points"]:
        raise WaveformError(f"{path}: {len(sweep)} points, at least {layout['points']} expected")
    if not np.isclose(sweep[0], layout["first"], rtol=1e-6, atol=1e-9):
        raise WaveformError(f"{path}: the sweep starts at {sweep[0]:g}, not {layout['first']:g}")
    if not np.isclose(sweep[-1], layout["last"], rtol=1e-6, atol=1e-9):
        raise WaveformError(f"{path}: the sweep ends at {sweep[-1]:g}, not {layout['last']:g}")
    if np.any(np.diff(sweep) <= 0):
        raise WaveformError(f"{path}: the sweep repeats a point")
    waves["sweep"] = sweep
    return waves


def value_at(waves, point, name, path):
    """The value of a column at a point that the sweep holds."""
    found = np.nonzero(np.isclose(waves["sweep"], point, rtol=1e-6, atol=1e-9))[0]
    if len(found) != 1:
        raise WaveformError(f"{path}: the sweep has no point at {point:g}")
    return float(waves[name][found[0]])


def record(bench, runs=RUNS):
    return one_record(os.path.join(runs, bench), bench, CORNER, f"{bench}.txt")


# PLOTS
def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt, *plt.subplots(figsize=(600 / 90, 400 / 90))


def save(plt, canvas, path):
    canvas.tight_layout()
    canvas.savefig(path, dpi=90, metadata={"Software": SOURCE})
    plt.close(canvas)


def plot_cap(waves, path):
    plt, canvas, axes = figure()
    bias = waves["sweep"]
    axes.plot(bias, waves["PAD_FF"], "o-", markersize=3, label="pad with macro and receiver")
    axes.plot(bias, waves["RECEIVER_FF"], "o-", markersize=3, label="receiver alone")
    axes.plot(bias, waves["ADDED_FF"], "o-", markersize=3, label="added by the macro")
    axes.axhline(CAP_BUDGET_FF, color="red", linestyle="--", linewidth=1, label="added-capacitance budget, 300 fF")
    axes.axvline(ROW_BIAS_V, color="gray", linestyle=":", linewidth=1, label="specified at 0.6 V")
    axes.set_xlabel("pad DC bias (V)")
    axes.set_ylabel("capacitance at 1 GHz (fF)")
    axes.set_xlim(bias[0], bias[-1])
    axes.set_title("Pad capacitance at 1 GHz, drawn cells extracted, typical", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=7)
    save(plt, canvas, path)


def plot_noise(waves, path):
    plt, canvas, axes = figure()
    frequency = waves["sweep"]
    axes.loglog(frequency, waves["WITH_PA"], label="with the macro")
    axes.loglog(frequency, waves["WITHOUT_PA"], label="unprotected pad")
    axes.axvline(ROW_FREQUENCY_HZ, color="gray", linestyle=":", linewidth=1, label="specified at 1 GHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input noise current (pA/$\sqrt{\mathrm{Hz}}$)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(alpha=0.3, which="both")
    ratio_axes = axes.twinx()
    ratio_axes.semilogx(frequency, waves["RATIO"], color="black", linewidth=1, label="ratio (right axis)")
    ratio_axes.axhline(RATIO_MAX, color="red", linestyle="--", linewidth=1, label="ratio limit 1.8 (right axis)")
    ratio_axes.set_ylabel("ratio with / without")
    ratio_axes.set_ylim(0, None)
    lines = axes.get_legend_handles_labels()
    ratio_lines = ratio_axes.get_legend_handles_labels()
    axes.legend(lines[0] + ratio_lines[0], lines[1] + ratio_lines[1], loc="upper left", fontsize=7)
    axes.set_title("Receiver input noise, drawn cells extracted, typical", fontsize=10)
    save(plt, canvas, path)


# FIGURES
def cap_figures(waves, path):
    rows = []
    for bias in (0.0, ROW_BIAS_V, 1.2):
        values = [value_at(waves, bias, name, path) for name in CAP_BIAS["columns"]]
        rows.append(f"cap_bias {bias:.1f} V: pad {values[0]:.0f} fF, receiver alone {values[1]:.0f} fF, "
                    f"added {values[2]:.0f} fF")
    return rows


def noise_figures(waves, path):
    rows = []
    for frequency in (1e8, ROW_FREQUENCY_HZ, 1e10):
        values = [value_at(waves, frequency, name, path) for name in NOISE_FREQ["columns"]]
        rows.append(f"noise_freq {frequency / 1e9:g} GHz: with {values[0]:.2f} pA/rtHz, "
                    f"without {values[1]:.2f} pA/rtHz, ratio {values[2]:.3f}")
    return rows


PLOTS = {
    "cap_bias": (CAP_BIAS, cap_figures, plot_cap, "pad_cap_bias.png"),
    "noise_freq": (NOISE_FREQ, noise_figures, plot_noise, "noise_freq.png"),
}


def main(argv):
    if argv:
        print("usage: python3 -m brunt_tools.plots", file=sys.stderr)
        return 2

    for bench, (layout, figures, draw, image) in PLOTS.items():
        status = simulate(bench, CORNER, os.path.join(RUNS, bench), ["-j", "1"])
        if status != 0:
            print(f"error: signoff sim of {bench} at {CORNER} failed", file=sys.stderr)
            return status
        try:
            path = record(bench)
            waves = read_sweep(path, layout)
            rows = figures(waves, path)
        except WaveformError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for row in rows:
            print(row)
        os.makedirs(IMAGES, exist_ok=True)
        target = os.path.join(IMAGES, image)
        draw(waves, target)
        print(f"plot: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
