import importlib.util
from pathlib import Path

import numpy as np
import pytest
from PIL import Image
from scipy.signal import lfilter

from azorx.prbs import lane_bits, pwl_points

ROOT = Path(__file__).resolve().parents[1]


def _run(script, *args):
    """Run a plot script's main in this process and return its exit status."""
    spec = importlib.util.spec_from_file_location(script[:-3], ROOT / "scripts" / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        module.main([str(arg) for arg in args])
    except SystemExit as stop:
        return 0 if stop.code in (None, 0) else 1
    return 0


def write_lane_eye(path, first_bit=300e-12, tau=25e-12):
    """Latch inputs of a lane-like run: the lane bits, one 25 ps pole, 300 mVppd about 2.3 V."""
    bits = lane_bits()
    times, values = pwl_points(bits, 1.0, delay=first_bit, rise_20_80=20e-12)
    time = np.arange(0, first_bit + (len(bits) + 2) * 100e-12, 1e-12)
    drive = np.interp(time, times, values) * 2 - 1
    decay = np.exp(-1e-12 / tau)
    settled = lfilter([1 - decay], [1, -decay], drive, zi=[-decay])[0]
    positive, negative = 2.3 + 0.075 * settled, 2.3 - 0.075 * settled
    rows = np.column_stack((time, positive, time, negative))
    header = f" {'time':<15} {'v(dp)':<15} {'time':<15} {'v(dn)':<15}"
    np.savetxt(path, rows, fmt="% .8e", header=header, comments="")
    return path


def write_channel_ac(path):
    frequency = np.arange(0, 30.25e9, 250e6)
    pole = 1 / (1 + 1j * frequency / 9e9)
    columns = [frequency]
    for _ in range(4):
        columns += [pole.real, pole.imag]
    names = ["i(vbare)", "i(vdiode)", "i(vwire)", "i(vpad)"]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header, comments="")
    return path


def _size(path):
    with Image.open(path) as image:
        return image.size


def test_eye_plot(tmp_path):
    data = write_lane_eye(tmp_path / "lane_eye.txt")
    out = tmp_path / "eye.png"
    result = _run("plot_eye.py", data, "--run", "test waveform", "--first-bit", "300e-12",
                  "--start", "2e-9", "--out", out)
    assert result == 0
    assert _size(out) == (800, 500)


def test_eye_plot_needs_a_run_name(tmp_path):
    data = write_lane_eye(tmp_path / "lane_eye.txt")
    assert _run("plot_eye.py", data, "--out", tmp_path / "eye.png") != 0


@pytest.mark.parametrize("args", [["--vectors", "v(dq)"], ["--first-bit", "2e-6"]],
                         ids=["unknown vector", "bits outside the waveform"])
def test_eye_plot_fails_on_a_wrong_request(tmp_path, args):
    data = write_lane_eye(tmp_path / "lane_eye.txt")
    result = _run("plot_eye.py", data, "--run", "test", "--out", tmp_path / "eye.png", *args)
    assert result != 0
    assert not (tmp_path / "eye.png").exists()


def test_eye_plot_fails_on_a_garbled_file(tmp_path):
    data = write_lane_eye(tmp_path / "lane_eye.txt")
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:100] + ["0.1 0.2 oops 0.4"] + lines[101:]) + "\n")
    result = _run("plot_eye.py", data, "--run", "test", "--out", tmp_path / "eye.png")
    assert result != 0
    assert not (tmp_path / "eye.png").exists()


def test_channel_plot(tmp_path):
    out = tmp_path / "channel.png"
    result = _run("plot_channel.py", write_channel_ac(tmp_path / "ac.txt"), "--out", out)
    assert result == 0
    assert _size(out) == (800, 500)


@pytest.mark.parametrize("source", ["missing", "wrong vectors"])
def test_channel_plot_fails_without_its_vectors(tmp_path, source):
    data = tmp_path / "absent.txt" if source == "missing" else ROOT / "tests/cases/wrdata_ac_named.txt"
    out = tmp_path / "channel.png"
    assert _run("plot_channel.py", data, "--out", out) != 0
    assert not out.exists()
