import os
import re
import subprocess
import sys

import numpy as np

from . import fit, measure
from .wrdata import WaveformError, read_wrdata

DECKS = "benches/model"
OSDI = "build/model/brunt.osdi"
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
TURN_ON = 90e-9
RAMP_FIT = 3e-6

# Model parameters that take the drawn metal and straps of cells/brunt_metal.spice on top of the fitted device.
METAL = {
    "rpad": "max(rpad_dp, rpad_dn)",
    "dp_rs": "rrail_dp + rstrap_vdd",
    "dn_rs": "rrail_dn + rstrap_vss",
    "sp_rs": "rstrap_sec",
    "sn_rs": "rstrap_sec",
    "rmd": "rdrawn_d",
    "rms": "rdrawn_s",
}


class ModelError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not started by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


# DECKS AND RUNS
def prepare(source, target, env, swaps=(), extra=()):
    """Copy a deck with the run's header, netlist, supply and project root filled in.

    swaps replace whole lines of the deck, and extra lines go in after its title line.
    """
    with open(source) as handle:
        text = handle.read()
    for old, new in swaps:
        if old not in text:
            raise ModelError(f"{source}: no line '{old}' to swap")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    text = "\n".join([title, *extra, body])
    values = {"$SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "$SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
              "$VDD": env["SIGNOFF_VDD"], "$HALF": f"{float(env['SIGNOFF_VDD']) / 2:g}", "$ROOT": os.getcwd()}
    for name, value in values.items():
        text = text.replace(name, value)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)


def simulate(deck, osdi=False):
    """Run a prepared deck in its folder; a non-zero exit or an error line in the log fails."""
    folder, name = os.path.split(deck)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(kit, KIT_INIT)) as handle:
        init = handle.read()
    if osdi:
        init += f"\nosdi '{os.path.abspath(OSDI)}'\n"
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    run = subprocess.run(["ngspice", "-b", "-o", "run.log", name], cwd=folder,
                         env={**os.environ, "PDK_ROOT": kit, "PDK": "ihp-sg13g2", "ROOT": os.getcwd()},
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(folder, "run.log")
    text = open(log).read() if os.path.exists(log) else ""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if run.returncode != 0 or errors:
        raise ModelError(f"{deck}: ngspice failed ({run.returncode}): {(errors or [run.stdout[-300:]])[0]}")
    return text


def echoed(log, tag, columns):
    """Rows that a deck echoed as 'tag value...', each with the given number of numbers."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise ModelError(f"echoed line '{line.strip()}' has {len(fields) - 1} values, not {columns}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise ModelError(f"echoed line '{line.strip()}': {error}") from error
    if not rows:
        raise ModelError(f"the log holds no '{tag}' line")
    return np.array(rows)


# BLOCK FITS
def diode_params(prefix, fitted):
    return {f"{prefix}_{name}": fitted[name] for name in ("is", "n", "ikf", "rs", "isr")}


def leakages(log, env, vt):
    """Reverse saturation currents of the diode into VDD and the diode out of VSS, from a point at mid-supply."""
    half, into_vdd, out_of_vss = echoed(log, "leak", 3)[0]
    return (fit.leakage_saturation(float(env["SIGNOFF_VDD"]) - half, into_vdd, vt),
            fit.leakage_saturation(half, out_of_vss, vt))


def fit_blocks(env, folder):
    vt = fit.thermal_voltage(float(env["SIGNOFF_TEMP"]))
    params, quality = {}, {}

    def run(deck):
        where = os.path.join(folder, os.path.splitext(deck)[0])
        target = os.path.join(where, deck)
        prepare(os.path.join(DECKS, deck), target, env)
        return where, simulate(target)

    # PRIMARIES
    where, log = run("primary_dc.sp")
    waves = read_wrdata(os.path.join(where, "dp.txt"), ["IDP"])
    dp = fit.fit_diode(waves["time"], waves["IDP"], vt)
    waves = read_wrdata(os.path.join(where, "dn.txt"), ["IDN"])
    dn = fit.fit_diode(-waves["time"], waves["IDN"], vt)
    dp["isr"], dn["isr"] = leakages(log, env, vt)
    where, log = run("primary_ac.sp")
    rows = echoed(log, "cv", 4)
    dpc = fit.fit_junction(rows[:, 0], rows[:, 2])
    dnc = fit.fit_junction(rows[:, 1], rows[:, 3])
    for prefix, forward, junction in (("dp", dp, dpc), ("dn", dn, dnc)):
        params.update(diode_params(prefix, forward))
        params.update({f"{prefix}_cj0": junction["cj0"], f"{prefix}_vj": junction["vj"], f"{prefix}_m": junction["m"]})
        quality[f"{prefix}_fit_mv"] = forward["rms_mv"]
        quality[f"{prefix}_cap_fit_pct"] = junction["rms_pct"]

    # SECONDARY
    where, log = run("secondary_dc.sp")
    leaks = dict(zip(("sp", "sn"), leakages(log, env, vt)))
    waves = read_wrdata(os.path.join(where, "rs.txt"), ["IRS"])
    slope = np.polyfit(waves["time"], waves["IRS"], 1)[0]
    if not slope > 0:
        raise ModelError("the series resistor carries no current")
    params["rs"] = 1.0 / slope
    for prefix, name, sign in (("sp", "ISP", 1.0), ("sn", "ISN", -1.0)):
        waves = read_wrdata(os.path.join(where, f"{prefix}.txt"), [name])
        forward = fit.fit_diode(sign * waves["time"], waves[name], vt)
        forward["isr"] = leaks[prefix]
        params.update(diode_params(prefix, forward))
        quality[f"{prefix}_fit_mv"] = forward["rms_mv"]

    # TEST-MODE INPUT
    where, log = run("tmin_tran.sp")
    waves = read_wrdata(os.path.join(where, "tmi.txt"), ["VTM", "VTMI"])
    filter_ = fit.fit_detector(waves["time"], waves["VTM"], waves["VTMI"])
    params["tm_t"] = filter_["te"]
    quality["tmi_fit_mv"] = filter_["rms_mv"]
    volts, amps = echoed(log, "pull", 2)[0]
    if not amps > 0:
        raise ModelError("TM draws no current through its pull-down")
    params["tm_r"] = volts / amps

    # CLAMP
    where, _ = run("clamp_dc.sp")
    grid = read_wrdata(os.path.join(where, "channel.txt"), ["VDS", "VGS", "ID"], rising=False)
    channel = fit.fit_clamp(grid["VGS"], grid["VDS"], grid["ID"], vt)
    params.update({f"cl_{name}": channel[name] for name in fit.CLAMP_NAMES})
    quality["clamp_fit_pct"] = channel["rms_pct"]
    waves = read_wrdata(os.path.join(where, "body.txt"), ["IBD"])
    body = fit.fit_diode(-waves["time"], waves["IBD"], vt)
    body["isr"] = body["is"]
    body["rs"] = max(body["rs"], 1e-4)
    params.update(diode_params("bd", body))

    # RAIL
    where, log = run("rail_ac.sp")
    rows = echoed(log, "cv", 2)
    rail = fit.fit_junction(rows[:, 0], rows[:, 1])
    params.update({"rail_cj0": rail["cj0"], "rail_vj": rail["vj"], "rail_m": rail["m"]})
    quality["rail_cap_fit_pct"] = rail["rms_pct"]
    leak = echoed(log, "leak", 2)[0]
    params["rail_g"] = max(leak[1], 0.0) / leak[0]

    # TRIGGER
    _, log = run("timer_trip.sp")
    steps = echoed(log, "trip", 2)
    params["lv_trip"] = fit.trip_level(steps[:, 0], steps[:, 1])
    where, _ = run("timer_tran.sp")
    names = ["RAIL", "DET", "HOLD", "TRIG"]
    strike = read_wrdata(os.path.join(where, "strike.txt"), names)
    ramp = read_wrdata(os.path.join(where, "ramp.txt"), names)
    detector = fit.fit_detector(strike["time"], strike["RAIL"], strike["DET"])
    hold = fit.fit_hold(strike["time"], strike["RAIL"], strike["DET"], strike["HOLD"], trip=params["lv_trip"])
    # TRIG's pull-up from the ramp's first microseconds, where the hold node stays low
    early = ramp["time"] <= RAMP_FIT
    if np.max(ramp["HOLD"][early]) > 0.1:
        raise ModelError("the supply ramp set the hold node, so it cannot give TRIG's pull-up")
    pullup = fit.fit_pullup(ramp["time"][early], ramp["RAIL"][early], ramp["TRIG"][early])
    trip = fit.fit_trip(strike["time"], strike["RAIL"], strike["HOLD"], strike["TRIG"], pullup["tr_t"])
    params["te"] = detector["te"]
    params.update({name: hold[name] for name in ("set_k", "set_vt", "set_vs", "th")})
    params["tr_t"] = pullup["tr_t"]
    params.update({name: trip[name] for name in ("tr_k", "tr_vt")})
    quality.update({"det_fit_mv": detector["rms_mv"], "hold_fit_mv": hold["rms_mv"], "trig_fit_mv": trip["rms_mv"],
                    "pullup_fit_mv": pullup["rms_mv"]})
    where, _ = run("gate_release.sp")
    waves = read_wrdata(os.path.join(where, "release.txt"), ["GATE"])
    after = waves["time"] >= 52e-9
    release = fit.fit_release(waves["time"][after], waves["GATE"][after])
    params["toff"] = release["toff"]
    quality["release_fit_mv"] = release["rms_mv"]
    where, _ = run("gate_tran.sp")
    waves = read_wrdata(os.path.join(where, "gate.txt"), ["RAIL", "TRIG", "GATE"])
    # The turn-on alone: at slow_hot the first pulse starts to let go near 100 ns, and fitting that part here
    # traded the gate's coupling against the release and left the model's 2 kV pad 6.7% high.
    turn_on = waves["time"] <= TURN_ON
    driver = fit.fit_gate(*(waves[name][turn_on] for name in ("time", "RAIL", "TRIG", "GATE")), toff=params["toff"])
    params.update({name: driver[name] for name in ("dr_k", "dr_s", "tg", "kc")})
    quality["gate_fit_mv"] = driver["rms_mv"]
    return params, quality


def write_card(params, path):
    """The model card and a 'brunt' subcircuit that stands in for the transistor macro."""
    lines = ["* Verilog-A model card, written by brunt_tools.model from this run's block fits",
             ".include $ROOT/cells/brunt_metal.spice", ".model brunt_fit brunt_macro"]
    for name, value in sorted(params.items()):
        lines.append(f"+ {name}={{{value:.6g} + {METAL[name]}}}" if name in METAL else f"+ {name}={value:.6g}")
    lines.append(f"+ rpad={{{METAL['rpad']}}}")
    lines += [".subckt brunt PAD RXIN VDD VSS TM", "nmacro PAD RXIN VDD VSS TM brunt_fit", ".ends brunt"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines).replace("$ROOT", os.getcwd()) + "\n")


# STRIKES
def strike(env, folder, mode, kv, card=None):
    """One HBM strike on the transistor macro, or on the model where a card is given; its peaks."""
    deck = os.path.join(folder, f"hbm_{mode}.sp")
    swaps = [(".include $ROOT/benches/hbm_run.inc", ".include $ROOT/benches/model/hbm_run.inc")]
    if card:
        swaps.append((".include $ROOT/cells/brunt.spice", f".include {os.path.abspath(card)}"))
    extra = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", f".param kv={kv:g}"]
    prepare(f"benches/hbm_{mode}.sp", deck, env, swaps, extra)
    simulate(deck, osdi=card is not None)
    waves = read_wrdata(os.path.join(folder, "strike.txt"), ["BOND", "RXIN", "VDD", "VSS"])
    rule = measure.HBM_MODES[mode]
    return measure.strike_peaks(waves["time"], waves["BOND"], waves[rule["ground"]], waves["RXIN"], waves["VDD"],
                                waves["VSS"], rule["sign"])


def fitted_card(env, folder):
    """The model card fitted at this corner, and the fits' errors."""
    if not os.path.exists(OSDI):
        raise ModelError(f"{OSDI} is missing: run make model")
    params, quality = fit_blocks(env, os.path.join(folder, "blocks"))
    card = os.path.join(folder, "brunt_fit.spice")
    write_card(params, card)
    return card, quality


# COMMAND BENCH
# The model's pad peak at 2 kV PS against the transistors', at this corner.
def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        card, quality = fitted_card(env, folder)
        model = strike(env, os.path.join(folder, "hbm_model"), "ps", 2, card)
        transistors = strike(env, os.path.join(folder, "hbm_transistors"), "ps", 2)
        error = fit.error_pct(model["pad_peak_v"], transistors["pad_peak_v"])
    except (ModelError, WaveformError, fit.FitError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for name, value in sorted(quality.items()):
        print(f"{name} = {value:.4g}")
    print(f"pad_model_v = {model['pad_peak_v']:.4f}")
    print(f"pad_transistor_v = {transistors['pad_peak_v']:.4f}")
    print(f"gate_model_v = {model['gate_oxide_v']:.4f}")
    print(f"gate_transistor_v = {transistors['gate_oxide_v']:.4f}")
    print(f"pad_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
