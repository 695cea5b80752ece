import os
import shutil
import subprocess

import numpy as np
import pytest

from brunt_tools import tlp
from brunt_tools.wrdata import WaveformError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# TESTER AND LOAD OF THE CASE DECKS
LOAD_OHM = 10.0
LOAD_FARAD = 1e-9
SOURCE_OHM = 50.0


def pulse(deck, folder):
    """Run a case deck of the TLP tester with ngspice in folder and return folder."""
    run = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log
    assert "pulses = " in log, log
    return str(folder)


@pytest.fixture(scope="module")
def resistor(tmp_path_factory):
    return pulse("tlp_resistor.sp", tmp_path_factory.mktemp("resistor"))


@pytest.fixture(scope="module")
def diode(tmp_path_factory):
    return {order: pulse(f"tlp_diode_{order}.sp", tmp_path_factory.mktemp(order)) for order in ("rising", "falling")}


# KNOWN RESISTOR
# The load is 10 ohm with 1 nF across it. With the 50 ohm source the capacitance charges with a time constant
# of 8.3 ns, so it is settled in the late window and not in the early one.
def test_late_slope_is_the_resistor(resistor):
    points = tlp.read_points(resistor, "late")
    assert len(points["current"]) == 5
    assert tlp.slope(points) == pytest.approx(LOAD_OHM, rel=0.02)
    assert np.polyfit(points["current"], points["voltage"], 1)[0] == pytest.approx(LOAD_OHM, rel=0.02)


def test_early_slope_reads_the_charging_capacitance(resistor):
    parallel = LOAD_OHM * SOURCE_OHM / (LOAD_OHM + SOURCE_OHM)
    tau = parallel * LOAD_FARAD
    start, stop = tlp.WINDOWS["early"]
    # mean of exp(-t/tau) over the window, counted from the pulse's arrival
    decay = tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)
    expected = LOAD_OHM * (1 - decay) / (1 + decay * LOAD_OHM / SOURCE_OHM)
    slope = tlp.slope(tlp.read_points(resistor, "early"))
    assert slope == pytest.approx(expected, rel=0.02)
    assert slope < 0.8 * LOAD_OHM


def test_points_lie_on_the_load_line(resistor):
    points = tlp.read_points(resistor, "late")
    assert points["voltage"] + SOURCE_OHM * points["current"] == pytest.approx(points["amplitude"], rel=0.01)


# PULSE ORDER
@pytest.mark.parametrize("window", ["early", "late"])
def test_diode_is_the_same_in_both_orders(diode, window):
    amplitudes = [[amplitude for _, amplitude in tlp.read_manifest(diode[order])] for order in ("rising", "falling")]
    assert amplitudes[0] == amplitudes[1][::-1]
    assert amplitudes[0] != amplitudes[1]
    rising = tlp.read_points(diode["rising"], window)
    falling = tlp.read_points(diode["falling"], window)
    assert np.all(np.diff(rising["current"]) > 0)
    assert np.array_equal(rising["amplitude"], falling["amplitude"])
    assert np.allclose(rising["current"], falling["current"], rtol=1e-6, atol=1e-9)
    assert np.allclose(rising["voltage"], falling["voltage"], rtol=1e-6, atol=1e-9)


# RECORDS THAT GIVE NO POINT
def test_truncated_record_fails_the_late_window():
    waves = read_wrdata(os.path.join(CASES, "tlp_truncated.txt"), tlp.COLUMNS)
    assert tlp.average(waves, "early") == pytest.approx((10.0, 1.0))
    with pytest.raises(WaveformError, match="before the late window closes"):
        tlp.average(waves, "late")


def test_pulse_ending_inside_the_window_fails():
    time = np.linspace(0, 125e-9, 1251)
    incident = np.where((time > 11e-9) & (time < 60e-9), 30.0, 0.0)
    waves = {"time": time, "VDEVICE": incident / 3, "IDEVICE": incident / 30, "INCIDENT": incident}
    with pytest.raises(WaveformError, match="plateau"):
        tlp.average(waves, "late")


def test_missing_record_fails(resistor, tmp_path):
    folder = shutil.copytree(resistor, tmp_path / "run")
    os.remove(folder / "pulse_2.txt")
    with pytest.raises(WaveformError, match="pulse_2.txt"):
        tlp.read_points(folder, "late")


def test_missing_manifest_fails(resistor, tmp_path):
    folder = shutil.copytree(resistor, tmp_path / "run")
    os.remove(folder / tlp.MANIFEST)
    with pytest.raises(WaveformError):
        tlp.read_points(folder, "late")


def garble(path, number):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = lines[number].replace("e", "#", 1)
    path.write_text("".join(lines))


def test_garbled_record_line_fails(resistor, tmp_path):
    folder = shutil.copytree(resistor, tmp_path / "run")
    garble(folder / "pulse_1.txt", 100)
    with pytest.raises(WaveformError, match="pulse_1.txt"):
        tlp.read_points(folder, "early")


def test_garbled_manifest_line_fails(resistor, tmp_path):
    folder = shutil.copytree(resistor, tmp_path / "run")
    text = (folder / tlp.MANIFEST).read_text().replace("pulse_3.txt 91.5", "pulse_3.txt 9l.5")
    (folder / tlp.MANIFEST).write_text(text)
    with pytest.raises(WaveformError, match="pulses.txt:5"):
        tlp.read_points(folder, "late")


# ARGUMENTS
def build_files():
    found = set()
    for folder, _, files in os.walk(os.path.join(ROOT, "build", "tlp")):
        found |= {os.path.join(folder, name) for name in files}
    return found, sorted(os.listdir(os.path.join(ROOT, "build"))) if os.path.isdir(os.path.join(ROOT, "build")) else []


def test_good_arguments(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert tlp.parse("clamp", "early", "typical") == ("clamp", "early", "typical")


@pytest.mark.parametrize("device, window, corner, word", [
    ("diode", "early", "typical", "DEV"),
    ("", "early", "typical", "DEV"),
    ("clamp", "middle", "typical", "WINDOW"),
    ("clamp", "Early", "typical", "WINDOW"),
    ("clamp", "late", "nokit", "CORNER"),
])
def test_bad_arguments_write_nothing(monkeypatch, capsys, device, window, corner, word):
    monkeypatch.chdir(ROOT)
    before = build_files()
    assert tlp.main([device, window, corner]) == 2
    assert build_files() == before
    error = capsys.readouterr().err
    assert word in error and len(error.strip().splitlines()) == 1


def test_make_with_a_bad_device_writes_nothing():
    before = build_files()
    run = subprocess.run(["make", "--no-print-directory", "tlp", "DEV=diode", "WINDOW=early"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "clamp, primary, resistor" in run.stderr
    assert build_files() == before
