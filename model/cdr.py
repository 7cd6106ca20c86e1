"""Bang-bang CDR loop at bit level: ring, Alexander detectors, proportional and integral paths."""

import math
from dataclasses import dataclass

import numpy as np

from azorx.prbs import PRBS7_PERIOD, prbs7

UI = 100e-12
SLOTS = 8
WORD_BITS = 32
INT_CODES = 1024
INT_THRESHOLD = 32
INT_LATENCY_WORDS = 8
SEED = 20261

JTOL_CAP = 8.0
JTOL_ITERATIONS = 10
JTOL_BITS = 20000
SETTLE_BITS = 4000


@dataclass
class Loop:
    """One corner's loop: the trained band, the path gains and the eye as the sampler sees it."""

    band_low: float          # Hz at integral code 0 of the trained band
    integral_step: float     # Hz a code
    int_code: int            # trained code, where runs start
    prop_step: float         # fractional frequency step a net vote
    prop_latency: float      # s from a vote to the ring's step
    timing_noise: float      # s rms at a sample near a transition
    open_width: float        # s of sampling phase that reads the right bit
    int_threshold: int = INT_THRESHOLD
    int_latency_words: int = INT_LATENCY_WORDS
    ui: float = UI

    def __post_init__(self):
        if not self.band_low > 0 or not self.integral_step >= 0:
            raise ValueError(f"band from {self.band_low} Hz in steps of {self.integral_step} Hz")
        if not 0 <= self.int_code < INT_CODES:
            raise ValueError(f"integral code {self.int_code} is out of range")
        if not self.prop_step >= 0 or not self.prop_latency >= 0 or not self.timing_noise >= 0:
            raise ValueError("proportional step, latency and timing noise must not be negative")
        if not 0 < self.open_width <= self.ui:
            raise ValueError(f"open width {self.open_width} s does not fit a UI of {self.ui} s")
        if self.int_threshold < 1 or self.int_latency_words < 0:
            raise ValueError("integral threshold must be positive and its latency not negative")

    def frequency(self, code):
        return self.band_low + self.integral_step * code


def prop_weights(loop):
    """Share of each half-UI slot, counted from a vote's data sample, that the held vote covers.

    The vote acts from prop_latency to prop_latency plus one ring period.
    Returned as two rows: the data-to-edge slot and the edge-to-data slot
    of each later step.
    """
    slot = loop.ui / 2
    start = loop.prop_latency / slot
    stop = start + SLOTS
    count = int(np.ceil(stop)) + 1
    count += count % 2
    left = np.arange(count)
    weights = np.clip(np.minimum(left + 1, stop) - np.maximum(left, start), 0, None)
    return weights[0::2], weights[1::2]


@dataclass
class Trace:
    time: np.ndarray       # data sample instants, s (bits, runs)
    phase: np.ndarray      # data sample less its bit's centre, s, within half a UI
    drift: np.ndarray      # data sample less the centre of bit m counted from the start, s
    votes: np.ndarray      # net vote of each step (bits, runs)
    int_code: np.ndarray   # code reaching the ring, each word (words, runs)
    errors: np.ndarray     # samples outside the open width after settle (runs,)
    settle: int


def run(loop, bits, settle=0, sj_uipp=0.0, sj_frequency=4e6, start_phase=0.0, start_code=None, seed=SEED):
    """Step the loop for `bits` data samples with sinusoidal input jitter.

    Each step is one bit, a data sample and then an edge sample one ring
    slot later. sj_uipp, sj_frequency, start_phase (s, sampling point less
    the bit centre at t = 0) and start_code broadcast to one run each.
    Every run sees the same PRBS7 data and the same noise.
    """
    if bits < 1 or not 0 <= settle < bits:
        raise ValueError(f"{bits} bits with {settle} settling")
    code = loop.int_code if start_code is None else start_code
    sj_uipp, sj_frequency, start_phase, code = np.broadcast_arrays(
        np.atleast_1d(np.asarray(sj_uipp, dtype=float)), np.asarray(sj_frequency, dtype=float),
        np.asarray(start_phase, dtype=float), np.asarray(code))
    if sj_uipp.ndim != 1:
        raise ValueError("runs must form one axis")
    noise = np.random.default_rng(seed).standard_normal((2, bits)) * loop.timing_noise / loop.ui

    # The loop feeds back every bit, so each run steps in plain Python,
    # which is far quicker per step than numpy on a handful of runs.
    results = [_one_run(loop, bits, uipp, frequency, phase, int(np.clip(start, 0, INT_CODES - 1)), noise)
               for uipp, frequency, phase, start in zip(sj_uipp, sj_frequency, start_phase, code)]
    time, phase, drift, votes, codes = (np.array(part).T for part in zip(*results))
    time = time * loop.ui
    phase = phase * loop.ui
    drift = drift * loop.ui
    errors = np.sum(np.abs(phase[settle:]) > loop.open_width / 2, axis=0)
    return Trace(time, phase, drift, votes, codes, errors, settle)


def _one_run(loop, bits, sj_uipp, sj_frequency, start_phase, code, noise):
    """One loop, with time in UI. Returns sample times, phases, drifts, votes and ring codes."""
    ui = loop.ui
    amplitude = sj_uipp / 2
    omega = 2 * np.pi * sj_frequency * ui
    pattern = prbs7(PRBS7_PERIOD)
    length = len(pattern)
    noise_data, noise_edge = noise[0].tolist(), noise[1].tolist()
    even, odd = (part.tolist() for part in prop_weights(loop))
    depth = len(even)
    ahead_even = [0.0] * depth
    ahead_odd = [0.0] * depth
    step = loop.prop_step
    threshold = loop.int_threshold
    sin, floor = math.sin, math.floor

    times, phases, drifts, votes, codes = [], [], [], [], []
    logic_code = code
    queue = [code] * loop.int_latency_words
    ring_code = code
    accumulator = 0
    word_net = 0
    slot = 1 / (SLOTS * loop.frequency(ring_code) * ui)

    t = 0.5 + start_phase / ui
    data_prev = edge_prev = 0
    for m in range(bits):
        # data sample
        where = t - amplitude * sin(omega * t) if amplitude else t
        times.append(t)
        phases.append(where - floor(where) - 0.5)
        drifts.append(where - m - 0.5)
        data = pattern[floor(where + noise_data[m]) % length]

        # Alexander vote on the previous data, edge and this data
        vote = 0
        if m and data != data_prev:
            vote = 1 if edge_prev == data else -1
            word_net += vote
            for k in range(depth):
                ahead_even[(m + k) % depth] += even[k] * vote
                ahead_odd[(m + k) % depth] += odd[k] * vote
        votes.append(vote)
        here = m % depth
        held_even, held_odd = ahead_even[here], ahead_odd[here]
        ahead_even[here] = ahead_odd[here] = 0.0

        # edge sample one slot on, then the next data slot
        t += slot / (1 + step * held_even)
        where = t - amplitude * sin(omega * t) if amplitude else t
        edge_prev = pattern[floor(where + noise_edge[m]) % length]
        t += slot / (1 + step * held_odd)
        data_prev = data

        # integral path, once a word
        if (m + 1) % WORD_BITS == 0:
            accumulator += word_net
            word_net = 0
            if accumulator >= threshold:
                accumulator -= threshold
                logic_code = min(logic_code + 1, INT_CODES - 1)
            elif accumulator <= -threshold:
                accumulator += threshold
                logic_code = max(logic_code - 1, 0)
            queue.append(logic_code)
            ring_code = queue.pop(0)
            codes.append(ring_code)
            slot = 1 / (SLOTS * loop.frequency(ring_code) * ui)
    return times, phases, drifts, votes, codes


def dither(loop, bits=JTOL_BITS, settle=SETTLE_BITS, seed=SEED):
    """Peak-to-peak sampling phase in lock, with no input jitter, s."""
    trace = run(loop, bits, settle, seed=seed)
    held = trace.phase[settle:, 0]
    return float(held.max() - held.min())


def jitter_tolerance(loop, frequency, bits=JTOL_BITS, settle=SETTLE_BITS, cap=JTOL_CAP,
                     iterations=JTOL_ITERATIONS, seed=SEED):
    """Largest sinusoidal jitter, UIpp, with no sample outside the open width, by bisection.

    frequency may be an array, each entry searched on its own. A frequency
    whose loop passes at `cap` reports `cap`, so the result is a lower bound
    there. The count is stretched to cover one and a quarter jitter periods
    at low frequencies.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or np.any(frequency <= 0):
        raise ValueError("jitter frequencies must be positive")
    result = np.empty_like(frequency)
    for index, sj_frequency in enumerate(frequency):
        count = max(bits, int(np.ceil(1.25 / (sj_frequency * loop.ui))))

        def passes(amplitude):
            return run(loop, settle + count, settle, amplitude, sj_frequency, seed=seed).errors[0] == 0

        if passes(cap):
            result[index] = cap
            continue
        low, high = 0.0, cap
        for _ in range(iterations):
            middle = (low + high) / 2
            if passes(middle):
                low = middle
            else:
                high = middle
        result[index] = low
    return result


def pull_in(loop, start_codes, start_phases, bits, code_window=2, seed=SEED):
    """Time from the start until the loop has pulled in, s, worst over every start.

    A loop has pulled in once its sampling point stays inside the open
    width and its integral code stays within code_window of the trained
    code, so the proportional path is back near its centre. Every pair of
    start code and start phase is run. The call fails if any loop has not
    pulled in by its last quarter.
    """
    start_codes, start_phases = np.meshgrid(np.asarray(start_codes), np.asarray(start_phases))
    trace = run(loop, bits, 0, 0.0, 1.0, start_phases.ravel(), start_codes.ravel(), seed=seed)
    outside = np.abs(trace.phase) > loop.open_width / 2
    away = np.abs(trace.int_code - loop.int_code) > code_window
    words = len(trace.int_code)
    if np.any(outside[-bits // 4:]) or np.any(away[-words // 4:]):
        raise ValueError(f"the loop has not locked after {bits} bits")

    def settled(flags, scale):
        """First sample index after the last flagged one, for each run."""
        last = len(flags) - 1 - np.argmax(flags[::-1], axis=0)
        return np.where(flags.any(axis=0), (last + 1) * scale, 0)

    index = np.maximum(settled(outside, 1), settled(away, WORD_BITS))
    return float(max(trace.time[index[k], k] - trace.time[0, k] for k in range(len(index))))
