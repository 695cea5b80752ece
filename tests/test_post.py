import os
import shutil

import numpy as np
import pytest

from brunt_tools import post
from brunt_tools.wrdata import WaveformError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


# READER
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt", ["PAD"])


def test_garbled_number_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "hbm_garbled.txt"), ["PAD"])


def test_truncated_row_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "hbm_truncated.txt"), ["PAD"])


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "ramp_short.txt"), ["GATE"])


def test_not_finite_fails(tmp_path):
    path = tmp_path / "nan.txt"
    write_wrdata(path, {"time": [0, 1, 2], "GATE": [0.0, float("nan"), 0.0]})
    with pytest.raises(WaveformError):
        read_wrdata(path, ["GATE"])


# NETLIST COUNT
def test_secondary_instances_counts_each_side():
    assert post.secondary_instances(os.path.join(CASES, "secondary.spice")) == {"p": 3, "n": 2}


def test_secondary_instances_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n")
    with pytest.raises(WaveformError):
        post.secondary_instances(path)


# BENCH FIGURES
def test_ramp_peak_and_settle(tmp_path):
    time = np.linspace(0, 15e-6, 1501)
    rxin = np.where(time < 10e-6, 0.0, 0.6 - 0.05 * np.exp(-(time - 10e-6) / 0.5e-6))
    clamp = np.where(np.abs(time - 4e-6) < 0.1e-6, 0.4e-3, 1e-6)
    write_wrdata(tmp_path / "ramp.txt", {"time": time, "RXIN": rxin, "ICLAMP": clamp})
    (tmp_path / "run.log").write_text("rxin_dc = 6.000000e-01\n")
    figures = post.ramp(tmp_path, 10e-6)
    assert figures["clamp_peak_ma"] == pytest.approx(0.4, rel=1e-3)
    # 0.05 exp(-t/tau) = 0.01 at t = tau ln 5
    assert figures["tia_settle_us"] == pytest.approx(0.805, rel=0.02)


def test_ramp_on_a_short_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "ramp_short.txt"), tmp_path / "ramp.txt")
    (tmp_path / "run.log").write_text("rxin_dc = 6.000000e-01\n")
    with pytest.raises(WaveformError):
        post.ramp(tmp_path, 10e-6)


@pytest.mark.parametrize("rxin, log", [(0.6, "no operating point here\n"), (0.3, "rxin_dc = 6.000000e-01\n")])
def test_ramp_without_its_operating_point_or_away_from_it_fails(tmp_path, rxin, log):
    time = np.linspace(0, 15e-6, 1501)
    write_wrdata(tmp_path / "ramp.txt", {"time": time, "RXIN": np.full_like(time, rxin),
                                         "ICLAMP": np.full_like(time, 1e-6)})
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(WaveformError):
        post.ramp(tmp_path, 10e-6)


# SUPPLY EDGES
# Power-up in 0.1 us from 0, brown-out at 10 us, recovery at 14 us in 0.05 us; the record ends at 20 us.
SUPPLY_LOG = "ramp_us = 1.0e-01\nedge_us = 5.0e-02\ndown_us = 1.0e+01\nup_us = 1.4e+01\n"


def supply_record(path, first, second, log=SUPPLY_LOG):
    """A clamp pulse of the given peak (A) and length (s) after each edge, and the rail it pulls down."""
    time = np.linspace(0, 20e-6, 20001)
    clamp = np.full_like(time, 2e-6)
    for start, (peak, length) in ((0.1e-6, first), (14.05e-6, second)):
        clamp[(time >= start) & (time < start + length)] = peak
    rail = np.where((time > 10e-6) & (time < 14e-6), 0.0, 1.32 - 0.7 * clamp)
    write_wrdata(path / "supply_edge.txt", {"time": time, "RAIL": rail, "ICLAMP": -clamp})
    (path / "run.log").write_text(log)


@pytest.mark.parametrize("first, second", [((0.44, 0.3e-6), (0.2, 4.0e-6)), ((0.2, 4.0e-6), (0.44, 0.3e-6))])
def test_supply_edge_reads_each_edge_and_the_larger(tmp_path, first, second):
    supply_record(tmp_path, first, second)
    figures = post.supply_edge(tmp_path)
    assert figures["clamp_up_ma"] == pytest.approx(1e3 * first[0], rel=1e-3)
    assert figures["clamp_rec_ma"] == pytest.approx(1e3 * second[0], rel=1e-3)
    assert figures["clamp_peak_ma"] == pytest.approx(440, rel=1e-3)
    assert figures["over_1ma_us"] == pytest.approx(4.3, rel=0.01)
    assert figures["on_up_us"] == pytest.approx(1e6 * first[1], rel=0.01)
    assert figures["on_rec_us"] == pytest.approx(1e6 * second[1], rel=0.01)
    assert figures["on_us"] == pytest.approx(4.0, rel=0.01)
    assert figures["rail_up_low_v"] == pytest.approx(1.32 - 0.7 * first[0], rel=1e-3)
    assert figures["rail_rec_low_v"] == pytest.approx(1.32 - 0.7 * second[0], rel=1e-3)


def test_supply_edge_below_a_milliamp(tmp_path):
    supply_record(tmp_path, (0.4e-3, 1e-6), (0.6e-3, 1e-6))
    figures = post.supply_edge(tmp_path)
    assert figures["clamp_peak_ma"] == pytest.approx(0.6, rel=1e-3)
    assert figures["over_1ma_us"] == 0.0
    assert figures["on_rec_us"] == 0.0


@pytest.mark.parametrize("log", [
    "ramp_us = 1.0e-01\nedge_us = 5.0e-02\ndown_us = 1.0e+01\n",
    "ramp_us = 1.0e-01\nedge_us = 5.0e-02\ndown_us = 1.4e+01\nup_us = 1.0e+01\n",
    "ramp_us = 1.0e-01\nedge_us = 5.0e-02\ndown_us = 1.0e+01\nup_us = 2.5e+01\n",
    "ramp_us = 1.0e-01\nedge_us = five\ndown_us = 1.0e+01\nup_us = 1.4e+01\n",
])
def test_supply_edge_without_a_sound_timeline_fails(tmp_path, log):
    supply_record(tmp_path, (0.44, 0.3e-6), (0.2, 4e-6), log)
    with pytest.raises((WaveformError, ValueError)):
        post.supply_edge(tmp_path)


def test_supply_edge_without_its_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(SUPPLY_LOG)
    with pytest.raises(WaveformError):
        post.supply_edge(tmp_path)


def test_supply_edge_on_a_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "hbm_garbled.txt"), tmp_path / "supply_edge.txt")
    (tmp_path / "run.log").write_text(SUPPLY_LOG)
    with pytest.raises(WaveformError):
        post.supply_edge(tmp_path)


def test_hold_counts_the_time_above_100_ma(tmp_path):
    time = np.linspace(0, 5e-6, 5001)
    clamp = np.where((time > 0.1e-6) & (time < 1.4e-6), 0.25, 0.02)
    write_wrdata(tmp_path / "hold.txt", {"time": time, "ICLAMP": clamp})
    assert post.hold(tmp_path)["on_time_us"] == pytest.approx(1.3, rel=0.01)


def test_step_reads_only_after_the_step(tmp_path):
    time = np.linspace(0, 4e-6, 401)
    gate = np.where(time < 1e-6, 0.5, 0.0) + np.where(np.abs(time - 2.1e-6) < 0.05e-6, 0.12, 0.0)
    write_wrdata(tmp_path / "step.txt", {"time": time, "GATE": gate})
    assert post.step(tmp_path, 2e-6)["gate_peak_v"] == pytest.approx(0.12, rel=1e-3)


def test_testmode_magnitudes_and_parts(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    parts = {"IDP": -24e-9, "IDN": 10e-9, "IDSP": -1e-9, "IDSN": 22e-9}
    columns = {"time": time, "IRAIL": np.full_like(time, -1.2e-6), "IPAD": np.full_like(time, 7e-9)}
    columns.update({name: np.full_like(time, value) for name, value in parts.items()})
    write_wrdata(tmp_path / "testmode.txt", columns)
    figures = post.testmode(tmp_path)
    assert figures["rail_ua"] == pytest.approx(1.2, rel=1e-3)
    assert figures["pad_na"] == pytest.approx(7.0, rel=1e-3)
    assert figures["dp_na"] == pytest.approx(-24.0, rel=1e-3)
    assert figures["dsn_na"] == pytest.approx(22.0, rel=1e-3)
    assert figures["gross_na"] == pytest.approx(57.0, rel=1e-3)


def test_testmode_without_the_parts_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    write_wrdata(tmp_path / "testmode.txt",
                 {"time": time, "IRAIL": np.full_like(time, -1.2e-6), "IPAD": np.full_like(time, 7e-9)})
    with pytest.raises(WaveformError):
        post.testmode(tmp_path)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["hold"])


def test_main_reports_a_missing_record(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quiescent"]) == 1
    assert "error" in capsys.readouterr().err


def test_overdrive_holds_and_releases(tmp_path):
    time = np.arange(0, 16e-6, 2e-9)
    clamp = np.full_like(time, 0.16)
    clamp[time < 5e-9] = 0.0
    clamp[(time >= 0.3e-6) & (time < 0.36e-6)] = 0.05
    clamp[(time >= 4.3e-6) & (time < 4.38e-6)] = 0.05
    clamp[time >= 12e-6] = 2e-8
    rail = np.where(clamp > 0.1, 0.9, 1.8)
    write_wrdata(tmp_path / "overdrive.txt", {"time": time, "ICLAMP": -clamp, "RAIL": rail})
    figures = post.overdrive(tmp_path, 0.5e-6, 12e-6)
    assert figures["hold_us"] == pytest.approx(7.62, rel=0.01)
    assert figures["releases"] == 2
    assert figures["release_ns"] == pytest.approx(80, abs=2)
    assert figures["clamp_mean_ma"] == pytest.approx(159, rel=0.01)
    assert figures["rail_low_v"] == pytest.approx(0.9)
    assert figures["rail_high_v"] == pytest.approx(1.8)
    assert figures["after_ua"] == pytest.approx(0.02, rel=1e-3)
