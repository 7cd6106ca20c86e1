"""The lane's words as the logic takes them, and their bit check.

The logic captures data_word and edge_word on the falling edge of clk_word.
We read the 64 pins at exactly those edges, join the data words into one
stream (data_word bit 0 first in time) and align it to the sent bits with a
single latency, so a line that is late, swapped or repeated shows as errors
instead of being mended by the check. Word spacing and bank launches are
checked too, because a missing or doubled word can still align.
"""

import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from azorx import measure
from azorx.prbs import PREAMBLE

ROOT = Path(__file__).resolve().parent.parent
CHECKER_BENCH = ROOT / "benches" / "prbs_words_tb.sv"
CHECKER_SOURCES = ("ones_count.sv", "prbs_check.sv")

WORD_BITS = 32
LINES = 8
RING_PERIODS_PER_WORD = 8
# the checker predicts each bit from the bits six and seven before it
PRBS_MEMORY = 7

CAPTURE_CLOCK = "clkw"


class Capture(NamedTuple):
    times: np.ndarray
    data_words: list
    edge_words: list


class WordCheck(NamedTuple):
    bit_errors: int
    bits_checked: int
    latency: int
    words: range
    edge_errors: int
    edge_bits_checked: int


class CheckerCounts(NamedTuple):
    error_count: int
    word_count: int
    words: range


class CaptureMargins(NamedTuple):
    setup: float
    hold: float


class BankDelay(NamedTuple):
    median: float
    worst: float
    median_from_clkw: float
    worst_from_clkw: float


def line_pins(line):
    """Pin names of a latch line's bank bits 0 to 7 (bit c from ring period c)."""
    if not 0 <= line < LINES:
        raise measure.MeasureError(f"no latch line {line}")
    prefix = "dw" if line % 2 == 0 else "ew"
    return [f"{prefix}{4 * period + line // 2}" for period in range(RING_PERIODS_PER_WORD)]


def bank_clock(line):
    return f"xlane.xdmx{line}.ckwl"


# Capture

def capture(wave, vdd):
    """Both words at every falling clk_word edge, read at vdd/2 exactly at the edge."""
    time = wave.scale
    half = vdd / 2
    edges = measure.crossing_times(time, _vector(wave, CAPTURE_CLOCK), half, "fall")
    if edges.size == 0:
        raise measure.MeasureError("clk_word never falls")

    def word(prefix):
        value = np.zeros(edges.size, dtype=object)
        for bit in range(WORD_BITS):
            pin = _vector(wave, f"{prefix}{bit}")
            measure._waveform(time, pin)
            high = np.interp(edges, time, pin) > half
            value += high.astype(object) << bit
        return [int(v) for v in value]

    return Capture(edges, word("dw"), word("ew"))


# Bit check

def stream(words):
    """The words' bits in time order, bit 0 of the first word first."""
    return np.array([(word >> bit) & 1 for word in words for bit in range(WORD_BITS)], dtype=np.int8)


def check(sent, captured, wave, vdd):
    """Align the joined data words to the sent bits with one latency and check the words used.

    Raises MeasureError when a word in the checked span is missing or
    repeated: a capture interval far from the median one, a median that is
    not eight ring periods, or a bank that does not launch exactly once in
    an interval.
    """
    _check_capture(captured)
    data = stream(captured.data_words)
    edge = stream(captured.edge_words)
    result = measure.compare_bits(sent, data)

    first = len(PREAMBLE) + result.latency
    last = len(sent) - 1 + result.latency
    first, last = max(first, 0), min(last, data.size - 1)
    words = range(first // WORD_BITS, last // WORD_BITS + 1)
    _check_word_timing(captured.times, words, wave, vdd)

    # edge bit k lies between data bits k and k+1
    span = slice(first, last)
    settled = data[span] == data[first + 1:last + 1]
    edge_errors = int(np.count_nonzero(settled & (edge[span] != data[span])))
    return WordCheck(result.bit_errors, result.bits_checked, result.latency, words,
                     edge_errors, int(np.count_nonzero(settled)))


def _check_capture(captured):
    times = np.asarray(captured.times, dtype=float)
    count = times.size
    if count == 0 or len(captured.data_words) != count or len(captured.edge_words) != count:
        raise measure.MeasureError("capture times and words do not match")
    if not np.all(np.isfinite(times)) or not np.all(np.diff(times) > 0):
        raise measure.MeasureError("capture times must be finite and increasing")
    for word in list(captured.data_words) + list(captured.edge_words):
        if not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << WORD_BITS:
            raise measure.MeasureError(f"{word!r} is not a {WORD_BITS}-bit word")


def _check_word_timing(times, words, wave, vdd):
    if words.start < 1:
        raise measure.MeasureError("the first word checked has no capture edge before it")
    times = np.asarray(times, dtype=float)
    begin, end = times[words.start - 1], times[words.stop - 1]
    spacing = np.diff(times[words.start - 1:words.stop])
    median = float(np.median(spacing))

    # one ring period is one capture clock edge of a latch line
    ring_edges = measure.crossing_times(wave.scale, _vector(wave, "xlane.xdmx0.ckl"), vdd / 2, "rise")
    ring_edges = ring_edges[(ring_edges > begin) & (ring_edges <= end)]
    if ring_edges.size < 2:
        raise measure.MeasureError("no ring period in the checked words")
    period = float(np.median(np.diff(ring_edges)))
    if abs(median - RING_PERIODS_PER_WORD * period) > period / 2:
        raise measure.MeasureError(
            f"capture edges are {median * 1e9:.3f} ns apart, not {RING_PERIODS_PER_WORD} ring periods "
            f"of {period * 1e12:.1f} ps")
    odd = np.nonzero(np.abs(spacing - median) > median / 8)[0]
    if odd.size:
        word = words.start + int(odd[0])
        raise measure.MeasureError(
            f"word {word} is captured {spacing[odd[0]] * 1e9:.3f} ns after the one before it, "
            f"against {median * 1e9:.3f} ns: a word is missing or repeated")

    for line in range(LINES):
        launches = measure.crossing_times(wave.scale, _vector(wave, bank_clock(line)), vdd / 2, "rise")
        counts = np.histogram(launches, bins=times[words.start - 1:words.stop])[0]
        wrong = np.nonzero(counts != 1)[0]
        if wrong.size:
            word = words.start + int(wrong[0])
            raise measure.MeasureError(
                f"line {line}'s bank launches {counts[wrong[0]]} times before word {word}'s capture")


# The words through rtl/prbs_check.sv

def checker_words(latency, sent_length, word_count):
    """Words that the checker can judge: all bits PRBS_MEMORY past the preamble and inside the sent bits."""
    start = len(PREAMBLE) + PRBS_MEMORY + latency
    stop = sent_length + latency
    first = -(-start // WORD_BITS)
    last = min(stop // WORD_BITS, word_count)
    if first < 1 or last <= first:
        raise measure.MeasureError(f"no whole word of checkable bits at latency {latency}")
    return range(first, last)


def prbs_checker(captured, latency, sent_length, folder):
    """Error and word counts of rtl/prbs_check.sv over the checkable words, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise measure.MeasureError(f"{tool} is not on the path")
    _check_capture(captured)
    words = checker_words(latency, sent_length, len(captured.data_words))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the word ahead of the first gives the checker its history
    fed = captured.data_words[words.start - 1:words.stop]
    (folder / "words.hex").write_text("".join(f"{word:08x}\n" for word in fed))
    image = folder / "prbs_words.vvp"
    sources = [str(ROOT / "rtl" / name) for name in CHECKER_SOURCES] + [str(CHECKER_BENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-s", "prbs_words_tb", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), f"+words={folder / 'words.hex'}", f"+count={len(fed)}"],
                         capture_output=True, text=True)
    (folder / "prbs_words.log").write_text(run.stdout + run.stderr)

    found = dict(re.findall(r"^(error_count|word_count) = (\d+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(found) != 2:
        raise measure.MeasureError(f"the checker bench printed no counts, see {folder / 'prbs_words.log'}")
    counts = CheckerCounts(int(found["error_count"]), int(found["word_count"]), words)
    if counts.word_count != len(words):
        raise measure.MeasureError(f"the checker counted {counts.word_count} words of {len(words)} fed")
    return counts


# Timing at the logic's ports

def capture_margins(wave, vdd, captured, words=None):
    """Worst time from any pin's last change to a capture edge (setup) and from the edge to the next change (hold)."""
    times = np.asarray(captured.times, dtype=float)
    if words is not None:
        times = times[words.start:words.stop]
    changes = np.concatenate([measure.crossing_times(wave.scale, _vector(wave, f"{prefix}{bit}"), vdd / 2)
                              for prefix in ("dw", "ew") for bit in range(WORD_BITS)])
    slack = measure.setup_hold_slack(changes, times, 0.0, 0.0)
    return CaptureMargins(slack.setup, slack.hold)


def bank_delays(wave, vdd, after=None):
    """Delay from each line's bank clock rise, and from clk_word's rise, to that line's pin changes.

    Only pin changes later than `after` (seconds) count, when it is given.
    """
    half = vdd / 2
    word_clock = measure.crossing_times(wave.scale, _vector(wave, CAPTURE_CLOCK), half, "rise")
    delays = {}
    for line in range(LINES):
        launches = measure.crossing_times(wave.scale, _vector(wave, bank_clock(line)), half, "rise")
        changes = np.concatenate([measure.crossing_times(wave.scale, _vector(wave, pin), half)
                                  for pin in line_pins(line)])
        if after is not None:
            changes = changes[changes > after]
        from_bank = _since_last(launches, changes)
        from_word = _since_last(word_clock, changes)
        if from_bank.size == 0 or from_word.size == 0:
            raise measure.MeasureError(f"line {line}'s pins never change after its bank clock")
        delays[line] = BankDelay(float(np.median(from_bank)), float(from_bank.max()),
                                 float(np.median(from_word)), float(from_word.max()))
    return delays


def _since_last(edges, changes):
    before = np.searchsorted(edges, changes, side="right") - 1
    return changes[before >= 0] - edges[before[before >= 0]]


def _vector(wave, name):
    if name not in wave.vectors:
        raise measure.MeasureError(f"the waveform has no vector {name}")
    return wave.vectors[name]
