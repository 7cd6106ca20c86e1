"""The lane around the logic, one clk_word at a time.

The plant turns the logic's codes into what the demultiplexer and the LOS
comparator would hand back: 32 data and 32 edge bits a word, the word clock's
period and the LOS level. Eight latch lines sample on the ring's eight phases
(data lines 0, 2, 4 and 6, edge lines 1, 3, 5 and 7), each line fills its own
demultiplexer bank over the word's eight ring periods, and the words are read
from the banks through the lane's pin map. Times inside the plant are in unit
intervals of the 10 Gb/s data (UI), and currents in amperes of photocurrent.
"""

import ctypes
import hashlib
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from azorx.prbs import PRBS7_PERIOD, UI, prbs7
from model.params import LaneParams
from model.ring import TuningTable

BIT_RATE = 1 / UI
SAMPLES_PER_RING = 4
WORD_BITS = 32
RINGS_PER_WORD = WORD_BITS // SAMPLES_PER_RING
LINES = 2 * SAMPLES_PER_RING
DAC_ZERO = 32

# lane pin map: data_word[4c+j] is bit c of line 2j's bank, edge_word[4c+j] bit c of line 2j+1's
DATA_PINS = [(2 * (pin % SAMPLES_PER_RING), pin // SAMPLES_PER_RING) for pin in range(WORD_BITS)]
EDGE_PINS = [(2 * (pin % SAMPLES_PER_RING) + 1, pin // SAMPLES_PER_RING) for pin in range(WORD_BITS)]

# LOS stand-in until the LOS block exists
LOS_STEP = 0.5e-6
LOS_TAU = 1e-6
LOS_ASSERT_CODE = 26
LOS_DEASSERT_CODE = 36

# data edge at the latch inputs, 0 to 100%
RISE = 45e-12

# outside this the proportional path cannot hold the phase, so the plant skips it
PULL_IN = 0.01


KERNEL = Path(__file__).with_name("plant_kernel.c")
KERNEL_DIR = Path(__file__).resolve().parent.parent / "build" / "plant"
_kernel = None


def kernel():
    """The compiled inner loop, built once into build/plant for its source's hash."""
    global _kernel
    if _kernel is not None:
        return _kernel
    source = KERNEL.read_bytes()
    library = KERNEL_DIR / f"plant_kernel_{hashlib.sha1(source).hexdigest()[:12]}.so"
    if not library.is_file():
        compiler = shutil.which("cc") or shutil.which("gcc")
        if compiler is None:
            raise RuntimeError("no C compiler (cc) for the plant's inner loop")
        KERNEL_DIR.mkdir(parents=True, exist_ok=True)
        partial = library.with_suffix(f".{os.getpid()}.tmp")
        subprocess.run([compiler, "-O2", "-shared", "-fPIC", "-o", str(partial), str(KERNEL), "-lm"],
                       check=True)
        partial.replace(library)
    lib = ctypes.CDLL(str(library))
    pointer, number, whole = ctypes.c_void_p, ctypes.c_double, ctypes.c_long
    lib.plant_words.restype = None
    lib.plant_words.argtypes = [pointer, whole, whole, pointer, pointer, number, number, number, pointer,
                                pointer, pointer, number, number, number, number, number,
                                pointer, pointer]
    _kernel = lib
    return lib


def params_from_dict(values):
    """LaneParams from a dict such as tests/cases/lane_typ.json holds."""
    values = {key: value for key, value in values.items() if not key.startswith("comment")}
    table = TuningTable(values.pop("bands"))
    return LaneParams(table=table, **values)


def params_to_dict(params):
    values = {key: getattr(params, key) for key in params.__dataclass_fields__ if key != "table"}
    values["bands"] = [list(band) for band in params.table.bands]
    return values


def banks_from_samples(decided):
    """A word's eight banks from its samples in time order, sample 8c + k being line k in period c."""
    decided = np.asarray(decided[:LINES * RINGS_PER_WORD], dtype=np.uint8).reshape(RINGS_PER_WORD, LINES)
    return (decided << np.arange(RINGS_PER_WORD, dtype=np.uint8)[:, None]).sum(axis=0, dtype=np.uint8)


def words_from_banks(banks, data_pins=DATA_PINS, edge_pins=EDGE_PINS):
    """data_word and edge_word of each word from its banks, shape (words, 8), through the pin map."""
    banks = np.asarray(banks, dtype=np.uint32).reshape(-1, LINES)

    def assemble(pins):
        word = np.zeros(len(banks), dtype=np.uint32)
        for pin, (line, bit) in enumerate(pins):
            word |= ((banks[:, line] >> np.uint32(bit)) & np.uint32(1)) << np.uint32(pin)
        return [int(value) for value in word]

    return assemble(data_pins), assemble(edge_pins)


def votes(data, edges, next_data):
    """Net vote of each data/edge pair: +1 up, -1 down, 0 without a transition.

    data[i], edges[i] and next_data[i] are D[i], E[i] and D[i+1].
    """
    data = np.asarray(data, dtype=bool)
    edges = np.asarray(edges, dtype=bool)
    next_data = np.asarray(next_data, dtype=bool)
    transition = data != next_data
    up = transition & (edges == next_data)
    down = transition & (edges == data)
    return up.astype(int) - down.astype(int)


class Plant:
    """Front end, samplers, ring and LOS at word level, from a LaneParams."""

    def __init__(self, params, seed=1, ipp=None, dark_offset=0.0, sj_uipp=0.0, sj_hz=4e6,
                 los_step=LOS_STEP, los_tau=LOS_TAU, rise=RISE, phase=0.3, reference=False):
        self.params = params
        self.reference = reference
        self.table = params.table
        self.rng = np.random.default_rng(seed)
        self.pattern = np.array(prbs7(PRBS7_PERIOD), dtype=np.int8)
        self.dark_offset = dark_offset
        self.sj_amplitude = sj_uipp / 2
        self.sj_hz = sj_hz
        self.los_step = los_step
        self.los_tau = los_tau
        self.rise = rise / UI
        self.set_light(params.ipp if ipp is None else ipp)

        # ring and sampling state
        self.time = 0.0           # s, start of the next word
        self.tau = phase          # UI, next data sample against the data's bit grid
        self.held = [0, 0]        # net votes of the last two ring periods
        self.ring_scale = 1.0     # ring against its table, below 1 as the die warms
        self.ring_hz = self.table.frequency(0, 0)

        # rectifier starts settled on the light at start-up
        self.rectified = self.ipp
        self.los = self.rectified < los_step * LOS_ASSERT_CODE

    # light

    def set_light(self, ipp):
        """Peak-to-peak photocurrent from now on; 0 is dark."""
        self.ipp = float(ipp)
        scale = self.ipp / self.params.ipp
        self.crossing = self.params.crossing * scale
        self.inner = self.params.eye_ua * scale

        # level at each bit's centre, the inner eye after a transition
        now = self.pattern
        before = np.roll(self.pattern, 1)
        swing = np.where(now == before, self.ipp / 2, self.inner / 2)
        self.centre = self.crossing + (2.0 * now - 1.0) * swing + self.dark_offset

    def expected_code(self):
        """DAC code that puts the threshold at the crossing level."""
        p = self.params
        return DAC_ZERO + (self.crossing + self.dark_offset - p.dark_threshold) / p.dac_step

    def threshold(self, dac_code):
        p = self.params
        return p.dark_threshold + (dac_code - DAC_ZERO) * p.dac_step

    def current(self, tau):
        """Photocurrent at data times tau (UI), with linear edges over the rise time."""
        bit = np.floor(tau)
        offset = tau - bit - 0.5
        index = bit.astype(np.int64) % PRBS7_PERIOD
        here = self.centre[index]
        neighbour = self.centre[(index + np.where(offset > 0, 1, -1)) % PRBS7_PERIOD]
        # fraction of the way to the neighbour's level, half-way at the boundary
        reach = np.clip((np.abs(offset) - (0.5 - self.rise / 2)) / self.rise, 0.0, 1.0)
        return here + (neighbour - here) * reach

    # ring

    def ring_frequency(self, band, int_code):
        return self.table.frequency(band, int_code) * self.ring_scale

    def jitter(self, time):
        """Sinusoidal jitter of the data against the ring, UI."""
        if self.sj_amplitude == 0:
            return 0.0
        return self.sj_amplitude * math.sin(2 * math.pi * self.sj_hz * time)

    # words

    def word(self, band, int_code, dac_code, assert_code=LOS_ASSERT_CODE, deassert_code=LOS_DEASSERT_CODE):
        """Advance one clk_word; returns (data_word, edge_word, period_s, los)."""
        data, edges, periods, los = self.words(1, band, int_code, dac_code, assert_code, deassert_code)
        return data[0], edges[0], periods[0], los[0]

    def words(self, count, band, int_code, dac_code, assert_code=LOS_ASSERT_CODE,
              deassert_code=LOS_DEASSERT_CODE):
        """Advance `count` clk_words at fixed codes; returns lists of data, edges, periods and LOS."""
        banks, periods, los = self.banks(count, band, int_code, dac_code, assert_code, deassert_code)
        data, edges = words_from_banks(banks)
        return data, edges, periods, los

    def banks(self, count, band, int_code, dac_code, assert_code=LOS_ASSERT_CODE,
              deassert_code=LOS_DEASSERT_CODE):
        """Advance `count` clk_words at fixed codes; returns the banks, shape (count, 8), periods and LOS.

        The four votes that the latches hold over one ring period step the
        ring by prop_step each, prop_latency after that period ends, and hold
        for one period. Outside the pull-in range the votes are left out.
        """
        p = self.params
        ring = self.ring_frequency(band, int_code)
        self.ring_hz = ring
        spacing = BIT_RATE / (SAMPLES_PER_RING * ring)
        threshold = self.threshold(dac_code)
        tracking = abs(ring * SAMPLES_PER_RING / BIT_RATE - 1) <= PULL_IN
        gain = p.prop_step if tracking else 0.0
        lag = min(p.prop_latency * ring, 1.0)

        size = 2 * WORD_BITS + 1
        margin = threshold - self.rng.normal(0.0, p.noise_rms, size=(count, size))
        wander = self.rng.normal(0.0, p.random_jitter_rms / UI, size=(count, size))
        if self.reference:
            banks, periods = np.zeros((count, LINES), dtype=np.uint8), []
            for word in range(count):
                decided, tau, held = self._word_python(spacing, gain, lag, margin[word], wander[word])
                banks[word] = banks_from_samples(decided)
                periods.append((tau - self.tau) * UI)
                self.held = held if gain else [0, 0]
                self.tau = tau % PRBS7_PERIOD
                self.time += periods[-1]
        else:
            banks = np.zeros((count, LINES), dtype=np.uint8)
            periods = np.zeros(count)
            held = np.array(self.held, dtype=np.int64)
            tau = np.array([self.tau])
            time = np.array([self.time])
            kernel().plant_words(
                self.centre.ctypes.data, PRBS7_PERIOD, count, tau.ctypes.data, time.ctypes.data,
                spacing, gain, lag, held.ctypes.data, margin.ctypes.data, wander.ctypes.data,
                0.5 - self.rise / 2, 1 / self.rise, self.sj_amplitude, self.sj_hz, UI,
                banks.ctypes.data, periods.ctypes.data)
            self.held = held.tolist()
            self.tau = float(tau[0])
            self.time = float(time[0])
            periods = periods.tolist()

        los = [self._rectify(period, assert_code, deassert_code) for period in periods]
        return banks, periods, los

    def _word_python(self, spacing, gain, lag, margin, wander):
        """The kernel's loop in Python, kept as its reference."""
        half = 2 * SAMPLES_PER_RING
        decided = np.zeros(len(margin), dtype=bool)
        held_old, held = self.held
        tau = self.tau
        for period in range(RINGS_PER_WORD):
            step = spacing / (1 + gain * ((1 - lag) * held + lag * held_old)) / 2
            base = tau - self.jitter(self.time + (tau - self.tau) * UI)
            first = half * period
            # the period's first data sample is the previous period's last
            where = np.arange(first if period == 0 else first + 1, first + half + 1)
            decided[where] = self.current(base + (where - first) * step + wander[where]) > margin[where]
            net = votes(decided[first:first + half:2], decided[first + 1:first + half:2],
                        decided[first + 2:first + half + 1:2]).sum()
            tau += half * step
            held_old, held = held, int(net)
        return decided, tau, [held_old, held]

    def _rectify(self, period, assert_code, deassert_code):
        """LOS comparator on the rectified amplitude, with its own hysteresis."""
        decay = math.exp(-period / self.los_tau)
        self.rectified = self.ipp + (self.rectified - self.ipp) * decay
        if self.los:
            self.los = self.rectified < self.los_step * deassert_code
        else:
            self.los = self.rectified < self.los_step * assert_code
        return self.los
