import json
from pathlib import Path

import numpy as np
import pytest

from azorx.measure import (MeasureError, compare_bits, crossing_times, energy_by_group, energy_pj_per_bit,
                           eye_height_mv, overstress_count, phase_wander_ps, sampling_margins_mv,
                           setup_hold_slack)
from azorx.prbs import lane_bits

CASES = Path(__file__).parent / "cases"
PS = 1e-12
SENT = np.array(lane_bits())


def _junk(count, seed=11):
    return np.random.default_rng(seed).integers(0, 2, count)


def _flip(bits, positions):
    bits = np.array(bits)
    bits[list(positions)] ^= 1
    return bits


# Bit comparison

@pytest.mark.parametrize("latency", [0, 5, 40])
def test_exact_copy_at_any_latency(latency):
    received = np.concatenate([_junk(latency), SENT, _junk(9)])
    assert compare_bits(SENT, received) == (0, 127, latency)


def test_counts_each_payload_error():
    received = np.concatenate([_junk(3), _flip(SENT, [16, 80, 142])])
    assert compare_bits(SENT, received) == (3, 127, 3)


def test_preamble_errors_are_not_counted():
    assert compare_bits(SENT, _flip(SENT, [0, 5, 15])) == (0, 127, 0)


def test_stream_starting_inside_the_preamble():
    assert compare_bits(SENT, SENT[10:]) == (0, 127, -10)


def test_longer_payload_is_checked_whole():
    sent = np.array(lane_bits(200))
    assert compare_bits(sent, _flip(sent, [20, 210])) == (2, 200, 0)


def test_error_in_a_repeated_period_is_not_hidden():
    # a shift by one period also aligns, on fewer bits and without the error
    sent = np.array(lane_bits(254))
    assert compare_bits(sent, _flip(sent, [40])) == (1, 254, 0)


def test_picks_the_better_copy_in_either_order():
    worse = _flip(SENT, [20, 40, 60, 80, 100])
    better = _flip(SENT, [30])
    assert compare_bits(SENT, np.concatenate([worse, better])) == (1, 127, len(SENT))
    assert compare_bits(SENT, np.concatenate([better, worse])) == (1, 127, 0)


def test_errors_below_the_chance_limit_are_counted():
    positions = range(20, 140, 6)
    assert compare_bits(SENT, _flip(SENT, positions)).bit_errors == len(positions)


@pytest.mark.parametrize("received", [
    1 - SENT,
    _flip(SENT, range(17, 143, 3)),
    _junk(400),
    np.zeros(300, dtype=int),
    np.ones(300, dtype=int),
], ids=["inverted", "a third wrong", "random", "all zeros", "all ones"])
def test_no_alignment_better_than_chance_fails(received):
    with pytest.raises(MeasureError):
        compare_bits(SENT, received)


@pytest.mark.parametrize("received", [
    [],
    SENT[16:142],
    SENT[:142],
    SENT[20:],
], ids=["empty", "126 payload bits", "payload cut at the end", "payload cut at the start"])
def test_short_stream_fails(received):
    with pytest.raises(MeasureError):
        compare_bits(SENT, received)


@pytest.mark.parametrize("sent, received", [
    (SENT, np.where(np.arange(len(SENT)) == 50, 2, SENT)),
    (SENT[:100], SENT),
    (np.array([]), SENT),
], ids=["received not binary", "sent too short", "sent empty"])
def test_bad_sequences_fail(sent, received):
    with pytest.raises(MeasureError):
        compare_bits(sent, received)


# Eye and margins

def _nrz(levels, first=200 * PS, ui=100 * PS, step=1 * PS):
    """Triangular pulses: each bit's level at its centre, straight lines between centres."""
    levels = np.asarray(levels, dtype=float)
    centres = first + (np.arange(len(levels)) + 0.5) * ui
    time = np.arange(0, first + (len(levels) + 1) * ui, step)
    return time, np.interp(time, centres, levels)


def _levels(bits, one=0.3, zero=-0.3):
    return np.where(np.asarray(bits) == 1, one, zero)


def test_clean_eye_opens_at_the_bit_centre():
    time, volts = _nrz(_levels(SENT))
    height, phase = eye_height_mv(time, volts, SENT, 100 * PS, 200 * PS)
    assert height == pytest.approx(600, abs=0.01)
    assert phase == pytest.approx(50 * PS)


@pytest.mark.parametrize("shift, phase", [(20 * PS, 70 * PS), (-20 * PS, 30 * PS)])
def test_eye_phase_follows_the_waveform(shift, phase):
    time, volts = _nrz(_levels(SENT), first=200 * PS + shift)
    assert eye_height_mv(time, volts, SENT, 100 * PS, 200 * PS) == pytest.approx((600, phase))


@pytest.mark.parametrize("position", [29, 130])
def test_eye_takes_the_lowest_one(position):
    levels = _levels(SENT)
    assert SENT[position] == 1
    levels[position] = 0.2
    time, volts = _nrz(levels)
    assert eye_height_mv(time, volts, SENT, 100 * PS, 200 * PS).height_mv == pytest.approx(500)


@pytest.mark.parametrize("position", [26, 127])
def test_eye_takes_the_highest_zero(position):
    levels = _levels(SENT)
    assert SENT[position] == 0
    levels[position] = -0.1
    time, volts = _nrz(levels)
    assert eye_height_mv(time, volts, SENT, 100 * PS, 200 * PS).height_mv == pytest.approx(400)


def test_inverted_waveform_gives_a_closed_eye():
    time, volts = _nrz(-_levels(SENT))
    assert eye_height_mv(time, volts, SENT, 100 * PS, 200 * PS).height_mv == pytest.approx(-600)


def test_eye_uses_only_bits_inside_the_waveform():
    time, volts = _nrz(_levels(SENT))
    levels = _levels(SENT)
    keep = time < 200 * PS + 60 * 100 * PS
    # a '1' ruined after the cut must not count
    levels[100] = -1.0
    _, ruined = _nrz(levels)
    assert eye_height_mv(time[keep], ruined[keep], SENT, 100 * PS, 200 * PS).height_mv == pytest.approx(600)


@pytest.mark.parametrize("case", ["length", "order", "nan", "bits", "ui", "outside", "one value"])
def test_eye_rejects_bad_input(case):
    time, volts = _nrz(_levels(SENT))
    sent, ui, first = SENT, 100 * PS, 200 * PS
    if case == "length":
        volts = volts[:-1]
    elif case == "order":
        time = time[::-1]
    elif case == "nan":
        volts = volts.copy()
        volts[500] = np.nan
    elif case == "bits":
        sent = np.where(np.arange(len(SENT)) == 3, 5, SENT)
    elif case == "ui":
        ui = 0.0
    elif case == "outside":
        first = 1.0
    elif case == "one value":
        time, volts = time[:450], volts[:450]
        sent = np.ones(len(SENT), dtype=int)
    with pytest.raises(MeasureError):
        eye_height_mv(time, volts, sent, ui, first)


def _centres(count=len(SENT)):
    return 200 * PS + (np.arange(count) + 0.5) * 100 * PS


def test_margins_on_a_clean_signal():
    time, volts = _nrz(_levels(SENT, one=0.3, zero=-0.25))
    margins = sampling_margins_mv(time, volts, SENT, 100 * PS, 200 * PS, _centres())
    assert margins == pytest.approx((300, 250))


def test_margins_follow_the_threshold():
    time, volts = _nrz(_levels(SENT))
    margins = sampling_margins_mv(time, volts, SENT, 100 * PS, 200 * PS, _centres(), threshold=0.05)
    assert margins == pytest.approx((250, 350))


@pytest.mark.parametrize("position, level, expected", [
    (29, 0.2, (200, 300)),
    (130, -0.05, (-50, 300)),
    (26, -0.1, (300, 100)),
    (127, 0.02, (300, -20)),
])
def test_margins_take_the_worst_bit(position, level, expected):
    levels = _levels(SENT)
    levels[position] = level
    time, volts = _nrz(levels)
    margins = sampling_margins_mv(time, volts, SENT, 100 * PS, 200 * PS, _centres())
    assert margins == pytest.approx(expected)


def test_margins_sample_where_they_are_told():
    # one bad '1' is seen only by the instant inside it
    levels = _levels(SENT)
    levels[29] = 0.2
    time, volts = _nrz(levels)
    instants = np.delete(_centres(), 29)
    assert sampling_margins_mv(time, volts, SENT, 100 * PS, 200 * PS, instants) == pytest.approx((300, 300))


@pytest.mark.parametrize("instants", [[], [1.0], [-1 * PS], [250 * PS, 350 * PS]],
                         ids=["none", "after the waveform", "before the waveform", "only ones"])
def test_margins_reject_bad_instants(instants):
    time, volts = _nrz(_levels(SENT))
    with pytest.raises(MeasureError):
        sampling_margins_mv(time, volts, SENT, 100 * PS, 200 * PS, instants)


# Energy

def _supply_waveforms():
    # dense steps early in the window and sparse late, so a plain sample mean is wrong
    time = np.unique(np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1e-9, 2e-9, 1001),
                                     np.linspace(2e-9, 3e-9, 11), [3.5e-9]]))
    vcc = np.full_like(time, 24e-3)
    vcc[time < 0.5e-9] = 1.0
    vdd = np.interp(time, [1e-9, 3e-9], [0, 20e-3])
    return time, vcc, vdd


def test_energy_known_answer():
    time, vcc, vdd = _supply_waveforms()
    assert np.mean(vdd[(time >= 1e-9) & (time <= 3e-9)]) < 6e-3
    energy = energy_pj_per_bit(time, {"vcc": (2.5, vcc), "vdd": (1.2, vdd)}, 1e-9, 3e-9)
    assert energy == pytest.approx(7.2, rel=1e-9)


def test_energy_pairs_each_voltage_with_its_current():
    time, vcc, vdd = _supply_waveforms()
    energy = energy_pj_per_bit(time, {"vcc": (2.5, vdd), "vdd": (1.2, vcc)}, 1e-9, 3e-9)
    assert energy == pytest.approx(5.38, rel=1e-9)


def test_energy_window_between_samples():
    time, vcc, vdd = _supply_waveforms()
    energy = energy_pj_per_bit(time, {"vdd": (1.2, vdd)}, 2.05e-9, 2.95e-9, bit_rate=5e9)
    assert energy == pytest.approx(1.2 * 15e-3 / 5e9 * 1e12, rel=1e-9)


@pytest.mark.parametrize("case", ["ngspice sign", "window outside", "window reversed", "length",
                                  "no supplies", "nan", "bit rate"])
def test_energy_rejects_bad_input(case):
    time, vcc, vdd = _supply_waveforms()
    supplies = {"vcc": (2.5, vcc), "vdd": (1.2, vdd)}
    start, stop, rate = 1e-9, 3e-9, 10e9
    if case == "ngspice sign":
        supplies["vcc"] = (2.5, -vcc)
    elif case == "window outside":
        stop = 4e-9
    elif case == "window reversed":
        start, stop = stop, start
    elif case == "length":
        supplies["vdd"] = (1.2, vdd[:-1])
    elif case == "no supplies":
        supplies = {}
    elif case == "nan":
        supplies["vdd"] = (1.2, np.where(time > 2e-9, np.nan, vdd))
    elif case == "bit rate":
        rate = 0.0
    with pytest.raises(MeasureError):
        energy_pj_per_bit(time, supplies, start, stop, bit_rate=rate)


# Energy by block group

def _group_case():
    case = json.loads((CASES / "supply_groups.json").read_text())
    time = np.array(case["time"])
    groups = {name: {supply: np.array(values) for supply, values in currents.items()}
              for name, currents in case["groups"].items()}
    totals = {supply: sum((currents[supply] for currents in groups.values() if supply in currents),
                          np.zeros_like(time)) for supply in case["voltages"]}
    supplies = {supply: (voltage, totals[supply]) for supply, voltage in case["voltages"].items()}
    return time, supplies, groups, case["window"], case["expected"]


def test_energy_split_known_answer():
    time, supplies, groups, (start, stop), expected = _group_case()
    split = energy_by_group(time, supplies, groups, start, stop)
    assert split.total_pj_per_bit == pytest.approx(expected["total_pj_per_bit"], rel=1e-9)
    for supply, current in expected["total_ma"].items():
        assert split.total_ma[supply] == pytest.approx(current, rel=1e-9)
        assert split.group_sum_ma[supply] == pytest.approx(current, rel=1e-9)
    for name, currents in expected["currents_ma"].items():
        assert split.groups[name].currents_ma == pytest.approx(currents, rel=1e-9)
        assert split.groups[name].pj_per_bit == pytest.approx(expected["pj_per_bit"][name], rel=1e-9)
    assert sum(share.percent for share in split.groups.values()) == pytest.approx(100, rel=1e-9)
    assert split.mismatch_pct() == pytest.approx(0, abs=1e-9)


def test_energy_split_shows_a_group_left_out():
    time, supplies, groups, (start, stop), _ = _group_case()
    del groups["c"]
    split = energy_by_group(time, supplies, groups, start, stop)
    assert split.group_sum_ma["vdd"] == pytest.approx(2.0, rel=1e-9)
    assert split.mismatch_pct() == pytest.approx(60.0, rel=1e-9)


def test_energy_split_of_a_supply_with_no_current():
    time, supplies, groups, (start, stop), _ = _group_case()
    supplies["vdd"] = (1.2, np.zeros_like(time))
    split = energy_by_group(time, supplies, groups, start, stop)
    assert split.mismatch_pct() == float("inf")


@pytest.mark.parametrize("case", ["unknown supply", "length", "nan", "no groups", "empty group", "window outside"])
def test_energy_split_rejects_bad_input(case):
    time, supplies, groups, (start, stop), _ = _group_case()
    if case == "unknown supply":
        groups["c"] = {"vee": groups["c"]["vdd"]}
    elif case == "length":
        groups["a"]["vdd"] = groups["a"]["vdd"][:-1]
    elif case == "nan":
        groups["b"]["vcc"] = np.where(time > 2e-9, np.nan, groups["b"]["vcc"])
    elif case == "no groups":
        groups = {}
    elif case == "empty group":
        groups["d"] = {}
    elif case == "window outside":
        stop = 5e-9
    with pytest.raises(MeasureError):
        energy_by_group(time, supplies, groups, start, stop)


# Overstress

def test_overstress_counts_every_warning():
    # three Vce, one Vbe and a forward-biased substrate; the saturation note does not count
    assert overstress_count(CASES / "soa_warnings.log") == 5


def test_overstress_clean_log():
    assert overstress_count(CASES / "soa_clean.log") == 0


def test_overstress_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        overstress_count(tmp_path / "run.log")


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("|Vce|=1.69", "|Vce|=?"),
    lambda text: text.replace("substrate juntion is forward biased", "something new"),
    lambda text: text.replace("Circuit:", "Deck:"),
], ids=["empty", "garbled value", "unknown warning", "not ngspice"])
def test_overstress_bad_log_fails(tmp_path, edit):
    path = tmp_path / "run.log"
    path.write_text(edit((CASES / "soa_warnings.log").read_text()))
    with pytest.raises(MeasureError):
        overstress_count(path)


def test_overstress_failed_run_fails():
    with pytest.raises(MeasureError):
        overstress_count(CASES / "soa_failed.log")


# Crossings and flop slack

def _triangle():
    time = np.arange(5) * 100 * PS
    return time, np.array([0.0, 1.0, 0.0, 1.0, 0.0])


@pytest.mark.parametrize("level, edge, expected", [
    (0.5, "rise", [50, 250]),
    (0.5, "fall", [150, 350]),
    (0.5, "both", [50, 150, 250, 350]),
    (0.25, "rise", [25, 225]),
    (0.25, "fall", [175, 375]),
])
def test_crossing_times(level, edge, expected):
    assert crossing_times(*_triangle(), level, edge) == pytest.approx(np.array(expected) * PS)


def test_crossing_rejects_an_unknown_edge():
    with pytest.raises(MeasureError):
        crossing_times(*_triangle(), 0.5, "up")


def test_slack_known_answer():
    slack = setup_hold_slack([250 * PS, 480 * PS], [0, 400 * PS, 800 * PS], 20 * PS, 15 * PS)
    assert slack == pytest.approx((130 * PS, 65 * PS))


def test_slack_ignores_input_order():
    slack = setup_hold_slack([480 * PS, 250 * PS], [800 * PS, 0, 400 * PS], 20 * PS, 15 * PS)
    assert slack == pytest.approx((130 * PS, 65 * PS))


@pytest.mark.parametrize("data, expected", [
    ([390, 480], (-10, 65)),
    ([250, 790], (-10, 375)),
    ([250, 405], (130, -10)),
    ([250, 805], (130, -10)),
], ids=["setup worst first", "setup worst last", "hold worst first", "hold worst last"])
def test_slack_takes_the_worst_edge_in_either_order(data, expected):
    slack = setup_hold_slack(np.array(data) * PS, [400 * PS, 800 * PS], 20 * PS, 15 * PS)
    assert slack == pytest.approx(np.array(expected) * PS, abs=1e-18)


def test_transition_on_the_edge_violates_setup():
    slack = setup_hold_slack([400 * PS, 700 * PS], [400 * PS], 20 * PS, 15 * PS)
    assert slack == pytest.approx((-20 * PS, 285 * PS))


@pytest.mark.parametrize("data, clock", [
    ([], [400 * PS]),
    ([100 * PS], []),
    ([np.nan, 100 * PS], [400 * PS]),
    ([500 * PS, 600 * PS], [400 * PS]),
    ([100 * PS, 200 * PS], [400 * PS]),
], ids=["no data", "no clock", "nan", "data only after", "data only before"])
def test_slack_rejects_input_without_an_answer(data, clock):
    with pytest.raises(MeasureError):
        setup_hold_slack(data, clock, 20 * PS, 15 * PS)


# Sampling phase wander

def test_phase_wander_of_a_known_sinusoid():
    ui = 100e-12
    k = np.arange(200)
    times = 1e-9 + k * ui + ui / 2 + 5e-12 * np.sin(2 * np.pi * k / 37)
    assert phase_wander_ps(times, 1e-9, ui) == pytest.approx(10.0, abs=0.05)


def test_phase_wander_is_not_folded_at_the_bit_boundary():
    ui = 100e-12
    k = np.arange(100)
    # instants near the boundary, 3 ps either side of it
    times = k * ui + np.where(k % 2 == 0, -3e-12, 3e-12)
    assert phase_wander_ps(times, 0.0, ui) == pytest.approx(6.0, abs=0.01)


def test_phase_wander_scales_with_the_ui():
    k = np.arange(50)
    times = k * 200e-12 + 100e-12 + np.where(k % 3 == 0, 8e-12, 0.0)
    assert phase_wander_ps(times, 0.0, 200e-12) == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("times", [[], [1e-9], [1e-9, np.nan]])
def test_phase_wander_needs_usable_instants(times):
    with pytest.raises(MeasureError):
        phase_wander_ps(times, 0.0, 100e-12)
