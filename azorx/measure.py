"""Lane measurements: bit check, eye, margins, energy and its split, overstress and flop slack."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from azorx.prbs import PREAMBLE, PRBS7_PERIOD


class MeasureError(ValueError):
    pass


class BitCheck(NamedTuple):
    bit_errors: int
    bits_checked: int
    latency: int


class Eye(NamedTuple):
    height_mv: float
    phase: float


class Margins(NamedTuple):
    one_mv: float
    zero_mv: float


class Slack(NamedTuple):
    setup: float
    hold: float


# Bit comparison

def compare_bits(sent, received, preamble_length=len(PREAMBLE), min_bits=PRBS7_PERIOD,
                 max_error_fraction=0.25):
    """Align the received stream to the sent one and count errors after the preamble.

    The latency is the index in `received` where sent[0] would sit, and every
    latency with at least min_bits of the payload in view is tried. The one
    with the most agreements less disagreements wins. Its error fraction must
    stay under max_error_fraction: a wrong alignment of PRBS7 agrees on about
    half the bits, so anything near that is no alignment at all.
    """
    sent = _binary(sent, "sent")
    received = _binary(received, "received")
    payload = len(sent) - preamble_length
    if payload < min_bits:
        raise MeasureError(f"sent sequence has {payload} payload bits, fewer than {min_bits}")
    if len(received) < min_bits:
        raise MeasureError(f"received {len(received)} bits, fewer than {min_bits}")

    best = None
    for latency in range(-len(sent) + 1, len(received)):
        first = max(preamble_length, -latency)
        last = min(len(sent), len(received) - latency)
        checked = last - first
        if checked < min_bits:
            continue
        errors = int(np.count_nonzero(sent[first:last] != received[first + latency:last + latency]))
        score = checked - 2 * errors
        if best is None or score > best[0]:
            best = (score, errors, checked, latency)

    if best is None:
        raise MeasureError(f"no latency puts {min_bits} payload bits in view")
    _, errors, checked, latency = best
    if errors >= max_error_fraction * checked:
        raise MeasureError(
            f"no alignment better than chance: best has {errors} errors in {checked} bits")
    return BitCheck(errors, checked, latency)


# Eye and sampling margins

def eye_height_mv(time, volts, sent, ui, first_bit_time, phases=100):
    """Inner eye height of a differential waveform folded at the UI.

    Bit k occupies [first_bit_time + k*ui, first_bit_time + (k+1)*ui). At each
    phase the opening is the lowest '1' less the highest '0', over every bit
    wholly inside the waveform. Returns the best opening in mV and its phase
    in seconds from the start of the bit. A closed eye comes out negative.
    """
    time, volts = _waveform(time, volts)
    sent = _binary(sent, "sent")
    if ui <= 0:
        raise MeasureError(f"UI must be positive, got {ui}")

    starts = first_bit_time + np.arange(len(sent)) * ui
    inside = (starts >= time[0]) & (starts + ui <= time[-1])
    bits = sent[inside]
    if bits.size == 0 or bits.min() == bits.max():
        raise MeasureError("waveform holds no ones and zeros of the sent bits")

    offsets = np.arange(phases) * ui / phases
    samples = np.interp(starts[inside][:, None] + offsets[None, :], time, volts)
    openings = samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)
    best = int(np.argmax(openings))
    return Eye(1e3 * float(openings[best]), float(offsets[best]))


def sampling_margins_mv(time, volts, sent, ui, first_bit_time, sample_times, threshold=0.0):
    """One-side and zero-side margins at given sampling instants.

    Each instant samples the bit whose interval holds it. The one-side margin
    is the lowest '1' above the threshold and the zero-side margin is the
    threshold above the highest '0'. Either is negative where a bit is wrong.
    """
    time, volts = _waveform(time, volts)
    sent = _binary(sent, "sent")
    sample_times = np.asarray(sample_times, dtype=float)
    if ui <= 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    if sample_times.size == 0 or not np.all(np.isfinite(sample_times)):
        raise MeasureError("no usable sampling instants")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("sampling instant outside the waveform")

    index = np.floor((sample_times - first_bit_time) / ui).astype(int)
    if index.min() < 0 or index.max() >= len(sent):
        raise MeasureError("sampling instant outside the sent bits")
    bits = sent[index]
    if bits.min() == bits.max():
        raise MeasureError("sampling instants see only one bit value")

    values = np.interp(sample_times, time, volts) - threshold
    return Margins(1e3 * float(values[bits == 1].min()), 1e3 * float(-values[bits == 0].max()))


def phase_wander_ps(sample_times, first_bit_time, ui):
    """Peak-to-peak wander of the sampling instants against the bit grid, in ps.

    Each instant's phase is taken modulo the UI about the instants' mean
    phase, so a phase that wanders across a bit boundary is not folded.
    """
    sample_times = _finite(sample_times, "sampling instants")
    if ui <= 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    if sample_times.size < 2:
        raise MeasureError("need at least two sampling instants")
    angle = 2 * np.pi * (sample_times - first_bit_time) / ui
    centre = np.angle(np.mean(np.exp(1j * angle)))
    offset = np.angle(np.exp(1j * (angle - centre)))
    return 1e12 * float(offset.max() - offset.min()) * ui / (2 * np.pi)


# Energy

def energy_pj_per_bit(time, supplies, start, stop, bit_rate=10e9):
    """Supply energy per bit over [start, stop].

    supplies maps a name to (voltage, current delivered), the current as an
    array over time, positive when the supply delivers it. Note that ngspice
    reports a voltage source's branch current the other way round, so negate
    i(vcc) before passing it. Mean currents are time-weighted because
    transient steps are not uniform.
    """
    time = _time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform")
    if bit_rate <= 0:
        raise MeasureError(f"bit rate must be positive, got {bit_rate}")
    if not supplies:
        raise MeasureError("no supplies")

    power = 0.0
    for name, (voltage, current) in supplies.items():
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasureError(f"{name}: current does not match the time axis")
        mean = _window_mean(time, current, start, stop)
        if mean < 0:
            raise MeasureError(f"{name}: mean delivered current {mean:.4g} A is negative")
        power += voltage * mean
    return 1e12 * power / bit_rate


class GroupEnergy(NamedTuple):
    currents_ma: dict    # supply name to mean current, mA
    pj_per_bit: float
    percent: float       # of the supplies' total energy


class EnergySplit(NamedTuple):
    groups: dict         # group name to GroupEnergy
    group_sum_ma: dict   # supply name to the groups' summed mean current, mA
    total_ma: dict       # supply name to the supply's own mean current, mA
    total_pj_per_bit: float

    def mismatch_pct(self):
        """The largest difference between a supply's groups and its total, in percent of the total."""
        worst = 0.0
        for name, total in self.total_ma.items():
            difference = abs(self.group_sum_ma[name] - total)
            if difference:
                worst = max(worst, 100 * difference / abs(total) if total else float("inf"))
        return worst


def energy_by_group(time, supplies, groups, start, stop, bit_rate=10e9):
    """Each block group's mean supply currents over [start, stop], its energy per bit and its share.

    supplies maps a supply's name to (voltage, total current delivered), as
    energy_pj_per_bit takes them, and groups maps a group's name to
    {supply name: current delivered to that group}. A group's share is of
    the supplies' total energy. The groups' summed currents come back beside
    each supply's own, because nothing here forces them to agree: a block
    left out of every group shows up as a difference.
    """
    total = energy_pj_per_bit(time, supplies, start, stop, bit_rate)
    time = _time(time)
    if not groups:
        raise MeasureError("no block groups")
    found = {}
    sums = {name: 0.0 for name in supplies}
    for group, currents in groups.items():
        if not currents:
            raise MeasureError(f"{group}: draws from no supply")
        means = {}
        power = 0.0
        for name, current in currents.items():
            if name not in supplies:
                raise MeasureError(f"{group}: no supply named {name}")
            current = np.asarray(current, dtype=float)
            if current.shape != time.shape or not np.all(np.isfinite(current)):
                raise MeasureError(f"{group}: {name} current does not match the time axis")
            mean = _window_mean(time, current, start, stop)
            means[name] = 1e3 * mean
            sums[name] += 1e3 * mean
            power += supplies[name][0] * mean
        energy = 1e12 * power / bit_rate
        found[group] = GroupEnergy(means, energy, 100 * energy / total)
    totals = {name: 1e3 * _window_mean(time, np.asarray(current, dtype=float), start, stop)
              for name, (_, current) in supplies.items()}
    return EnergySplit(found, sums, totals, total)


def _window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# Overstress

SOA_LINE = re.compile(r"^Instance:\s+\S+\s+Model:\s+\S+(\s+Time:\s+\S+)?\s+(?P<message>.+)$")
SOA_EXCEEDED = re.compile(r"=\s*[-+0-9.eE]+.*\shas exceeded\s+\w+_max=[-+0-9.eE]+$")
SOA_SUBSTRATE = re.compile(r"^substrate jun\w* is forward biased$")
SOA_INFO = re.compile(r"^device is (off|in saturation|forward biased|reverse biased)$")
RUN_FAILURE = re.compile(r"fatal error|simulation interrupted|doAnalyses:|timestep too small",
                         re.IGNORECASE)


def overstress_count(log_path):
    """Count the safe-operating-area warnings in an ngspice log run with warn=1.

    Every junction voltage past its model maximum counts, and so does a
    forward-biased substrate junction. The operating-point notes of warn=2
    do not. Note that ngspice stops printing a kind of warning after
    `maxwarns` of them (5 unless set), so a count that reaches it is a floor.
    A log that is missing, empty, from a failed run, or holding a warning
    line that does not parse is an error, never a count of zero.
    """
    path = Path(log_path)
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty log")
    if "Circuit:" not in text:
        raise MeasureError(f"{path}: not an ngspice log (no circuit line)")
    failure = RUN_FAILURE.search(text)
    if failure:
        raise MeasureError(f"{path}: the run failed ({failure.group(0)})")

    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("Instance:") and "has exceeded" not in line:
            continue
        match = SOA_LINE.match(line)
        message = match["message"].strip() if match else ""
        if SOA_EXCEEDED.search(message) or SOA_SUBSTRATE.match(message):
            count += 1
        elif not SOA_INFO.match(message):
            raise MeasureError(f"{path}: unparsed warning line: {line}")
    return count


# Flop timing

def crossing_times(time, volts, level, edge="both"):
    """Times where the waveform crosses level, linearly interpolated."""
    time, volts = _waveform(time, volts)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, got {edge!r}")

    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def setup_hold_slack(data_transitions, clock_edges, setup, hold):
    """Worst setup and hold slack of a flop, in the units of the inputs.

    For each active clock edge the setup slack is the time since the last
    data transition at or before it, less the setup time, and the hold slack
    is the time to the next data transition after it, less the hold time.
    Edges with no transition on one side set no slack on that side.
    """
    data = np.sort(_finite(data_transitions, "data transitions"))
    clock = np.sort(_finite(clock_edges, "clock edges"))

    before = np.searchsorted(data, clock, side="right") - 1
    after = before + 1
    has_before = before >= 0
    has_after = after < len(data)
    if not has_before.any() or not has_after.any():
        raise MeasureError("data never changes on both sides of a clock edge")

    setup_slack = (clock[has_before] - data[before[has_before]]) - setup
    hold_slack = (data[after[has_after]] - clock[has_after]) - hold
    return Slack(float(setup_slack.min()), float(hold_slack.min()))


# Input checks

def _binary(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{what}: no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what}: bits must be 0 or 1")
    return bits.astype(np.int8)


def _time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time axis needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise MeasureError("time axis must be finite and increasing")
    return time


def _waveform(time, volts):
    time = _time(time)
    volts = np.asarray(volts, dtype=float)
    if volts.shape != time.shape or not np.all(np.isfinite(volts)):
        raise MeasureError("values do not match the time axis")
    return time, volts


def _finite(values, what):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: none given or not finite")
    return values
