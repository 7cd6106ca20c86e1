"""The model's rows at one corner, from the lane's parameters."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import budget, cdr, ring
from model.params import LaneParams

TARGET = 2.5e9
REF_CLOCK = 156.25e6
# one count of the band or integral search: the code settles for FA_SETTLE reference cycles,
# the window counts 1024 and two more register and act on the outcome
FA_SETTLE = 64
WINDOW = (FA_SETTLE + 1024 + 2) / REF_CLOCK
INT_SEARCH_WINDOWS = 10
INT_MIDDLE = 512
INT_UPPER = 768
WORD_CLOCK = TARGET / 8
TRIM_STEPS = 6
# TRIM_SETTLE's reset value, the four words from the pins to the count and the
# window already running, which each trial skips
TRIM_SETTLE_WORDS = 160 + 4 + 8
TRIM_SAMPLES = 256
BALANCE_BITS = 256
JTOL_FREQUENCY = 4e6

# The integral search stops within two fa_counter counts of the target, so
# the loop's pull-in starts from that far off, either way, and from phases
# across the UI.
SEARCH_RESIDUAL = 0.002
PULL_IN_PHASES = (-0.5, -0.25, 0.0, 0.25)
PULL_IN_BITS = 40000


@dataclass
class Result:
    rows: dict
    sensitivity_text: str
    loop: cdr.Loop | None
    eye: budget.Eye
    sampling: budget.Sampling | None


@dataclass
class BandSearch:
    band: int
    code: int
    scanned: int       # bands counted at the top code
    searches: int      # binary searches of the integral code


def band_search(table, target=TARGET):
    """The sequencer's BAND state on a tuning table.

    It takes the first band from 0 whose top holds the target. A code there
    above INT_UPPER sends a second search one band up, and the band whose code
    lies nearer INT_MIDDLE is kept, the lower band on a tie.
    """
    for band, (low, high) in enumerate(table.bands):
        if high >= target:
            code = ring.integral_code(target, low, high)
            if code is None:
                raise ValueError(f"band {band} starts at {low / 1e9:.4f} GHz, above the target, "
                                 f"and band {band - 1} stops short of it")
            if code <= INT_UPPER or band == ring.BANDS - 1:
                return BandSearch(band, code, band + 1, 1)
            above = ring.integral_code(target, *table.bands[band + 1])
            if above is not None and abs(above - INT_MIDDLE) < abs(code - INT_MIDDLE):
                return BandSearch(band + 1, above, band + 1, 2)
            return BandSearch(band, code, band + 1, 2)
    raise ValueError(f"no band reaches {target / 1e9} GHz")


def trained_codes(table, target=TARGET):
    """Band and integral code that the sequencer reaches."""
    found = band_search(table, target)
    return found.band, found.code


def ring_rows(table):
    return {
        "ring_low_ghz": table.lowest() / 1e9,
        "ring_high_ghz": table.highest() / 1e9,
        "band_overlap_mhz": table.least_overlap() / 1e6,
        "ring_top_ghz": max(high for _, high in table.bands) / 1e9,
    }


def make_eye(params, pulse=None):
    if pulse is None:
        return budget.diamond_eye(params.eye_ua, params.ipp)
    time, values = pulse
    return budget.pulse_eye(time, values, params.ipp, params.crossing)


def make_loop(params, eye):
    band, code = trained_codes(params.table)
    low, high = params.table.bands[band]
    sampling = budget.Sampling(params.noise_rms, params.dac_step, params.random_jitter_rms, 0.0)
    width = budget.loop_width(eye, sampling)
    if width <= 0:
        raise ValueError(f"the eye's open width {eye.open_width() * 1e12:.1f} ps leaves the loop nothing")
    timing_noise = math.hypot(params.random_jitter_rms, params.noise_rms / eye.slope)
    return cdr.Loop(low, (high - low) / (ring.INT_CODES - 1), code, params.prop_step, params.prop_latency,
                    timing_noise, width)


def lock_time(params, loop, trim_settle_words=TRIM_SETTLE_WORDS):
    """Training from reset to lock, s, by step: band search, integral search, trim, centring, pull-in."""
    search = band_search(params.table)
    steps = {
        "band": search.scanned * WINDOW,
        "integral": search.searches * INT_SEARCH_WINDOWS * WINDOW,
        "trim": TRIM_STEPS * (trim_settle_words + TRIM_SAMPLES / cdr.WORD_BITS) / WORD_CLOCK,
    }
    # the balance and centring loops step the DAC once a window, from the dark trim to the crossing
    steps["centre"] = math.ceil(params.crossing / params.dac_step) * BALANCE_BITS * loop.ui
    offset = SEARCH_RESIDUAL * TARGET / loop.integral_step if loop.integral_step else 0
    codes = [int(round(loop.int_code - offset)), int(round(loop.int_code + offset))]
    steps["pull_in"] = cdr.pull_in(loop, codes, [phase * loop.ui for phase in PULL_IN_PHASES], PULL_IN_BITS)
    return steps


def evaluate(params, pulse=None):
    table = params.table
    eye = make_eye(params, pulse)
    try:
        trained_codes(table)
    except ValueError as error:
        return without_lock(table, eye, error)
    loop = make_loop(params, eye)
    dither = cdr.dither(loop)
    jtol = float(cdr.jitter_tolerance(loop, JTOL_FREQUENCY)[0])
    steps = lock_time(params, loop)
    sampling = budget.Sampling(params.noise_rms, params.dac_step, params.random_jitter_rms, dither)
    sensitivity, text = budget.sensitivity(eye, sampling)
    timing = budget.timing_budget(eye, sampling)
    voltage = budget.voltage_budget(eye, sampling)

    rows = ring_rows(table)
    rows.update({
        "jtol_uipp": jtol,
        "lock_time_us": sum(steps.values()) * 1e6,
        "sensitivity_uapp": sensitivity * 1e6,
        "dither_ps": dither * 1e12,
        "prop_step_pct": params.prop_step * 100,
        "prop_latency_ps": params.prop_latency * 1e12,
        "dac_step_ua": params.dac_step * 1e6,
        "train_band": trained_codes(table)[0],
        "train_int_code": loop.int_code,
        "int_step_khz": loop.integral_step / 1e3,
        "timing_noise_ps": loop.timing_noise * 1e12,
        "loop_width_ps": loop.open_width * 1e12,
    })
    rows.update({f"lock_{name}_us": value * 1e6 for name, value in steps.items()})
    rows.update({f"budget_{name}_ps": value * 1e12 for name, value in timing.items()})
    rows.update({f"budget_{name}_ua": value * 1e6 for name, value in voltage.items()})
    return Result(rows, text, loop, eye, sampling)


def without_lock(table, eye, error):
    """Rows of a corner where training cannot end on the target.

    The sequencer then ends in FAIL and the lane never carries data, so it
    tolerates no jitter. Lock time and sensitivity have no value there and
    are left out, so their rows read as not measured at this corner.
    """
    rows = ring_rows(table)
    rows["jtol_uipp"] = 0.0
    text = f"no lock, because {error}; the sequencer ends in FAIL, so no lock time or sensitivity"
    return Result(rows, text, None, eye, None)


def rows(params, pulse=None):
    """Every figure the model bench prints at a corner, in the rows' units.

    pulse is (time, values): the TIA output's response to one bit at
    params.ipp with the dark response removed, over about a UI before and
    ten after, as the front-end pattern run gives it. Without it the eye is
    a diamond of params.eye_ua.
    """
    return evaluate(params, pulse).rows


# params.json: the lane's parameters, the loop and the rows of one model run

def params_dict(params):
    out = {}
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        out[field.name] = [list(band) for band in value.bands] if field.name == "table" else value
    return out


def write_params(folder, params, result, run):
    """Write params.json for the plots; `run` names the bench and corner for their titles."""
    path = Path(folder) / "params.json"
    content = {
        "run": run,
        "params": params_dict(params),
        "loop": dataclasses.asdict(result.loop) if result.loop else None,
        "eye": {"offsets": result.eye.offsets.tolist(), "one_side": result.eye.one_side.tolist(),
                "zero_side": result.eye.zero_side.tolist(), "slope": result.eye.slope, "ipp": result.eye.ipp,
                "source": result.eye.source},
        "sampling": dataclasses.asdict(result.sampling) if result.sampling else None,
        "rows": result.rows,
        "sensitivity": result.sensitivity_text,
    }
    path.write_text(json.dumps(content, indent=1, default=float) + "\n")
    return path


def _read(path):
    try:
        content = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not isinstance(content, dict):
        raise ValueError(f"{path} does not hold an object")
    return content


def load_params(path):
    content = _read(path)
    try:
        fields = dict(content["params"])
        fields["table"] = ring.TuningTable(fields["table"])
        return LaneParams(**fields)
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} has no complete lane parameters: {error}") from error


def load_loop(path):
    """The loop and the run's name from a params.json."""
    content = _read(path)
    try:
        return cdr.Loop(**content["loop"]), str(content["run"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} has no complete loop: {error}") from error


def load_eye(path):
    """The eye, the sampling and the run's name from a params.json.

    The eye is either the arrays a model run writes, or eye_ua, ipp and isi
    for a diamond eye.
    """
    content = _read(path)
    try:
        found = dict(content["eye"])
        if "offsets" in found:
            arrays = {name: np.asarray(found.pop(name), dtype=float) for name in ("offsets", "one_side", "zero_side")}
            if not arrays["offsets"].shape == arrays["one_side"].shape == arrays["zero_side"].shape:
                raise ValueError(f"{path} has eye arrays of unequal length")
            eye = budget.Eye(**arrays, **found)
        else:
            eye = budget.diamond_eye(found["eye_ua"], found["ipp"], found["isi"])
        return eye, budget.Sampling(**content["sampling"]), str(content["run"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} has no complete eye and sampling: {error}") from error
