import numpy as np
import pytest

from azorx import words
from azorx.measure import MeasureError
from azorx.prbs import PRBS7_PERIOD, lane_bits
from azorx.waveform import Wrdata

PS = 1e-12
VDD = 1.2
RING = 400 * PS
WORD = 8 * RING
FIRST_RISE = 1000 * PS
BUFFER = 30 * PS
BANK_TO_PIN = 150 * PS
RAMP = 20 * PS
STEP = 2 * PS
LEAD = 37
WORD_COUNT = 8
SENT = lane_bits()


def _levels(grid, changes, initial=0):
    """Logic levels with RAMP-long edges; changes is a list of (time, level)."""
    times, values, level = [grid[0]], [initial * VDD], initial
    for time, new in sorted(changes):
        if new != level:
            times += [time - RAMP / 2, time + RAMP / 2]
            values += [level * VDD, new * VDD]
            level = new
    times.append(grid[-1])
    values.append(level * VDD)
    return np.interp(grid, times, values)


def _clock(grid, rises, high):
    return _levels(grid, [(t, 1) for t in rises] + [(t + high, 0) for t in rises])


def _stream(flip=()):
    rng = np.random.default_rng(5)
    data = rng.integers(0, 2, WORD_COUNT * 32)
    data[LEAD:LEAD + len(SENT)] = SENT
    data[list(flip)] ^= 1
    edge = np.where(data == np.roll(data, -1), data, rng.integers(0, 2, data.size))
    return data, edge


def _words(bits):
    return [sum(int(bits[32 * n + i]) << i for i in range(32)) for n in range(WORD_COUNT)]


def _lane(flip=(), late_lines=(), swap=None, pin_delay=None, extra_launch=None,
          skipped_launch=None, ring_period=RING):
    """Waveform of the lane's word outputs, built from the interface map alone.

    late_lines puts a line's bank one word late, swap exchanges two lines'
    pins, pin_delay adds a delay to named pins, and extra_launch and
    skipped_launch are (line, word) pairs for a bank clock pulse added or
    taken away.
    """
    data, edge = _stream(flip)
    values = {"dw": _words(data), "ew": _words(edge)}
    grid = np.arange(0, FIRST_RISE + (WORD_COUNT + 1) * WORD, STEP)
    rises = FIRST_RISE + WORD * np.arange(WORD_COUNT)
    vectors = {"clkw": _clock(grid, rises, WORD / 2),
               "xlane.xdmx0.ckl": _clock(grid, np.arange(RING / 4, grid[-1] - RING, ring_period), ring_period / 2)}

    launches = {}
    for line in range(8):
        times = rises + BUFFER + (RING / 2 if line >= 4 else 0)
        launches[line] = times
        pulses = list(times)
        if extra_launch and extra_launch[0] == line:
            pulses.append(times[extra_launch[1]] + WORD / 4)
        if skipped_launch and skipped_launch[0] == line:
            pulses.remove(times[skipped_launch[1]])
        vectors[f"xlane.xdmx{line}.ckwl"] = _clock(grid, sorted(pulses), WORD / 8)

    swap = dict(swap or {})
    swap.update({b: a for a, b in list(swap.items())})
    for prefix, first_line in (("dw", 0), ("ew", 1)):
        for bit in range(32):
            line = first_line + 2 * (bit % 4)
            source = swap.get(line, line)
            source_bit = bit - bit % 4 + (source - first_line) // 2
            late = 1 if source in late_lines else 0
            level = [0] * late + [(word >> source_bit) & 1 for word in values[prefix]]
            delay = BANK_TO_PIN + (pin_delay or {}).get(f"{prefix}{bit}", 0)
            changes = [(t + delay, level[n]) for n, t in enumerate(launches[line])]
            vectors[f"{prefix}{bit}"] = _levels(grid, changes)
    return Wrdata(grid, vectors), values


def _check(wave):
    return words.check(SENT, words.capture(wave, VDD), wave, VDD)


# Capture and the bit check

def test_capture_reads_the_words_in_interface_order():
    wave, values = _lane()
    captured = words.capture(wave, VDD)
    assert np.allclose(captured.times, FIRST_RISE + WORD / 2 + WORD * np.arange(WORD_COUNT))
    assert captured.data_words == values["dw"]
    assert captured.edge_words == values["ew"]


def test_correct_lane_passes():
    check = _check(_lane()[0])
    assert check[:5] == (0, PRBS7_PERIOD, LEAD, range(1, 6), 0)
    assert check.edge_bits_checked > 40


def test_flipped_bit_is_one_error_at_its_place():
    flipped = LEAD + 16 + 60
    wave = _lane(flip=[flipped])[0]
    captured = words.capture(wave, VDD)
    check = words.check(SENT, captured, wave, VDD)
    assert check[:3] == (1, PRBS7_PERIOD, LEAD)
    assert words.stream(captured.data_words)[flipped] != SENT[flipped - LEAD]


@pytest.mark.parametrize("line", [0, 6])
def test_late_data_bank_gives_errors(line):
    assert _check(_lane(late_lines=[line])[0]).bit_errors >= 8


@pytest.mark.parametrize("line", [3, 5])
def test_late_edge_bank_gives_edge_errors(line):
    check = _check(_lane(late_lines=[line])[0])
    assert check.bit_errors == 0
    assert check.edge_errors >= 4


@pytest.mark.parametrize("pair", [(0, 2), (4, 6), (2, 0)])
def test_swapped_data_lines_give_errors(pair):
    # half the bits of two lines differ, which may leave no alignment at all
    try:
        errors = _check(_lane(swap={pair[0]: pair[1]})[0]).bit_errors
    except MeasureError as error:
        assert "no alignment" in str(error)
    else:
        assert errors >= 8


def test_swapped_edge_lines_give_edge_errors():
    check = _check(_lane(swap={1: 5})[0])
    assert check.bit_errors == 0
    assert check.edge_errors >= 4


def _capture_edge(word):
    return FIRST_RISE + WORD * word + WORD / 2


@pytest.mark.parametrize("word, message", [(2, None), (5, "missing or repeated")])
def test_missing_capture_edge_fails(word, message):
    # early in the payload the alignment itself breaks, and on its last word the timing check finds it
    wave = _lane()[0]
    held = (wave.scale > _capture_edge(word) - RAMP) & (wave.scale < _capture_edge(word) + WORD / 2 + RAMP)
    wave.vectors["clkw"][held] = VDD
    assert len(words.capture(wave, VDD).times) == WORD_COUNT - 1
    with pytest.raises(MeasureError, match=message):
        _check(wave)


def test_doubled_capture_edge_fails():
    wave = _lane()[0]
    rises = FIRST_RISE + WORD * np.arange(WORD_COUNT)
    glitch = [(_capture_edge(3) + 0.3 * WORD, 1), (_capture_edge(3) + 0.4 * WORD, 0)]
    wave.vectors["clkw"] = _levels(wave.scale, [(t, 1) for t in rises] + [(t + WORD / 2, 0) for t in rises] + glitch)
    assert len(words.capture(wave, VDD).times) == WORD_COUNT + 1
    with pytest.raises(MeasureError, match="missing or repeated"):
        _check(wave)


def test_double_bank_launch_fails():
    with pytest.raises(MeasureError, match="line 5's bank launches 2 times"):
        _check(_lane(extra_launch=(5, 3))[0])


def test_skipped_bank_launch_fails():
    with pytest.raises(MeasureError, match="line 2's bank launches 0 times"):
        _check(_lane(skipped_launch=(2, 4))[0])


@pytest.mark.parametrize("ring_period", [RING / 2, 2 * RING])
def test_word_of_other_than_eight_ring_periods_fails(ring_period):
    with pytest.raises(MeasureError, match="not 8 ring periods"):
        _check(_lane(ring_period=ring_period)[0])


@pytest.mark.parametrize("name", ["clkw", "dw7", "ew31", "xlane.xdmx0.ckl", "xlane.xdmx6.ckwl"])
def test_missing_vector_fails(name):
    wave = _lane()[0]
    del wave.vectors[name]
    with pytest.raises(MeasureError, match=f"no vector {name}"):
        _check(wave)


def test_garbled_pin_fails():
    wave = _lane()[0]
    wave.vectors["dw12"][100] = np.nan
    with pytest.raises(MeasureError):
        words.capture(wave, VDD)


def test_garbled_words_fail():
    wave = _lane()[0]
    captured = words.capture(wave, VDD)
    with pytest.raises(MeasureError, match="do not match"):
        words.check(SENT, captured._replace(edge_words=captured.edge_words[:-1]), wave, VDD)
    with pytest.raises(MeasureError, match="32-bit word"):
        words.check(SENT, captured._replace(data_words=[1 << 32] + captured.data_words[1:]), wave, VDD)
    with pytest.raises(MeasureError, match="0 or 1"):
        words.check([2] + SENT[1:], captured, wave, VDD)


def test_first_word_without_an_edge_before_it_fails():
    wave = _lane()[0]
    captured = words.capture(wave, VDD)
    shorter = words.Capture(captured.times[1:], captured.data_words[1:], captured.edge_words[1:])
    with pytest.raises(MeasureError, match="no capture edge before it"):
        words.check(SENT, shorter, wave, VDD)


# PRBS checker in Icarus

def test_checker_counts_nothing_on_the_sent_bits(tmp_path):
    counts = words.prbs_checker(words.capture(_lane()[0], VDD), LEAD, len(SENT), tmp_path)
    assert counts == (0, 3, range(2, 5))


@pytest.mark.parametrize("flipped, errors", [(64, 3), (63, 2), (57, 1), (159, 1), (153, 2), (160, 0)])
def test_checker_counts_a_flipped_bit_where_it_predicts(tmp_path, flipped, errors):
    # the checker predicts bit k from bits k-6 and k-7, over words 2 to 4 (stream bits 64 to 159)
    counts = words.prbs_checker(words.capture(_lane(flip=[flipped])[0], VDD), LEAD, len(SENT), tmp_path)
    assert counts.error_count == errors
    assert counts.word_count == 3


def test_checker_words_follow_the_latency():
    assert words.checker_words(LEAD, len(SENT), WORD_COUNT) == range(2, 5)
    assert words.checker_words(41, len(SENT), WORD_COUNT) == range(2, 5)
    assert words.checker_words(42, len(SENT), WORD_COUNT) == range(3, 5)
    assert words.checker_words(9, len(SENT), 3) == range(1, 3)
    with pytest.raises(MeasureError, match="no whole word"):
        words.checker_words(-30, len(SENT), WORD_COUNT)
    with pytest.raises(MeasureError, match="no whole word"):
        words.checker_words(LEAD, len(SENT), 2)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on the path"):
        words.prbs_checker(words.capture(_lane()[0], VDD), LEAD, len(SENT), tmp_path)


# Timing at the ports

def test_capture_margins():
    wave = _lane()[0]
    margins = words.capture_margins(wave, VDD, words.capture(wave, VDD))
    # lines 4 to 7 change last, half a ring period after lines 0 to 3
    assert margins.setup == pytest.approx(WORD / 2 - RING / 2 - BUFFER - BANK_TO_PIN, abs=1 * PS)
    assert margins.hold == pytest.approx(WORD / 2 + BUFFER + BANK_TO_PIN, abs=1 * PS)


@pytest.mark.parametrize("slow, slower", [("dw1", "ew30"), ("ew30", "dw1")])
def test_capture_margins_take_the_worst_pin(slow, slower):
    # dw1 is on line 2, which banks with clk_word, and ew30 on line 5, half a ring period later
    wave = _lane(pin_delay={slow: 300 * PS, slower: 600 * PS, "ew8": -100 * PS, "dw20": -120 * PS})[0]
    margins = words.capture_margins(wave, VDD, words.capture(wave, VDD))
    late = BUFFER + BANK_TO_PIN + 600 * PS + (RING / 2 if slower == "ew30" else 0)
    assert margins.setup == pytest.approx(WORD / 2 - late, abs=1 * PS)
    assert margins.hold == pytest.approx(WORD / 2 + BUFFER + BANK_TO_PIN - 120 * PS, abs=1 * PS)


def test_capture_margins_over_chosen_words():
    wave = _lane(pin_delay={"dw0": 700 * PS})[0]
    captured = words.capture(wave, VDD)
    whole = words.capture_margins(wave, VDD, captured)
    part = words.capture_margins(wave, VDD, captured, range(2, 4))
    assert part.setup >= whole.setup


def test_bank_delays():
    delays = words.bank_delays(_lane()[0], VDD)
    assert sorted(delays) == list(range(8))
    for line, delay in delays.items():
        from_word = BUFFER + BANK_TO_PIN + (RING / 2 if line >= 4 else 0)
        assert delay.median == pytest.approx(BANK_TO_PIN, abs=1 * PS)
        assert delay.worst == pytest.approx(BANK_TO_PIN, abs=1 * PS)
        assert delay.median_from_clkw == pytest.approx(from_word, abs=1 * PS)
        assert delay.worst_from_clkw == pytest.approx(from_word, abs=1 * PS)


@pytest.mark.parametrize("first, second", [(40 * PS, 90 * PS), (90 * PS, 40 * PS)])
def test_bank_delays_take_the_worst_pin(first, second):
    # dw1 and dw17 are bank bits 0 and 4 of line 2
    delays = words.bank_delays(_lane(pin_delay={"dw1": first, "dw17": second})[0], VDD)
    assert delays[2].worst == pytest.approx(BANK_TO_PIN + 90 * PS, abs=1 * PS)
    assert delays[2].median == pytest.approx(BANK_TO_PIN, abs=1 * PS)
    assert delays[2].worst_from_clkw == pytest.approx(BUFFER + BANK_TO_PIN + 90 * PS, abs=1 * PS)
    assert delays[0].worst == pytest.approx(BANK_TO_PIN, abs=1 * PS)


def test_bank_delays_after_a_given_time():
    # dw1's extra delay is on the first three launches only
    wave = _lane()[0]
    slow = _lane(pin_delay={"dw1": 90 * PS})[0]
    early = wave.scale < FIRST_RISE + 2.5 * WORD
    wave.vectors["dw1"][early] = slow.vectors["dw1"][early]
    assert words.bank_delays(wave, VDD)[2].worst == pytest.approx(BANK_TO_PIN + 90 * PS, abs=1 * PS)
    later = words.bank_delays(wave, VDD, after=FIRST_RISE + 2.5 * WORD)[2]
    assert later.worst == pytest.approx(BANK_TO_PIN, abs=1 * PS)


def test_bank_delays_need_pin_changes():
    wave = _lane()[0]
    for pin in words.line_pins(7):
        wave.vectors[pin][:] = 0.0
    with pytest.raises(MeasureError, match="line 7's pins never change"):
        words.bank_delays(wave, VDD)


def test_line_pins_follow_the_interface():
    assert words.line_pins(0) == [f"dw{4 * c}" for c in range(8)]
    assert words.line_pins(5) == [f"ew{4 * c + 2}" for c in range(8)]
    assert words.line_pins(6)[7] == "dw31"
    with pytest.raises(MeasureError):
        words.line_pins(8)
