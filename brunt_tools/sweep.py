import csv
import glob
import os
import sys

from . import fit
from .model import ModelError, environment, fitted_card, strike
from .wrdata import WaveformError

MODES = ["ps", "ns", "pd", "nd"]
KILOVOLTS = [0.5, 1, 1.5, 2, 3, 4, 5, 6, 7, 8]
GATE_LIMIT = 3.0
PAD_LIMIT = 4.5
COLUMNS = ["mode", "kv", "gate_v", "pad_v", "status"]


# SWEEP ON THE MODEL
# Runs under signoff as a command bench, so the model is fitted at the corner that the sweep reports.
def run():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    card, _ = fitted_card(env, folder)
    rows = []
    for mode in MODES:
        for kv in KILOVOLTS:
            where = os.path.join(folder, f"{mode}_{kv:g}kv")
            try:
                peaks = strike(env, where, mode, kv, card)
            except (ModelError, WaveformError) as problem:
                # A strike that does not converge is kept as a failed point and the sweep goes on.
                rows.append({"mode": mode, "kv": kv, "gate_v": "", "pad_v": "", "status": f"failed: {problem}"})
                continue
            misses = []
            if peaks["gate_oxide_v"] > GATE_LIMIT:
                misses.append("gate")
            if peaks["pad_peak_v"] > PAD_LIMIT:
                misses.append("pad")
            rows.append({"mode": mode, "kv": kv, "gate_v": f"{peaks['gate_oxide_v']:.4f}",
                         "pad_v": f"{peaks['pad_peak_v']:.4f}",
                         "status": "over " + " and ".join(misses) if misses else "within"})
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    failed = 0
    for row in rows:
        if row["status"].startswith("failed"):
            failed += 1
            continue
        name = f"{row['mode']}_{row['kv']:g}kv".replace(".", "p")
        print(f"{name}_gate_v = {row['gate_v']}")
        print(f"{name}_pad_v = {row['pad_v']}")
    print(f"failed_points = {failed}")
    return 0


# TABLE AND PLOT
def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not rows or list(rows[0]) != COLUMNS:
        raise ModelError(f"{path}: not a sweep table")
    for row in rows:
        row["kv"] = float(row["kv"])
        if not row["status"].startswith("failed"):
            try:
                row["gate_v"], row["pad_v"] = float(row["gate_v"]), float(row["pad_v"])
            except ValueError as error:
                raise ModelError(f"{path}: {error}") from error
    return rows


def report(folder, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = sorted(glob.glob(os.path.join(folder, "spec", "sweep", "*", "sweep.csv")))
    if not tables:
        raise ModelError(f"no sweep table under {folder}")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.7, 5.6))
    styles = dict(zip(MODES, ["-", "--", "-.", ":"]))
    for number, path in enumerate(tables):
        corner = os.path.basename(os.path.dirname(path))
        color = f"C{number}"
        rows = read(path)
        print(f"# {corner}, Verilog-A model fitted at this corner")
        print(f"{'mode':>4} {'kV':>4} {'gate V':>7} {'pad V':>7}  status")
        for row in rows:
            if row["status"].startswith("failed"):
                print(f"{row['mode']:>4} {row['kv']:4g} {'':>7} {'':>7}  {row['status']}")
            else:
                print(f"{row['mode']:>4} {row['kv']:4g} {row['gate_v']:7.3f} {row['pad_v']:7.3f}  {row['status']}")
        for mode in MODES:
            points = [row for row in rows if row["mode"] == mode and not row["status"].startswith("failed")]
            kv = [row["kv"] for row in points]
            label = f"{mode.upper()} {corner}"
            upper.plot(kv, [row["gate_v"] for row in points], styles[mode], color=color, marker=".", label=label)
            lower.plot(kv, [row["pad_v"] for row in points], styles[mode], color=color, marker=".", label=label)
    upper.axhline(GATE_LIMIT, color="red", lw=0.8)
    upper.axhline(3.3, color="red", lw=0.8, ls=":")
    lower.axhline(PAD_LIMIT, color="red", lw=0.8)
    upper.set_ylabel("receiver gate from a rail (V)")
    lower.set_ylabel("pad peak (V)")
    lower.set_xlabel("HBM charge voltage (kV)")
    upper.set_title("HBM sweep on the Verilog-A model (make sweep)", fontsize=10)
    lower.legend(fontsize=6, ncol=3, loc="upper left")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=80, metadata={"Software": "python3 -m brunt_tools.sweep --report"})
    plt.close(figure)
    print(f"plot: {image}")


def main(argv):
    try:
        if argv[:1] == ["--report"] and len(argv) == 3:
            report(argv[1], argv[2])
            return 0
        if argv:
            print("usage: python3 -m brunt_tools.sweep [--report FOLDER IMAGE]", file=sys.stderr)
            return 2
        return run()
    except (ModelError, WaveformError, fit.FitError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
