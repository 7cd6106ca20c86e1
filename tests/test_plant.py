import json
import math
from pathlib import Path

import numpy as np
import pytest

from azorx.prbs import PRBS7_PERIOD, prbs7
from model.plant import (
    DATA_PINS, EDGE_PINS, LOS_TAU, Plant, params_from_dict, params_to_dict, votes, words_from_banks,
)

CASES = Path(__file__).parent / "cases"


def typical(**changes):
    values = json.loads((CASES / "plant_known.json").read_text())
    values.update(changes)
    return params_from_dict(values)


def bits(word):
    return np.array([(word >> i) & 1 for i in range(32)], dtype=bool)


def test_vote_signs():
    # rising and falling transitions, edge sample on either side, no transition
    data = [0, 0, 1, 1, 0]
    edges = [1, 0, 0, 1, 1]
    following = [1, 1, 0, 0, 0]
    assert votes(data, edges, following).tolist() == [1, -1, 1, -1, 0]


@pytest.mark.parametrize("phase, sign", [(0.75, 1), (0.25, -1)])
def test_quarter_ui_phase_error_votes(phase, sign):
    # band 5 at code 1023 is 2.50 GHz; a late clock (phase past the centre at 0.5) must vote up
    plant = Plant(typical(noise_rms=0.0, random_jitter_rms=0.0), phase=phase)
    data, edges, _, _ = plant.word(5, 1023, 49)
    following = np.append(bits(data)[1:], bits(plant.word(5, 1023, 49)[0])[0])
    net = votes(bits(data), bits(edges), following)
    assert np.count_nonzero(net == sign) > 4
    assert np.count_nonzero(net == -sign) == 0


def test_pin_map_is_the_lanes():
    # data_word[4c+j] is line 2j's bank bit c, edge_word[4c+j] line 2j+1's
    assert DATA_PINS[0] == (0, 0) and DATA_PINS[3] == (6, 0) and DATA_PINS[4] == (0, 1)
    assert DATA_PINS[30] == (4, 7) and EDGE_PINS[30] == (5, 7) and EDGE_PINS[9] == (3, 2)
    assert sorted(DATA_PINS + EDGE_PINS) == [(line, bit) for line in range(8) for bit in range(8)]


def clean_words(phase, count=12):
    """Words on the 2.50 GHz code with no noise, jitter or proportional steps, threshold at the crossing."""
    plant = Plant(typical(noise_rms=0.0, random_jitter_rms=0.0, prop_step=0.0), ipp=50e-6, phase=phase)
    banks, _, _ = plant.banks(count, 5, 1023, 49)
    return banks


def stream_bits(count):
    pattern = np.array(prbs7(PRBS7_PERIOD), dtype=bool)
    return pattern[np.arange(32 * count + 1) % PRBS7_PERIOD]


@pytest.mark.parametrize("phase, edge_follows", [(0.3, 0), (0.7, 1)])
def test_words_are_slices_of_the_stream(phase, edge_follows):
    # Data samples sit 0.3 or 0.7 UI into each bit, so the edge sample after
    # data bit i reads bit i (early clock) or bit i + 1 (late clock).
    count = 12
    data, edges = words_from_banks(clean_words(phase, count))
    sent = stream_bits(count)
    received = np.concatenate([bits(word) for word in data])
    assert np.array_equal(received, sent[:32 * count])
    assert np.array_equal(np.concatenate([bits(word) for word in edges]), sent[edge_follows:32 * count + edge_follows])


def test_a_bank_one_word_late_shows_in_its_pins():
    count = 12
    banks = clean_words(0.3, count)
    late = banks.copy()
    late[1:, 4] = banks[:-1, 4]
    right = np.concatenate([bits(word) for word in words_from_banks(banks)[0]])
    wrong = np.concatenate([bits(word) for word in words_from_banks(late)[0]])
    differ = np.nonzero(right[32:] != wrong[32:])[0] % 32
    # line 4 is data_word[4c + 2]
    assert len(differ) > 20
    assert set(differ) <= {4 * c + 2 for c in range(8)}


def test_threshold_outside_the_levels():
    plant = Plant(typical(), ipp=50e-6)
    # 50 uA top level; code 80 puts the threshold at 72 uA, code 10 at -33 uA
    assert plant.word(5, 1000, 80)[:2] == (0, 0)
    assert plant.word(5, 1000, 10)[:2] == (0xFFFFFFFF, 0xFFFFFFFF)


def test_band_and_code_frequency():
    plant = Plant(typical())
    assert plant.ring_frequency(5, 1023) == pytest.approx(2.50e9)
    assert plant.ring_frequency(0, 0) == pytest.approx(2.22e9)
    assert plant.ring_frequency(3, 512) == pytest.approx(2.34e9 + 80e6 * 512 / 1023)
    # far from 10 Gb/s the votes are left out, so the word is eight ring periods
    assert plant.word(0, 0, 49)[2] == pytest.approx(8 / 2.22e9, rel=1e-12)


def test_a_warmer_ring_runs_slower_on_the_same_codes():
    plant = Plant(typical())
    plant.ring_scale = 0.9975
    assert plant.ring_frequency(5, 1023) == pytest.approx(2.50e9 * 0.9975)
    assert plant.word(0, 0, 49)[2] == pytest.approx(8 / (2.22e9 * 0.9975), rel=1e-12)


def test_dark_trim_levels():
    plant = Plant(typical(), ipp=0.0, dark_offset=8e-6)
    below = plant.words(8, 5, 1000, 37)[0]
    above = plant.words(8, 5, 1000, 38)[0]
    # of 256 samples, a 7.5 uA threshold reads the 8 uA dark level as one, 9 uA as zero
    assert sum(bin(word).count("1") for word in below) > 150
    assert sum(bin(word).count("1") for word in above) < 100


def test_los_hysteresis():
    plant = Plant(typical(), ipp=50e-6)
    assert not plant.los
    plant.set_light(0.0)
    words = 0
    while not plant.word(0, 0, 32)[3]:
        words += 1
    # assert at 13 uApp: tau * ln(50 / 13)
    assert plant.time == pytest.approx(LOS_TAU * math.log(50 / 13), abs=4e-9)

    # 16 uApp is inside the hysteresis, so LOS holds; 26 uApp deasserts at 18
    plant.set_light(16e-6)
    assert all(plant.words(3000, 0, 0, 32)[3])
    start = plant.time
    plant.set_light(26e-6)
    while plant.word(0, 0, 32)[3]:
        pass
    assert plant.time - start == pytest.approx(LOS_TAU * math.log(10 / 8), rel=0.02)


def test_los_codes_move_the_thresholds():
    plant = Plant(typical(), ipp=19e-6)
    # default codes (13 uApp) see 19 uApp as light, code 40 (20 uApp) as none
    assert not plant.word(0, 0, 32)[3]
    assert plant.word(0, 0, 32, assert_code=40, deassert_code=46)[3]


def test_kernel_matches_its_reference():
    params = typical()
    fast = Plant(params, seed=7, sj_uipp=0.3)
    slow = Plant(params, seed=7, sj_uipp=0.3, reference=True)
    for code in (1000, 1010, 1023):
        data, edges, periods, _ = fast.words(16, 5, code, 49)
        expected = slow.words(16, 5, code, 49)
        assert (data, edges) == (expected[0], expected[1])
        assert periods == pytest.approx(expected[2], rel=1e-12)
    assert fast.held == slow.held


def test_params_round_trip_and_missing_keys():
    params = typical()
    assert params_to_dict(params_from_dict(params_to_dict(params))) == params_to_dict(params)
    values = params_to_dict(params)
    del values["bands"]
    with pytest.raises(KeyError):
        params_from_dict(values)
    values = params_to_dict(params)
    values["bands"] = values["bands"][:15]
    with pytest.raises(ValueError):
        params_from_dict(values)
