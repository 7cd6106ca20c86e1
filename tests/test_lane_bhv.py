"""The lane's bit path on behavioural stand-ins for every leaf block."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from azorx import measure, prbs
from azorx.ngspice import ERROR_PATTERNS
from azorx.receive import received_bits
from azorx.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = "benches/behavioural/lane_bhv.spice"
CHANNEL = "benches/fixtures/channel.spice"
VCC, VDD = 2.5, 1.2
DAC, BAND, INTEGRAL = 49, 5, 775
FLIPPED = len(prbs.PREAMBLE) + 60


def _lane_script():
    spec = importlib.util.spec_from_file_location("lane", ROOT / "scripts" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = _lane_script()


def _run(folder, bits, delay, stop=None):
    """Run the lane deck on the stand-ins in folder and return its waveform."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    head = "* behavioural lane\n" + "".join(
        f".include {ROOT / path}\n" for path in (STAND_INS, CHANNEL, *lane.LANE_LEVELS))
    body = lane.lane_body(VCC, VDD, DAC, BAND, INTEGRAL, delay, bits)
    if stop is not None:
        body, count = re.subn(r"^tran 0\.5p \S+", f"tran 0.5p {stop:.4e}", body, flags=re.MULTILINE)
        assert count == 1, "lane_body has no tran line to shorten"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "lane.sp").write_text(head + body + "\n.end\n")

    result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "lane.log").write_text(log)
    if result.returncode != 0 or any(pattern.search(log) for pattern in ERROR_PATTERNS):
        pytest.fail(f"ngspice failed on the behavioural lane, see {folder / 'lane.log'}")
    return read_wrdata(folder / "lane_wave.txt")


@pytest.fixture(scope="module")
def start(tmp_path_factory):
    """PRBS start that puts the phase-0 latch samples on bit centres.

    A short run stays dark while the ring's phase is read, before any vote
    moves it, and then sends one pulse for the front-end delay.
    """
    dark, high, delay = 30, 8, 200e-12
    bits = [0] * dark + [1] * high + [0] * 8
    stop = delay + len(bits) * prbs.UI + 300e-12
    wave = _run(tmp_path_factory.mktemp("start"), bits, delay, stop)
    time, s_lat = wave.scale, wave.vectors["s_lat"]

    rise = delay + dark * prbs.UI
    fall = rise + high * prbs.UI
    rises = measure.crossing_times(time, s_lat, 0.0, "rise")
    falls = measure.crossing_times(time, s_lat, 0.0, "fall")
    front_delay = ((rises[rises > rise][0] - rise) + (falls[falls > fall][0] - fall)) / 2

    before = time < rise
    return lane.start_delay(time[before], wave.vectors["ck0"][before], front_delay)


def test_prbs_passes_without_errors(tmp_path, start):
    sent = prbs.lane_bits()
    check = measure.compare_bits(sent, received_bits(_run(tmp_path, sent, start), VDD))
    assert check.bit_errors == 0
    assert check.bits_checked >= prbs.PRBS7_PERIOD


def test_one_flipped_bit_is_one_error(tmp_path, start):
    sent = prbs.lane_bits()
    stimulus = list(sent)
    stimulus[FLIPPED] ^= 1
    received = received_bits(_run(tmp_path, stimulus, start), VDD)
    check = measure.compare_bits(sent, received)
    assert check.bit_errors == 1
    assert check.bits_checked >= prbs.PRBS7_PERIOD
    assert received[FLIPPED + check.latency] != sent[FLIPPED]
