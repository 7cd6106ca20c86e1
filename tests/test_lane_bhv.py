"""The lane's bit path on behavioural stand-ins for every leaf block."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from azorx import measure, prbs, words
from azorx.ngspice import ERROR_PATTERNS
from azorx.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = "benches/behavioural/lane_bhv.spice"
CHANNEL = "benches/fixtures/channel.spice"
VCC, VDD = 2.5, 1.2
DAC, BAND, INTEGRAL = 49, 5, 775
FLIPPED = len(prbs.PREAMBLE) + 60
# The word holding the last bit is banked up to one word period after that
# bit reaches the first rank, and taken half a word period later.
WORD_TAIL = 6.5e-9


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


def _words_run(folder, stimulus, start, sent):
    """Run the lane and check its words against sent as the logic takes them."""
    stop = start + len(stimulus) * prbs.UI + WORD_TAIL
    wave = _run(folder, stimulus, start, stop)
    captured = words.capture(wave, VDD)
    check = words.check(sent, captured, wave, VDD)
    counts = words.prbs_checker(captured, check.latency, len(sent), folder / "checker")
    return captured, check, counts


def test_prbs_passes_without_errors(tmp_path, start):
    sent = prbs.lane_bits()
    _, check, counts = _words_run(tmp_path, sent, start, sent)
    assert (check.bit_errors, check.bits_checked, check.edge_errors) == (0, prbs.PRBS7_PERIOD, 0)
    assert counts.error_count == 0
    assert counts.word_count == len(counts.words) >= 2


def test_one_flipped_bit_is_one_error(tmp_path, start):
    sent = prbs.lane_bits()
    stimulus = list(sent)
    stimulus[FLIPPED] ^= 1
    captured, check, counts = _words_run(tmp_path, stimulus, start, sent)
    assert (check.bit_errors, check.bits_checked, check.edge_errors) == (1, prbs.PRBS7_PERIOD, 0)
    place = FLIPPED + check.latency
    assert words.stream(captured.data_words)[place] != sent[FLIPPED]

    # The checker predicts each bit from the bits six and seven before it, so
    # the flip counts three times. Bits 60 to 67 of the payload lie inside
    # its words at any latency.
    checked = range(counts.words.start * words.WORD_BITS, counts.words.stop * words.WORD_BITS)
    assert place in checked and place + 7 in checked
    assert counts.error_count == 3


def test_block_groups_add_up_to_the_supplies(tmp_path):
    """Every block of the lane level sits in exactly one group of the energy split."""
    bits = [0] * 4 + [1, 0, 1, 1, 0, 0, 1, 0] * 3
    delay = 200e-12
    stop = delay + len(bits) * prbs.UI + 100e-12
    wave = _run(tmp_path, bits, delay, stop)
    supplies = {"vcc": (VCC, wave.vectors["i_vcc"]), "vdd": (VDD, wave.vectors["i_vdd"])}
    groups = {group: {supply: wave.vectors[f"i_{group}_{supply}"] for supply in names}
              for group, names in lane.SUPPLY_GROUPS.items()}
    split = measure.energy_by_group(wave.scale, supplies, groups, 1e-9, wave.scale[-1])
    # the stand-ins' CMOS draws nothing from VDD
    assert split.total_ma["vcc"] > 1.0
    assert split.mismatch_pct() < 1e-3
