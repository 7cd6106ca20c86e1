"""Logic bench cases: azorx_logic trained on the plant, each with its own pass rule."""

import json
import os
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from harness import (  # noqa: E402
    BAND_STATE, DARK_CODE, DATA, FAIL, LIGHT_WAIT, LOCK, PRBS_ERRORS, PRBS_WORDS, STATE_NAMES, TRIM, WAIT_LIGHT,
    WORDS, Lane, load_params,
)
from model.plant import Plant  # noqa: E402
from model.ring import TuningTable  # noqa: E402

TARGET_HZ = 2.5e9
RING_TOLERANCE = 0.002
CODE_TOLERANCE = 2

# word budgets, generous against the typical run
TRAIN_WORDS = 80_000
LOCK_WORDS = 60_000
CHECK_WORDS = 1024
JITTER_WORDS = 4096
RECENTRE_WORDS = 16_000
DARK_WORDS = 8192

# The ring slows about 350 ppm/K, so 0.25% is about 7 K of warming after training and 3% about 85 K.
WARM_SLOWING = 0.0025
WARM_WORDS = 16_384
REBAND_SLOWING = 0.03
REBAND_WORDS = 24_576
SLOW_HOT_TABLE = ROOT / "tests" / "cases" / "ring_table_slow_hot.json"


class Case:
    """Collects a case's figures and misses, and records them for the bench script."""

    def __init__(self, name, lane):
        self.name = name
        self.lane = lane
        self.figures = {}
        self.misses = []

    def check(self, held, message):
        if not held:
            self.misses.append(message)
        return held

    def record(self, trace=False):
        result = {"case": self.name, "passed": not self.misses, "misses": self.misses,
                  "figures": self.figures, "words": self.lane.words,
                  "state": STATE_NAMES.get(self.lane.state, str(self.lane.state)),
                  "fail_code": self.lane.fail_code}
        path = os.environ.get("AZORX_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(result) + "\n")
        trace_path = os.environ.get("AZORX_TRACE")
        if trace and trace_path:
            with open(trace_path, "w") as handle:
                json.dump({"case": self.name, "columns": ["time_s", "band", "int_code", "dac_code",
                                                          "ring_hz", "state"],
                           "rows": self.lane.trace}, handle)
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses)


def in_state(*states):
    return lambda lane: lane.state in states


async def start(dut, plant, name):
    lane = Lane(dut, plant)
    await lane.reset()
    return lane, Case(name, lane)


async def light_after_trim(lane, case, ipp):
    """Dark start: wait for WAIT_LIGHT, then switch the light on."""
    reached = await lane.until(in_state(WAIT_LIGHT, FAIL), TRAIN_WORDS)
    if not case.check(reached and lane.state == WAIT_LIGHT, f"no WAIT_LIGHT after the dark trim "
                      f"(state {STATE_NAMES.get(lane.state)}, fail code {lane.fail_code})"):
        return False
    lane.plant.set_light(ipp)
    return True


async def reach_data(lane, case, words=LOCK_WORDS):
    reached = await lane.until(in_state(DATA, FAIL), words)
    return case.check(reached and lane.state == DATA, f"no DATA (state {STATE_NAMES.get(lane.state)}, "
                      f"fail code {lane.fail_code})")


async def check_data(lane, case, words):
    """PRBS errors over at least `words` words, the centred code and the ring frequency."""
    await lane.run(words)
    errors = await lane.read(PRBS_ERRORS)
    checked = await lane.read(PRBS_WORDS)
    status = lane.status
    ring = lane.plant.ring_frequency(status.band, status.int_code)
    expected = lane.plant.expected_code()
    case.figures.update({"prbs_errors": errors, "prbs_words": checked, "dac_code": status.dac_code,
                         "expected_code": round(expected, 2), "band": status.band,
                         "int_code": status.int_code, "ring_hz": ring})
    case.check(lane.state == DATA, f"left DATA (state {STATE_NAMES.get(lane.state)})")
    case.check(checked >= words - 16, f"only {checked} words checked")
    case.check(errors == 0, f"{errors} PRBS errors in {checked} words")
    case.check(abs(status.dac_code - expected) <= CODE_TOLERANCE,
               f"DAC code {status.dac_code} against a centre of {expected:.2f}")
    case.check(abs(ring / TARGET_HZ - 1) <= RING_TOLERANCE, f"ring at {ring / 1e9:.5f} GHz")


async def slow_ring(lane, slowing, words):
    """Slow the ring linearly by the fraction `slowing` over `words` words; returns the states seen."""
    states = set()
    steps = words // WORDS
    for step in range(1, steps + 1):
        lane.plant.ring_scale = 1 - slowing * step / steps
        await lane.step()
        states.add(lane.state)
    return states


def plant_for(ipp=0.0, **options):
    return Plant(load_params(), seed=options.pop("seed", 1), ipp=ipp, **options)


async def normal_start(dut, name, ipp, seed, trace=False):
    lane, case = await start(dut, plant_for(seed=seed), name)
    if await light_after_trim(lane, case, ipp) and await reach_data(lane, case):
        await check_data(lane, case, CHECK_WORDS)
    case.record(trace)


@cocotb.test()
async def light_20uapp(dut):
    await normal_start(dut, "light_20uapp", 20e-6, seed=20)


@cocotb.test()
async def light_50uapp(dut):
    await normal_start(dut, "light_50uapp", 50e-6, seed=50, trace=True)


@cocotb.test()
async def light_1000uapp(dut):
    await normal_start(dut, "light_1000uapp", 1000e-6, seed=1000)


@cocotb.test()
async def step_down(dut):
    """1 mApp to 50 uApp in DATA: the code walks down to the new centre."""
    lane, case = await start(dut, plant_for(seed=3), "step_down")
    if await light_after_trim(lane, case, 1000e-6) and await reach_data(lane, case):
        lane.plant.set_light(50e-6)
        expected = lane.plant.expected_code()
        await lane.run(RECENTRE_WORDS)
        code = lane.status.dac_code
        case.figures.update({"dac_code": code, "expected_code": round(expected, 2)})
        case.check(lane.state == DATA, f"left DATA (state {STATE_NAMES.get(lane.state)})")
        case.check(abs(code - expected) <= CODE_TOLERANCE,
                   f"DAC code {code} against a centre of {expected:.2f} after {RECENTRE_WORDS} words")
    case.record()


@cocotb.test()
async def reset_under_light(dut):
    """Light present from reset: TRIM is skipped and flagged."""
    lane, case = await start(dut, plant_for(ipp=50e-6, seed=4), "reset_under_light")
    if await reach_data(lane, case, TRAIN_WORDS + LOCK_WORDS):
        case.check(lane.trim_skipped, "STATUS does not flag the skipped trim")
        await check_data(lane, case, CHECK_WORDS)
    case.record()


@cocotb.test()
async def late_light(dut):
    """Dark well past every time-out, then light: WAIT_LIGHT holds, then DATA."""
    lane, case = await start(dut, plant_for(seed=5), "late_light")
    reached = await lane.until(in_state(WAIT_LIGHT, FAIL), TRAIN_WORDS)
    if case.check(reached and lane.state == WAIT_LIGHT, "no WAIT_LIGHT after the dark trim"):
        light_wait = await lane.read(LIGHT_WAIT)
        dark = max(DARK_WORDS, 4 * 2048 * light_wait)
        left = await lane.until(lambda l: l.state != WAIT_LIGHT, dark)
        case.figures["dark_words"] = dark
        case.check(not left, f"left WAIT_LIGHT in the dark (state {STATE_NAMES.get(lane.state)})")
        lane.plant.set_light(50e-6)
        await reach_data(lane, case)
    case.record()


@cocotb.test()
async def los_during_lock(dut):
    """Light lost in LOCK: back to WAIT_LIGHT with the codes held, then DATA."""
    lane, case = await start(dut, plant_for(seed=6), "los_during_lock")
    if await light_after_trim(lane, case, 1000e-6):
        locked = await lane.until(in_state(LOCK, DATA, FAIL), LOCK_WORDS)
        if case.check(locked and lane.state == LOCK, "no LOCK"):
            lane.plant.set_light(0.0)
            waiting = await lane.until(lambda l: l.plant.los or l.state != LOCK, LOCK_WORDS)
            case.check(waiting and lane.state == LOCK, f"LOS did not assert during LOCK "
                       f"(state {STATE_NAMES.get(lane.state)})")
            back = await lane.until(in_state(WAIT_LIGHT, FAIL), 4096)
            if case.check(back and lane.state == WAIT_LIGHT, "no WAIT_LIGHT after LOS"):
                await lane.run(64)
                held = lane.status
                dark_code = await lane.read(DARK_CODE)
                await lane.run(2048)
                now = lane.status
                case.figures.update({"band": held.band, "int_code": held.int_code,
                                     "dac_code": now.dac_code, "dark_code": dark_code})
                case.check((now.band, now.int_code) == (held.band, held.int_code),
                           f"band and integral moved from {held.band}/{held.int_code} to "
                           f"{now.band}/{now.int_code} in WAIT_LIGHT")
                case.check(now.dac_code == dark_code, f"DAC code {now.dac_code} in WAIT_LIGHT, "
                           f"not the dark code {dark_code}")
                case.check(lane.state == WAIT_LIGHT, "left WAIT_LIGHT in the dark")
                lane.plant.set_light(1000e-6)
                await reach_data(lane, case)
    case.record()


@cocotb.test()
async def dark_offset_8ua(dut):
    """An 8 uA dark offset: the trim lands within a step of it."""
    lane, case = await start(dut, plant_for(dark_offset=8e-6, seed=8), "dark_offset_8ua")
    reached = await lane.until(in_state(WAIT_LIGHT, FAIL), TRAIN_WORDS)
    if case.check(reached and lane.state == WAIT_LIGHT, f"no WAIT_LIGHT (state {STATE_NAMES.get(lane.state)}, "
                  f"fail code {lane.fail_code})"):
        code = await lane.read(DARK_CODE)
        threshold = lane.plant.threshold(code)
        case.figures.update({"dark_code": code, "threshold_ua": threshold * 1e6})
        case.check(abs(threshold - 8e-6) <= lane.plant.params.dac_step,
                   f"trim at code {code} puts the threshold at {threshold * 1e6:.2f} uA")
    case.record()


@cocotb.test()
async def offset_beyond_reach(dut):
    """A -60 uA dark offset is below the DAC's lowest threshold: FAIL with code 3."""
    lane, case = await start(dut, plant_for(dark_offset=-60e-6, seed=9), "offset_beyond_reach")
    await lane.until(in_state(WAIT_LIGHT, FAIL), TRAIN_WORDS)
    case.figures.update({"fail_code": lane.fail_code})
    case.check(lane.state == FAIL and lane.fail_code == 3,
               f"state {STATE_NAMES.get(lane.state)}, fail code {lane.fail_code}")
    case.record()


@cocotb.test()
async def no_band(dut):
    """Every band below 2.5 GHz (the typical table at 0.65): FAIL with code 1."""
    params = load_params()
    params.table = TuningTable([(low * 0.65, high * 0.65) for low, high in params.table.bands])
    lane, case = await start(dut, Plant(params, seed=10, ipp=0.0), "no_band")
    await lane.until(in_state(TRIM, WAIT_LIGHT, FAIL), TRAIN_WORDS)
    case.figures.update({"fail_code": lane.fail_code, "band": lane.status.band})
    case.check(lane.state == FAIL and lane.fail_code == 1,
               f"state {STATE_NAMES.get(lane.state)}, fail code {lane.fail_code}")
    case.record()


@cocotb.test()
async def fast_cold_bands(dut):
    """The fast_cold band spacing from tests/cases/bands_fast_cold.json, then 50 uApp."""
    params = load_params()
    with open(ROOT / "tests" / "cases" / "bands_fast_cold.json") as handle:
        params.table = TuningTable(json.load(handle)["bands"])
    lane, case = await start(dut, Plant(params, seed=11, ipp=0.0), "fast_cold_bands")
    if await light_after_trim(lane, case, 50e-6) and await reach_data(lane, case):
        await check_data(lane, case, CHECK_WORDS)
    case.record()


@cocotb.test()
async def jitter_4mhz(dut):
    """0.3 UIpp of sinusoidal jitter at 4 MHz, tracked with no PRBS error."""
    lane, case = await start(dut, plant_for(seed=12, sj_uipp=0.3, sj_hz=4e6), "jitter_4mhz")
    if await light_after_trim(lane, case, 50e-6) and await reach_data(lane, case):
        case.figures["jitter_uipp"] = 0.3
        await check_data(lane, case, JITTER_WORDS)
    case.record()


@cocotb.test()
async def train(dut):
    """Training for the lane: dark start, light at params.ipp, codes once in DATA."""
    params = load_params()
    ipp = float(os.environ.get("AZORX_IPP", params.ipp))
    lane, case = await start(dut, Plant(params, seed=int(os.environ.get("AZORX_SEED", "1")), ipp=0.0), "train")
    if await light_after_trim(lane, case, ipp) and await reach_data(lane, case):
        await lane.run(256)
    status = lane.status
    case.figures.update({"band": status.band, "int_code": status.int_code, "dac_code": status.dac_code,
                         "ring_hz": lane.plant.ring_frequency(status.band, status.int_code)})
    case.record(trace=True)


@cocotb.test()
async def warming_slow_hot(dut):
    """slow_hot tuning table, the ring 0.25% slower over 16384 words in DATA: no re-band, no PRBS error."""
    params = load_params()
    with open(SLOW_HOT_TABLE) as handle:
        params.table = TuningTable(json.load(handle)["bands_hz"])
    lane, case = await start(dut, Plant(params, seed=13, ipp=0.0), "warming_slow_hot")
    if await light_after_trim(lane, case, 50e-6) and await reach_data(lane, case):
        trained = lane.status
        states = await slow_ring(lane, WARM_SLOWING, WARM_WORDS)
        case.figures.update({"trained_band": trained.band, "trained_int_code": trained.int_code,
                             "slowing_pct": WARM_SLOWING * 100})
        case.check(states == {DATA}, "left DATA while the ring slowed (states "
                   f"{', '.join(sorted(STATE_NAMES.get(state, str(state)) for state in states))})")
        await check_data(lane, case, CHECK_WORDS)
        case.figures["rebanded"] = int(lane.rebanded)
        case.check(not lane.rebanded, "STATUS flags a re-band")
    case.record()


@cocotb.test()
async def warming_reband(dut):
    """Typical table, the ring 3% slower over 24576 words in DATA: the code reaches the guard, BAND runs
    again and the lane returns to DATA on the band above."""
    lane, case = await start(dut, plant_for(seed=14), "warming_reband")
    if await light_after_trim(lane, case, 50e-6) and await reach_data(lane, case):
        trained = lane.status
        states = await slow_ring(lane, REBAND_SLOWING, REBAND_WORDS)
        case.figures.update({"trained_band": trained.band, "trained_int_code": trained.int_code,
                             "slowing_pct": REBAND_SLOWING * 100})
        case.check(BAND_STATE in states, "BAND did not run again while the ring slowed")
        case.check(lane.rebanded, "STATUS does not flag the re-band")
        if await reach_data(lane, case, TRAIN_WORDS + LOCK_WORDS):
            await check_data(lane, case, CHECK_WORDS)
            case.check(lane.status.band > trained.band, f"band {lane.status.band} after the re-band, "
                       f"trained on {trained.band}")
    case.record()


@cocotb.test()
async def guard_both_bands(dut):
    """Typical table with band 5 holding 2.5 GHz near code 1000 and band 6 near code 20, so either
    search lands inside the guard: training still reaches DATA and stays there without a re-band."""
    params = load_params()
    bands = list(params.table.bands)
    low, _ = bands[5]
    bands[5] = (low, low + (TARGET_HZ - low) * 1023 / 1000)
    _, high = bands[6]
    bands[6] = (TARGET_HZ - 20 * (high - TARGET_HZ) / 1003, high)
    params.table = TuningTable(bands)
    lane, case = await start(dut, Plant(params, seed=15, ipp=0.0), "guard_both_bands")
    if await light_after_trim(lane, case, 50e-6) and await reach_data(lane, case):
        await check_data(lane, case, CHECK_WORDS)
        case.figures["rebanded"] = int(lane.rebanded)
        case.check(not lane.rebanded, "STATUS flags a re-band")
    case.record()
