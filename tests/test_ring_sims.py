"""Measurements of the ring's tuning table and proportional step."""

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from azorx.measure import MeasureError
from azorx.ngspice import SimulationError
from model import ring

ROOT = Path(__file__).resolve().parents[1]


def _ring_sims():
    spec = importlib.util.spec_from_file_location("ring_sims", ROOT / "scripts" / "ring_sims.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sims = _ring_sims()


def crossings_for(schedule, stop, start_phase=0.1):
    """Zero crossings (two a period) of a ring whose frequency follows `schedule`, a list of (time, Hz)."""
    times = np.arange(0, stop, 0.1e-12)
    frequency = np.zeros_like(times)
    for time, value in schedule:
        frequency[times >= time] = value
    cycles = start_phase + np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(times))])
    halves = np.arange(np.ceil(2 * cycles[0]), np.floor(2 * cycles[-1]) + 1) / 2
    return np.interp(halves, cycles, times)


# TUNE sweep and frequency map

def test_read_currents_takes_each_point():
    found = {"itune_0_0": 7.8e-5, "itune_15_1023": 5.7e-4, "other": 1.0}
    assert sims.read_currents(found, [(0, 0), (15, 1023)]) == {(0, 0): 7.8e-5, (15, 1023): 5.7e-4}


@pytest.mark.parametrize("found", [{"itune_0_0": 7.8e-5}, {"itune_0_0": 7.8e-5, "itune_15_1023": -1e-6},
                                   {"itune_0_0": 7.8e-5, "itune_15_1023": float("nan")}])
def test_read_currents_refuses_a_missing_or_garbled_point(found):
    with pytest.raises(SimulationError):
        sims.read_currents(found, [(0, 0), (15, 1023)])


def test_tune_diode_is_read_from_the_stage():
    assert sims.tune_diode() == "sg13_hv_nmos w=10u l=1u"


def test_pick_runs_spans_the_currents():
    currents = {(band, 0): 100e-6 + 30e-6 * band for band in range(16)}
    assert sims.pick_runs(currents, (0, 0.5, 1)) == [(0, 0), (8, 0), (15, 0)]
    assert sims.pick_runs(currents, (1, 0)) == [(0, 0), (15, 0)]
    assert sims.pick_runs(currents, (0, 0.4, 0.75, 1)) == [(0, 0), (6, 0), (11, 0), (15, 0)]


def test_frequency_map_passes_through_its_points_in_either_order():
    currents = [80e-6, 320e-6, 570e-6]
    frequencies = [1.8e9, 2.7e9, 3.5e9]
    for order in ([0, 1, 2], [2, 0, 1]):
        mapped = sims.frequency_map([currents[k] for k in order], [frequencies[k] for k in order])
        for current, frequency in zip(currents, frequencies):
            assert mapped(current) == pytest.approx(frequency, rel=1e-12)
        assert 1.8e9 < mapped(200e-6) < 2.7e9


def test_frequency_map_follows_a_straight_line_exactly():
    mapped = sims.frequency_map([100e-6, 300e-6, 600e-6], [1.0e9, 3.0e9, 6.0e9])
    assert mapped(200e-6) == pytest.approx(2.0e9, rel=1e-12)
    assert mapped(450e-6) == pytest.approx(4.5e9, rel=1e-12)


def test_frequency_map_refuses_a_current_outside_its_points():
    mapped = sims.frequency_map([100e-6, 600e-6], [1.0e9, 6.0e9])
    with pytest.raises(ValueError):
        mapped(700e-6)


@pytest.mark.parametrize("currents, frequencies", [
    ([80e-6, 320e-6, 570e-6], [2.4e9, 2.2e9, 2.6e9]),
    ([80e-6, 80e-6, 570e-6], [2.0e9, 2.1e9, 2.6e9]),
    ([80e-6, float("nan"), 570e-6], [2.0e9, 2.1e9, 2.6e9]),
    ([80e-6], [2.0e9]),
])
def test_frequency_map_refuses_garbled_points(currents, frequencies):
    with pytest.raises(ValueError):
        sims.frequency_map(currents, frequencies)


def test_table_from_maps_each_band_end():
    currents = {}
    for band in range(ring.BANDS):
        currents[band, 0] = (100 + 30 * band) * 1e-6
        currents[band, ring.INT_CODES - 1] = (140 + 30 * band) * 1e-6
    table = sims.table_from(currents, lambda current: 1e13 * current)
    assert table.bands[0] == pytest.approx((1.0e9, 1.4e9))
    assert table.bands[15] == pytest.approx((5.5e9, 5.9e9))
    assert table.least_overlap() == pytest.approx(0.1e9)


# Proportional step

def test_window_frequency_of_a_steady_ring():
    crossings = crossings_for([(0, 2.5e9)], 3e-9)
    assert sims.window_frequency(crossings, 1e-9, 2e-9) == pytest.approx(2.5e9, rel=1e-9)


def test_window_frequency_needs_crossings():
    with pytest.raises(MeasureError):
        sims.window_frequency(crossings_for([(0, 2.5e9)], 3e-9), 2.9e-9, 3.5e-9)


def vote_schedule(step, latency, base=2.5e9):
    early, late, back = sims.VOTE_EDGES
    return [(0, base), (early + latency, base * (1 - step)),
            (late + latency, base * (1 + step)), (back + latency, base * (1 - step))]


@pytest.mark.parametrize("step, latency", [(1.4e-3, 50e-12), (5e-3, 150e-12)])
def test_vote_response_of_a_known_step_and_delay(step, latency):
    crossings = crossings_for(vote_schedule(step, latency), sims.VOTE_STOP)
    found_step, found_latency = sims.vote_response(crossings)
    assert found_step == pytest.approx(step, rel=0.02)
    assert found_latency == pytest.approx(latency, abs=10e-12)


def test_vote_response_keeps_the_sign_of_a_reversed_step():
    crossings = crossings_for(vote_schedule(-2e-3, 50e-12), sims.VOTE_STOP)
    found_step, _ = sims.vote_response(crossings)
    assert found_step == pytest.approx(-2e-3, rel=0.02)


def test_vote_response_refuses_a_run_that_stopped_early():
    crossings = crossings_for(vote_schedule(2e-3, 50e-12), sims.VOTE_EDGES[1])
    with pytest.raises(MeasureError):
        sims.vote_response(crossings)


def test_vote_detectors_step_detector_zero_only():
    lines = sims.vote_detectors(2.5).splitlines()
    assert "xpd0 dh dl e0p e0n d1p d1n prop ib8 vcc 0 alex_pd" in lines
    assert sum(line.startswith("xpd") and "dh dl dh dl dh dl" in line for line in lines) == 3
    d1p = next(line for line in lines if line.startswith("vd1p"))
    levels = [float(value) for value in d1p.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [2.5, 2.5, 2.15]


CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


@pytest.mark.parametrize("corner", CORNERS)
def test_typed_tables_load(corner):
    case = json.loads((ROOT / "tests" / "cases" / f"ring_table_{corner}.json").read_text())
    table = ring.TuningTable(case["bands_hz"])
    assert case["corner"] == corner
    assert table.lowest() < table.highest()


@pytest.mark.parametrize("corner", CORNERS)
def test_typed_tables_hold_the_target_in_a_middle_half(corner):
    # the band search ends on a band whose code sits inside codes 256 to 768
    case = json.loads((ROOT / "tests" / "cases" / f"ring_table_{corner}.json").read_text())
    table = ring.TuningTable(case["bands_hz"])
    codes = [ring.integral_code(2.5e9, low, high) for low, high in table.bands]
    assert any(code is not None and 256 <= code <= 768 for code in codes)


class SeedBench:
    """A bench whose seeds and real runs succeed or fail as listed."""

    def __init__(self, seeds, runs):
        self.seeds = list(seeds)
        self.runs = list(runs)
        self.ring_solution = None
        self.dir = Path("ring_runs")
        self.started = []

    def operating_point(self, name, text, options, folder=None):
        return self.seeds.pop(0)

    def run(self, name, text, seed=True):
        self.started.append(text)
        if not self.runs.pop(0):
            raise SimulationError("singular matrix in the real run")
        return "done"


DECK = "* ring\n.control\ntran 1p 1n\n.endc\n"


@pytest.fixture
def steps(monkeypatch):
    module = sys.modules["bench_steps"]
    monkeypatch.setattr(module, "RING_SEED_OPTIONS", ["first", "second", "third"])
    return module


def test_a_failed_real_run_is_retried_with_the_shunt(steps):
    bench = SeedBench([{"a": 1.0}], [False, True])
    assert steps.ring_held_run(bench, "deck", DECK) == "done"
    assert len(bench.started) == 2
    assert "rshunt" not in bench.started[0]
    assert f".option {steps.SHUNT_OPTIONS}\n.control" in bench.started[1]
    assert ".ic v(a)=1.0" in bench.started[1]


def test_a_start_that_fails_twice_moves_on_to_the_next_seed(steps):
    bench = SeedBench([{"a": 1.0}, None, {"a": 2.0}], [False, False, True])
    assert steps.ring_held_run(bench, "deck", DECK) == "done"
    assert len(bench.started) == 3
    assert ".ic v(a)=2.0" in bench.started[2] and "rshunt" not in bench.started[2]
    assert bench.ring_solution == {"a": 2.0}


def test_the_real_run_error_stands_when_every_seed_fails(steps):
    bench = SeedBench([{"a": 1.0}, None, None], [False, False])
    with pytest.raises(SimulationError, match="singular matrix"):
        steps.ring_held_run(bench, "deck", DECK)


def test_no_converged_seed_is_an_error(steps):
    bench = SeedBench([None, None, None], [])
    with pytest.raises(SimulationError, match="every option set"):
        steps.ring_held_run(bench, "deck", DECK)
    assert bench.started == []


def _device(path, name):
    line = next(line for line in path.read_text().splitlines() if line.split()[:1] == [name])
    fields = dict(item.split("=") for item in line.split(";")[0].split("$")[0].split() if "=" in item)
    return line.split()[5], fields


def test_the_ring_deck_loads_ib9_as_eight_converter_input_diodes():
    root = Path(__file__).resolve().parents[1]
    model, load = _device(root / "benches" / "lane_ring.sp", "xmib9")
    converter_model, diode = _device(root / "cells" / "cml2cmos.spice", "xmnb")
    assert model == converter_model
    assert (load["w"], load["l"]) == (diode["w"], diode["l"])
    assert int(load["m"]) == 8 * int(diode["m"])
