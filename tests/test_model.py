import dataclasses
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import budget, cdr, lane_model, ring
from model.params import LaneParams

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "lane_typ_model.json"
UI = 100e-12
IPP = 50e-6


def make_loop(**changes):
    """A loop near the typical one, trained to 2.5 GHz exactly at code 666."""
    fields = dict(band_low=2.5e9 - 150e3 * 666, integral_step=150e3, int_code=666, prop_step=0.00141,
                  prop_latency=53e-12, timing_noise=1.4e-12, open_width=60e-12)
    fields.update(changes)
    return cdr.Loop(**fields)


def stepped_table(top_band=15, overlap_band=None):
    """Bands 60 MHz wide every 30 MHz from 2.25 GHz, one narrower overlap, one band reaching highest."""
    bands = []
    for band in range(ring.BANDS):
        low = 2.25e9 + 30e6 * band
        bands.append([low, low + 60e6])
    if overlap_band is not None:
        bands[overlap_band + 1][0] += 18e6
    bands[top_band][1] += 40e6
    return ring.TuningTable(bands)


def make_params(table=None, **changes):
    fields = dict(corner="typ", table=table or stepped_table(), dac_step=1.5e-6, dark_threshold=4e-6, ipp=IPP,
                  crossing=25e-6, eye_ua=40e-6, prop_step=0.00141, prop_latency=53e-12,
                  noise_rms=1.2e-6, random_jitter_rms=1e-12)
    fields.update(changes)
    return LaneParams(**fields)


def trapezoid_pulse(shift=0.0, scale=0.05):
    """One bit with 50 ps linear edges centred on its boundaries, in volts, no other ISI."""
    time = np.arange(-300e-12, 1000e-12, 1e-12) + shift
    t = np.abs(time - shift)
    values = scale * np.clip((75e-12 - t) / 50e-12, 0, 1)
    return time, values


# proportional path

def test_prop_weights_cover_one_ring_period_after_the_latency():
    even, odd = cdr.prop_weights(make_loop(prop_latency=0.0))
    assert even[:4].tolist() == [1, 1, 1, 1] and odd[:4].tolist() == [1, 1, 1, 1]
    assert even.sum() + odd.sum() == pytest.approx(8)

    even, odd = cdr.prop_weights(make_loop(prop_latency=53e-12))
    assert even[0] == 0 and odd[0] == pytest.approx(0.94)
    assert even.sum() + odd.sum() == pytest.approx(8)

    even, odd = cdr.prop_weights(make_loop(prop_latency=125e-12))
    assert even[:2].tolist() == [0, 0.5] and odd[:2].tolist() == [0, 1]
    assert even.sum() + odd.sum() == pytest.approx(8)


def test_a_loop_without_paths_cannot_track_a_frequency_offset():
    offset = 1e-3
    loop = make_loop(band_low=2.5e9 * (1 + offset), integral_step=0.0, int_code=0, prop_step=0.0)
    trace = cdr.run(loop, 4000)
    assert trace.errors[0] > 1000
    # a fast ring samples earlier every bit
    assert trace.drift[-1, 0] == pytest.approx(-3999 * offset / (1 + offset) * UI, rel=0.01)


def test_the_proportional_path_holds_a_frequency_offset_with_the_expected_votes():
    offset, step = 1e-3, 0.00141
    loop = make_loop(band_low=2.5e9 * (1 + offset), integral_step=0.0, int_code=0, prop_step=step)
    trace = cdr.run(loop, 12000, 2000)
    assert trace.errors[0] == 0
    # each vote is held for four bits, so four times the mean vote cancels the offset
    expected = -offset / (1 + offset) / (4 * step)
    assert trace.votes[2000:, 0].mean() == pytest.approx(expected, rel=0.1)


def test_the_integral_path_takes_out_a_frequency_offset():
    loop = make_loop()
    fast = 2.5e6
    start = loop.int_code + round(fast / loop.integral_step)
    trace = cdr.run(loop, 24000, 2000, start_code=start)
    assert trace.errors[0] == 0
    assert abs(trace.int_code[-50:, 0].mean() - loop.int_code) < 2.5
    assert trace.int_code[:, 0].min() >= loop.int_code - 3

    slow = cdr.run(loop, 24000, start_code=loop.int_code - round(fast / loop.integral_step))
    assert abs(slow.int_code[-50:, 0].mean() - loop.int_code) < 2.5


def test_the_integral_code_reaches_the_ring_eight_words_late():
    loop = make_loop(band_low=2.5e9 * 1.001, integral_step=150e3, int_code=500)
    late = cdr.run(loop, 3200).int_code[:, 0]
    prompt = cdr.run(make_loop(band_low=2.5e9 * 1.001, integral_step=150e3, int_code=500,
                               int_latency_words=0), 3200).int_code[:, 0]
    first_late = np.argmax(late != 500)
    first_prompt = np.argmax(prompt != 500)
    assert late[first_late] == 499 and prompt[first_prompt] == 499
    assert first_late - first_prompt == 8


def test_the_integral_code_saturates_at_zero():
    loop = make_loop(band_low=2.5e9 * 1.002, integral_step=150e3, int_code=2)
    codes = cdr.run(loop, 6400).int_code[:, 0]
    assert codes.min() == 0 and codes[-1] == 0


# loop figures

def test_dither_grows_with_the_proportional_step():
    small = cdr.dither(make_loop(prop_step=0.0005))
    large = cdr.dither(make_loop(prop_step=0.004))
    assert 0 < small < large


def test_jitter_tolerance_grows_with_the_proportional_step():
    small = cdr.jitter_tolerance(make_loop(prop_step=0.0007), 4e6)[0]
    large = cdr.jitter_tolerance(make_loop(prop_step=0.0028), 4e6)[0]
    assert small < large


def test_jitter_tolerance_of_a_fixed_clock_is_the_open_width():
    loop = make_loop(band_low=2.5e9, integral_step=0.0, int_code=0, prop_step=0.0, timing_noise=0.0,
                     open_width=50e-12)
    assert cdr.jitter_tolerance(loop, [40e6, 10e6]) == pytest.approx([0.5, 0.5], abs=0.01)


def test_jitter_tolerance_reports_the_cap_when_it_passes_there():
    loop = make_loop()
    assert cdr.jitter_tolerance(loop, 0.1e6, cap=1.0)[0] == 1.0


def test_pull_in_is_the_worst_start_in_either_order():
    loop = make_loop()
    codes = [loop.int_code - 33, loop.int_code + 33]
    phases = [-50e-12, 0.0]
    forward = cdr.pull_in(loop, codes, phases, 40000)
    backward = cdr.pull_in(loop, codes[::-1], phases[::-1], 40000)
    assert forward == backward
    assert forward > cdr.pull_in(loop, [loop.int_code], [0.0], 40000)


def test_pull_in_fails_when_the_loop_cannot_lock():
    loop = make_loop(band_low=2.5e9 * 1.001, integral_step=0.0, int_code=0, prop_step=0.0)
    with pytest.raises(ValueError, match="not locked"):
        cdr.pull_in(loop, [0], [0.0], 4000)


# ring table rows

@pytest.mark.parametrize("top_band", [14, 15])
def test_ring_rows_from_a_hand_made_table(top_band):
    found = lane_model.ring_rows(stepped_table(top_band=top_band, overlap_band=7))
    assert found["ring_low_ghz"] == pytest.approx(2.25)
    assert found["band_overlap_mhz"] == pytest.approx(12)
    assert found["ring_top_ghz"] == pytest.approx(2.25 + 0.03 * top_band + 0.1)
    assert found["ring_high_ghz"] == pytest.approx(2.76 + (0.04 if top_band == 15 else 0))


@pytest.mark.parametrize("overlap_band", [3, 11])
def test_least_overlap_in_either_place(overlap_band):
    assert lane_model.ring_rows(stepped_table(overlap_band=overlap_band))["band_overlap_mhz"] == pytest.approx(12)


def test_training_takes_the_first_band_that_reaches_the_target():
    # bands 7 and 8 both hold 2.5 GHz
    band, code = lane_model.trained_codes(stepped_table())
    assert band == 7
    assert code == round((2.5e9 - 2.46e9) / 60e6 * 1023)


def shifted_table(top_code, spacing):
    """Bands 100 MHz wide, `spacing` apart, band 6 holding 2.5 GHz at top_code."""
    base = 2.5e9 - 100e6 * top_code / 1023 - 6 * spacing
    return ring.TuningTable([[base + spacing * band, base + spacing * band + 100e6] for band in range(ring.BANDS)])


def test_a_code_high_in_its_band_moves_up_when_the_band_above_is_nearer_the_middle():
    # band 6 at code 1000, band 7 at 1000 - 60 / 100 * 1023 = 386
    found = lane_model.band_search(shifted_table(1000, 60e6))
    assert (found.band, found.searches, found.scanned) == (7, 2, 7)
    assert found.code == round(1000 - 0.6 * 1023)


def test_a_code_high_in_its_band_stays_when_the_band_above_is_further_from_the_middle():
    # band 6 at code 800 (288 from the middle), band 7 at 800 - 716 = 84 (428)
    found = lane_model.band_search(shifted_table(800, 70e6))
    assert (found.band, found.code, found.searches) == (6, 800, 2)


def test_a_code_high_in_its_band_stays_when_the_band_above_starts_above_the_target():
    found = lane_model.band_search(shifted_table(1000, 105e6))
    assert (found.band, found.code, found.searches) == (6, 1000, 2)


def test_a_code_at_three_quarters_takes_one_search():
    found = lane_model.band_search(shifted_table(768, 60e6))
    assert (found.band, found.code, found.searches) == (6, 768, 1)


def test_the_second_search_adds_to_the_lock_time():
    one = lane_model.lock_time(make_params(table=shifted_table(700, 60e6)), make_loop())
    two = lane_model.lock_time(make_params(table=shifted_table(1000, 60e6)), make_loop())
    assert one["integral"] == pytest.approx(10 * 1090 / 156.25e6)
    assert two["integral"] == pytest.approx(2 * one["integral"])
    assert one["band"] == two["band"] == pytest.approx(7 * 1090 / 156.25e6)


def test_training_fails_when_no_band_reaches_the_target():
    low = ring.TuningTable([[2.0e9 + 10e6 * b, 2.05e9 + 10e6 * b] for b in range(ring.BANDS)])
    with pytest.raises(ValueError, match="no band"):
        lane_model.trained_codes(low)


# eye, budget and sensitivity

def test_sensitivity_of_a_diamond_eye_with_noise_alone():
    eye = budget.diamond_eye(40e-6, IPP)
    quiet = budget.Sampling(1e-6, 0.0, 0.0, 0.0, phase_spacing=0.0, aperture=0.0)
    found, text = budget.sensitivity(eye, quiet)
    # the worse side is 20 uA of 50 uApp, so Q * noise needs 7.03 * 1 uA * 50 / 20
    assert found == pytest.approx(budget.Q_TARGET * 1e-6 * IPP / 20e-6, rel=1e-6)
    assert "1.00 uA rms input noise" in text
    doubled, _ = budget.sensitivity(eye, budget.Sampling(2e-6, 0.0, 0.0, 0.0, phase_spacing=0.0, aperture=0.0))
    assert doubled == pytest.approx(2 * found, rel=1e-6)


def test_sensitivity_rises_with_noise_offset_and_jitter():
    eye = budget.diamond_eye(40e-6, IPP)
    base = budget.sensitivity(eye, budget.Sampling(1e-6, 1e-6, 1e-12, 8e-12))[0]
    for changed in (budget.Sampling(1.5e-6, 1e-6, 1e-12, 8e-12), budget.Sampling(1e-6, 2e-6, 1e-12, 8e-12),
                    budget.Sampling(1e-6, 1e-6, 3e-12, 8e-12), budget.Sampling(1e-6, 1e-6, 1e-12, 20e-12)):
        assert budget.sensitivity(eye, changed)[0] > base


def test_sensitivity_fails_when_the_eye_is_shut_at_the_sampling_point():
    eye = budget.diamond_eye(40e-6, IPP)
    with pytest.raises(ValueError, match="closes"):
        budget.sensitivity(eye, budget.Sampling(1e-6, 0.0, 1e-12, 80e-12))


@pytest.mark.parametrize("shift", [0.0, 37e-12])
def test_pulse_eye_of_a_trapezoid(shift):
    time, values = trapezoid_pulse(shift)
    eye = budget.pulse_eye(time, values, IPP, 15e-6)
    one, zero = eye.sides(0.0)
    assert one == pytest.approx(35e-6, rel=0.01)
    assert zero == pytest.approx(15e-6, rel=0.01)
    assert eye.slope == pytest.approx(1e6, rel=0.02)
    # the zero side shuts where a neighbour's edge reaches 15 uA, 40 ps either side
    assert eye.open_width() == pytest.approx(80e-12, abs=0.6e-12)


def test_pulse_eye_rejects_bad_pulses():
    time, values = trapezoid_pulse()
    with pytest.raises(ValueError):
        budget.pulse_eye(time, -values, IPP, 25e-6)
    with pytest.raises(ValueError):
        budget.pulse_eye(time[:300], values[:300], IPP, 25e-6)
    with pytest.raises(ValueError):
        budget.pulse_eye(time, values[:-1], IPP, 25e-6)
    with pytest.raises(ValueError):
        budget.pulse_eye(time, values, IPP, 60e-6)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def asymmetric_eye(mirror):
    offsets = np.linspace(-UI / 2, UI / 2, 401)
    closing = np.where(offsets > 0, 0.8e6, 0.4e6)
    side = 20e-6 - closing * np.abs(offsets)
    if mirror:
        side = side[::-1]
    return budget.Eye(offsets, side, side + 5e-6, 0.5e6, IPP, "a test eye")


@pytest.mark.parametrize("mirror", [False, True])
def test_budget_takes_the_worse_direction_and_side(mirror):
    eye = asymmetric_eye(mirror)
    sampling = budget.Sampling(1e-6, 0.0, 0.0, 10e-12, phase_spacing=0.0, aperture=0.0)
    items = budget.voltage_budget(eye, sampling)
    # 5 ps toward the steep side closes the lower side by 4 uA
    assert items["side"] == pytest.approx(20e-6)
    assert items["timing"] == pytest.approx(4e-6, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_error_rate_of_a_flat_eye_takes_the_worse_threshold_offset(swap):
    offsets = np.linspace(-UI / 2, UI / 2, 11)
    low, high = np.full(11, 10e-6), np.full(11, 14e-6)
    eye = budget.Eye(offsets, high if swap else low, low if swap else high, 1e6, IPP, "flat")
    sampling = budget.Sampling(1e-6, 2e-6, 0.0, 0.0)
    # the offset toward the 10 uA side leaves 8 and 16 noise sigmas
    assert budget.error_rate(eye, sampling, [0.0])[0] == pytest.approx(0.5 * (q(8) + q(16)), rel=1e-6)
    assert budget.error_rate(eye, sampling, [0.0], scale=0.5)[0] == pytest.approx(0.5 * (q(3) + q(9)), rel=1e-6)


def test_error_rate_rises_away_from_the_lock_point_and_with_jitter():
    eye = budget.diamond_eye(40e-6, IPP)
    quiet = budget.Sampling(1e-6, 0.0, 0.5e-12, 0.0)
    rates = budget.error_rate(eye, quiet, [-20e-12, 0.0, 20e-12])
    assert rates[1] < rates[0] and rates[1] < rates[2]
    noisy = budget.Sampling(1e-6, 0.0, 3e-12, 10e-12)
    assert budget.error_rate(eye, noisy, [20e-12])[0] > rates[2]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_side_in_either_order(swap):
    offsets = np.linspace(-UI / 2, UI / 2, 11)
    low, high = np.full(11, 10e-6), np.full(11, 30e-6)
    eye = budget.Eye(offsets, high if swap else low, low if swap else high, 1e6, IPP, "flat")
    assert eye.worst_side(0.0) == pytest.approx(10e-6)


def test_timing_budget_adds_up_to_a_ui():
    eye = budget.diamond_eye(40e-6, IPP)
    items = budget.timing_budget(eye, budget.Sampling(1e-6, 1e-6, 1e-12, 8e-12))
    assert items["isi"] == pytest.approx(25e-12)
    assert items["rj"] == pytest.approx(2 * 7.03e-12)
    assert sum(items.values()) == pytest.approx(UI)


# rows and the params file

@pytest.fixture(scope="module")
def typical_rows():
    return lane_model.evaluate(make_params())


def test_rows_at_a_corner(typical_rows):
    found = typical_rows.rows
    for name in ("ring_low_ghz", "ring_high_ghz", "band_overlap_mhz", "ring_top_ghz", "jtol_uipp",
                 "lock_time_us", "sensitivity_uapp", "dither_ps", "prop_step_pct", "prop_latency_ps",
                 "dac_step_ua", "budget_margin_ps", "budget_margin_ua"):
        assert math.isfinite(found[name]), name
    assert found["prop_step_pct"] == pytest.approx(0.141)
    assert found["dac_step_ua"] == pytest.approx(1.5)
    # band 7 is the eighth fa_counter window, then ten for the integral search
    assert found["lock_band_us"] == pytest.approx(8 * 1090 / 156.25)
    assert found["lock_integral_us"] == pytest.approx(10 * 1090 / 156.25)
    # nine trim steps of 64 settling and 8 sampling words at 312.5 MHz
    assert found["lock_trim_us"] == pytest.approx(6 * 180 / 312.5)
    # 25 uA of crossing is 17 steps of 1.5 uA, one 256-bit window each
    assert found["lock_centre_us"] == pytest.approx(17 * 256 * 1e-4)
    assert found["lock_time_us"] > found["lock_band_us"] + found["lock_integral_us"]
    assert "1.20 uA rms input noise" in typical_rows.sensitivity_text


def test_rows_with_a_pulse_response():
    found = lane_model.rows(make_params(crossing=15e-6), pulse=trapezoid_pulse())
    assert found["budget_eye_ua"] == pytest.approx(50, rel=0.01)
    assert found["budget_isi_ps"] == pytest.approx(20, abs=0.6)


def gap_table():
    """Bands 40 MHz wide every 50 MHz from 2.1 GHz, so 2.5 GHz falls between bands 7 and 8."""
    return ring.TuningTable([[2.1e9 + 50e6 * b + 5e6, 2.1e9 + 50e6 * b + 45e6] for b in range(ring.BANDS)])


def test_a_band_gap_at_the_target_fails_training():
    with pytest.raises(ValueError, match="band 8 starts at 2.5050 GHz"):
        lane_model.trained_codes(gap_table())


@pytest.mark.parametrize("table", [
    gap_table(),
    ring.TuningTable([[2.0e9 + 10e6 * b, 2.05e9 + 10e6 * b] for b in range(ring.BANDS)]),
], ids=["gap", "short"])
def test_rows_without_lock(table):
    params = make_params(table=table, prop_step=math.nan, prop_latency=math.nan)
    result = lane_model.evaluate(params)
    assert result.loop is None
    assert result.rows["jtol_uipp"] == 0.0
    assert "lock_time_us" not in result.rows and "sensitivity_uapp" not in result.rows
    assert result.rows["ring_low_ghz"] == pytest.approx(table.lowest() / 1e9)
    assert "no lock" in result.sensitivity_text


def test_gap_rows_give_a_negative_overlap():
    found = lane_model.rows(make_params(table=gap_table(), prop_step=math.nan, prop_latency=math.nan))
    assert found["band_overlap_mhz"] == pytest.approx(-10)


def test_params_file_without_lock_has_no_loop(tmp_path):
    params = make_params(table=gap_table(), prop_step=math.nan, prop_latency=math.nan)
    path = lane_model.write_params(tmp_path, params, lane_model.evaluate(params), "model bench, typ")
    assert lane_model.load_params(path).table.bands == params.table.bands
    with pytest.raises(ValueError, match="no complete loop"):
        lane_model.load_loop(path)


def test_params_file_round_trip(tmp_path, typical_rows):
    params = make_params()
    path = lane_model.write_params(tmp_path, params, typical_rows, "model bench, typ")
    loaded = lane_model.load_params(path)
    assert loaded.table.bands == params.table.bands
    assert dataclasses.replace(loaded, table=params.table) == params
    loop, run = lane_model.load_loop(path)
    assert loop == typical_rows.loop and run == "model bench, typ"
    assert json.loads(path.read_text())["rows"]["jtol_uipp"] == typical_rows.rows["jtol_uipp"]
    eye, sampling, _ = lane_model.load_eye(path)
    assert eye.height() == pytest.approx(typical_rows.eye.height())
    assert sampling == typical_rows.sampling


def test_missing_or_garbled_params_fail(tmp_path):
    with pytest.raises(ValueError):
        lane_model.load_params(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"params": {"corner": "typ", ')
    with pytest.raises(ValueError):
        lane_model.load_params(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"run": "x", "loop": {"band_low": 2.4e9}}))
    with pytest.raises(ValueError):
        lane_model.load_loop(partial)
    with pytest.raises(ValueError):
        lane_model.load_params(partial)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"params": lane_model.params_dict(make_params()) | {"table": [[2e9, 3e9]] * 15}}))
    with pytest.raises(ValueError):
        lane_model.load_params(short)


@pytest.mark.parametrize("change", [dict(prop_step=-0.001), dict(open_width=0.0), dict(int_code=1024),
                                    dict(band_low=0.0), dict(timing_noise=-1e-12)])
def test_a_bad_loop_fails(change):
    with pytest.raises(ValueError):
        make_loop(**change)


def test_the_typical_case_reads_as_a_loop():
    loop, run = lane_model.load_loop(TYPICAL)
    assert loop.int_code == 728 and "typ" in run
    assert loop.frequency(loop.int_code) == pytest.approx(2.5e9, rel=1e-4)


# plot

def _plot(*args, script="plot_jtol.py"):
    spec = importlib.util.spec_from_file_location(script[:-3], ROOT / "scripts" / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        module.main([str(arg) for arg in args])
    except SystemExit as stop:
        return 0 if stop.code in (None, 0) else 1
    return 0


def test_jitter_tolerance_plot(tmp_path):
    out = tmp_path / "jtol.png"
    assert _plot(TYPICAL, "--low", 10e6, "--high", 40e6, "--points", 2, "--out", out) == 0
    assert out.stat().st_size > 10000


def test_bathtub_plot(tmp_path):
    out = tmp_path / "bathtub.png"
    assert _plot(TYPICAL, "--out", out, script="plot_bathtub.py") == 0
    assert out.stat().st_size > 10000


def test_bathtub_plot_fails_without_an_eye(tmp_path):
    content = json.loads(TYPICAL.read_text())
    del content["eye"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps(content))
    assert _plot(partial, "--out", tmp_path / "x.png", script="plot_bathtub.py") == 1
    assert not (tmp_path / "x.png").exists()


def test_jitter_tolerance_plot_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("not json")
    assert _plot(garbled, "--out", tmp_path / "x.png") == 1
    assert not (tmp_path / "x.png").exists()
