"""Optical input channel in ngspice: AC response, pulse response and the diode's loss."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from azorx.measure import crossing_times
from azorx.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "channel"
PATHS = ["i(vbare)", "i(vdiode)", "i(vwire)", "i(vpad)"]

# fixture and deck element values
G_POLE, C_POLE, C_JUNCTION, L_BOND = 1e-3, 17.68e-15, 220e-15, 0.6e-9
C_PAD, R_LOAD = 150e-15, 50.0
AMPLITUDE, UI = 50e-6, 100e-12


def _run(deck, output):
    folder = RUNS / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Includes are relative to the project root, as signoff reads them.
    text = (ROOT / "benches" / f"channel_{deck}.sp").read_text()
    text = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match[1]}", text,
                  flags=re.MULTILINE)
    (folder / "run.sp").write_text(text)

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", "-n", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"error", log, re.IGNORECASE):
        pytest.fail(f"ngspice failed on channel_{deck}.sp, see {folder / 'run.log'}")
    return folder / output, log


@pytest.fixture(scope="module")
def ac_run():
    path, log = _run("ac", "channel_ac.txt")
    return read_wrdata(path, complex_values=True), log


@pytest.fixture(scope="module")
def tran_run():
    path, _ = _run("tran", "channel_tran.txt")
    return read_wrdata(path)


def _network(frequency):
    """Load current over photocurrent for each path, from the element values."""
    s = 2j * np.pi * frequency
    pole = 1 / (1 + s * C_POLE / G_POLE)
    pad_split = 1 / (1 + s * C_PAD * R_LOAD)
    return {
        "i(vbare)": pole,
        "i(vdiode)": pole / (1 + s * C_JUNCTION * R_LOAD),
        "i(vwire)": pole / (1 + s * C_JUNCTION * (s * L_BOND + R_LOAD)),
        "i(vpad)": pole * pad_split / (1 + s * C_JUNCTION * (s * L_BOND + R_LOAD * pad_split)),
    }


@pytest.mark.parametrize("path", PATHS)
def test_ac_matches_the_network(ac_run, path):
    (frequency, vectors), _ = ac_run
    expected = _network(frequency)[path]
    assert vectors[path] == pytest.approx(expected, rel=1e-6, abs=1e-8)


def test_diode_loss_at_5ghz(ac_run):
    # the bare pole at 1m / (2 pi 17.68f) = 9.002 GHz loses 10 log(1 + (5 / 9.002)^2) at 5 GHz
    (frequency, vectors), log = ac_run
    at = np.argmin(abs(frequency - 5e9))
    assert frequency[at] == 5e9
    loss = -20 * np.log10(abs(vectors["i(vbare)"][at]))
    assert loss == pytest.approx(1.1676, abs=0.002)

    printed = float(re.search(r"^diode_loss_5ghz_db = (\S+)$", log, re.MULTILINE)[1])
    assert printed == pytest.approx(loss, abs=1e-4)


def test_drive_is_one_bit_with_real_edges(tran_run):
    time, vectors = tran_run
    drive = vectors["i(vsense)"]
    assert drive.max() == pytest.approx(AMPLITUDE, rel=1e-6)

    rise = [crossing_times(time, drive, fraction * AMPLITUDE, "rise")[0] for fraction in (0.2, 0.5, 0.8)]
    fall = [crossing_times(time, drive, fraction * AMPLITUDE, "fall")[0] for fraction in (0.8, 0.5, 0.2)]
    assert rise[2] - rise[0] == pytest.approx(20e-12, abs=0.1e-12)
    assert fall[2] - fall[0] == pytest.approx(20e-12, abs=0.1e-12)
    assert fall[1] - rise[1] == pytest.approx(UI, abs=0.1e-12)


@pytest.mark.parametrize("path", PATHS)
def test_pulse_carries_the_bit_charge(tran_run, path):
    time, vectors = tran_run
    charge = np.sum((vectors[path][1:] + vectors[path][:-1]) * np.diff(time)) / 2
    assert charge == pytest.approx(AMPLITUDE * UI, rel=1e-3)


@pytest.mark.parametrize("path", PATHS)
def test_pulse_matches_the_inverse_fft(ac_run, tran_run, path):
    """The transient pulse response against IFFT(H * FFT(drive)).

    The AC grid (250 MHz steps to 250 GHz) fixes a 4 ns window sampled at
    2 ps. The pulse has died out well inside the window (below 1e-9 of its
    peak), the drive's spectrum times H is below 1e-4 of its DC value at
    250 GHz, and the 0.5 ps transient step leaves a trapezoidal and
    interpolation error of order (0.5 ps / 11 ps)^2 / 8, about 3e-4, on the
    fastest time constant (50 ohm times 220 fF). A limit of 0.5% of the peak
    sits above these and well below the 11% that the pad alone changes.
    """
    (frequency, response), _ = ac_run
    time, vectors = tran_run
    points = 2 * (len(frequency) - 1)
    step = 1 / (points * (frequency[1] - frequency[0]))
    grid = np.arange(points) * step
    assert time[-1] >= grid[-1]

    drive = np.interp(grid, time, vectors["i(vsense)"])
    predicted = np.fft.irfft(np.fft.rfft(drive) * response[path], points)
    simulated = np.interp(grid, time, vectors[path])
    assert np.max(abs(simulated - predicted)) < 0.005 * simulated.max()
