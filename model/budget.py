"""Sampling budget at the operating input and the 1e-12 sensitivity estimate."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

from azorx.prbs import PRBS7_PERIOD, prbs7
from model import front

UI = 100e-12
Q_TARGET = 7.03

# Allowances the model takes from the plan's sampling budget, not from a simulation
PHASE_SPACING = 5e-12
APERTURE = 10e-12
ISI_WITHOUT_PULSE = 25e-12

# offsets reach past half a UI so that the eye's width is always bounded
OFFSET_SPAN = 0.75
OFFSETS = 601
SYNTH_STEPS = 50


@dataclass
class Eye:
    """Inner eye about the decision threshold at the reference input, against sampling offset.

    offsets are seconds from the point where the loop samples data (half a
    UI after the median crossing). one_side and zero_side are the worst
    '1' above and the worst '0' below the threshold, in amperes of
    photocurrent at the reference input ipp. slope is the mean rate of a
    transition through the threshold, in A/s.
    """

    offsets: np.ndarray
    one_side: np.ndarray
    zero_side: np.ndarray
    slope: float
    ipp: float
    source: str

    def sides(self, offset):
        return (float(np.interp(offset, self.offsets, self.one_side)),
                float(np.interp(offset, self.offsets, self.zero_side)))

    def worst_side(self, offset):
        return min(self.sides(offset))

    def height(self, offset=0.0):
        return sum(self.sides(offset))

    def open_width(self):
        """Width of the span around the sampling point where both sides stay open."""
        inner = np.minimum(self.one_side, self.zero_side)
        centre = int(np.argmin(np.abs(self.offsets)))
        if inner[centre] <= 0:
            return 0.0
        left = centre
        while left > 0 and inner[left - 1] > 0:
            left -= 1
        right = centre
        while right < len(inner) - 1 and inner[right + 1] > 0:
            right += 1
        if left == 0 or right == len(inner) - 1:
            raise ValueError("the eye is open over the whole offset range, so its width is not bounded")
        # interpolate each boundary between its last open and first closed offset
        def boundary(inside, outside):
            a, b = inner[inside], inner[outside]
            return self.offsets[inside] + (self.offsets[outside] - self.offsets[inside]) * a / (a - b)
        return boundary(right, right + 1) - boundary(left, left - 1)

    def boundary_slope(self, offset, step=0.5e-12):
        """Rate at which the worse side closes as the sampling point moves outward, A/s."""
        outward = np.sign(offset) if offset else 1.0
        return (self.worst_side(offset) - self.worst_side(offset + outward * step)) / step


def diamond_eye(eye_ua, ipp, isi=ISI_WITHOUT_PULSE, ui=UI):
    """Eye when no pulse response is given: each side falls linearly to zero at the open width's ends."""
    if not 0 < eye_ua < ipp:
        raise ValueError(f"inner eye {eye_ua} A does not fit an input of {ipp} A")
    width = ui - isi
    offsets = np.linspace(-OFFSET_SPAN * ui, OFFSET_SPAN * ui, OFFSETS)
    side = eye_ua / 2 * (1 - 2 * np.abs(offsets) / width)
    return Eye(offsets, side, side.copy(), eye_ua / width, ipp,
               f"a diamond eye of {eye_ua * 1e6:.1f} uA and {width * 1e12:.0f} ps, with no pulse response")


def pulse_eye(time, values, ipp, crossing, ui=UI):
    """Eye from the front end's one-bit response, by peak distortion.

    values is the response to one bit at ipp with the dark response
    removed, in any unit. It is scaled so that its cursors sum to ipp,
    which refers it to the photocurrent. The loop locks where edge samples
    read old and new bits equally, so the sampling point is taken half a UI
    after the median threshold crossing of the PRBS7 waveform built from
    the same pulse.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 10:
        raise ValueError("a pulse needs matching time and value arrays of at least ten points")
    if not np.all(np.diff(time) > 0):
        raise ValueError("pulse time must rise")
    span = time[-1] - time[0]
    if span < 6 * ui:
        raise ValueError(f"a pulse of {span * 1e12:.0f} ps does not hold its tail")
    peak = time[np.argmax(values)]
    cursors = np.interp(peak + ui * np.arange(-round((peak - time[0]) / ui), round((time[-1] - peak) / ui) + 1),
                        time, values)
    total = cursors.sum()
    if total <= 0:
        raise ValueError("the pulse's cursors do not sum to a positive level")
    current = values * ipp / total
    if not 0 < crossing < ipp:
        raise ValueError(f"crossing {crossing} A lies outside the input of {ipp} A")

    # PRBS7 waveform by circular convolution, SYNTH_STEPS points a UI
    step = ui / SYNTH_STEPS
    period = PRBS7_PERIOD * SYNTH_STEPS
    grid = time[0] + step * np.arange(int(np.ceil(span / step)) + 1)
    kernel = np.zeros(period)
    shape = np.interp(grid, time, current)
    np.add.at(kernel, np.arange(len(shape)) % period, shape)
    impulses = np.zeros(period)
    impulses[::SYNTH_STEPS] = prbs7(PRBS7_PERIOD)
    wave = np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(kernel)))

    # crossings of the threshold, as phases within the UI
    above = wave > crossing
    index = np.nonzero(above != np.roll(above, -1))[0]
    following = (index + 1) % period
    fraction = (crossing - wave[index]) / (wave[following] - wave[index])
    when = (index + fraction) * step
    phases = np.mod(when, ui)
    # the median on a circle: unwrap about the mean direction first
    mean = np.angle(np.mean(np.exp(2j * np.pi * phases / ui))) / (2 * np.pi) * ui
    phases = mean + np.mod(phases - mean + ui / 2, ui) - ui / 2
    edge = float(np.median(phases))
    slope = float(np.mean(np.abs(wave[following] - wave[index])) / step)

    # data sampling point in the pulse's own time, within half a UI of its peak
    sample = time[0] + edge + ui / 2
    sample += ui * np.round((peak - sample) / ui)

    offsets = np.linspace(-OFFSET_SPAN * ui, OFFSET_SPAN * ui, OFFSETS)
    one_side = np.empty(OFFSETS)
    zero_side = np.empty(OFFSETS)
    for k, offset in enumerate(offsets):
        taps, main = front.cursors(time, current, sample + offset, ui)
        one, zero = front.peak_distortion_levels(taps, main)
        one_side[k] = one - crossing
        zero_side[k] = crossing - zero
    return Eye(offsets, one_side, zero_side, slope, ipp, "peak distortion of the front end's pulse response")


@dataclass
class Sampling:
    """What the sampler sees besides the eye: noise, offset and timing."""

    noise_rms: float        # A, input referred
    offset: float           # A, threshold left off the crossing
    random_jitter_rms: float  # s
    dither_pp: float        # s, from the loop
    phase_spacing: float = PHASE_SPACING
    aperture: float = APERTURE

    def timing_offset(self):
        """Deterministic distance of the sampling point from where the loop put it."""
        return (self.dither_pp + self.phase_spacing + self.aperture) / 2


def timing_budget(eye, sampling, ui=UI):
    """The plan's sampling budget in seconds, with the margin that is left."""
    items = {
        "isi": ui - eye.open_width(),
        "dither": sampling.dither_pp,
        "spacing": sampling.phase_spacing,
        "rj": 2 * Q_TARGET * sampling.random_jitter_rms,
        "aperture": sampling.aperture,
    }
    items["margin"] = ui - sum(items.values())
    return items


def loop_width(eye, sampling):
    """Open width left for the loop's phase error once the static items and random jitter are taken."""
    return (eye.open_width() - sampling.phase_spacing - sampling.aperture
            - 2 * Q_TARGET * sampling.random_jitter_rms)


def _worst(eye, offset):
    """The worse side and its closing rate, over both directions of the timing offset."""
    cases = [(eye.worst_side(sign * offset), eye.boundary_slope(sign * offset)) for sign in (-1.0, 1.0)]
    return min(cases)


def voltage_budget(eye, sampling):
    """Worse side of the eye at the input ipp, in amperes: what closes it and what is left."""
    offset = sampling.timing_offset()
    side, rate = _worst(eye, offset)
    noise = np.hypot(sampling.noise_rms, rate * sampling.random_jitter_rms)
    items = {
        "eye": eye.height(0.0),
        "side": eye.worst_side(0.0),
        "timing": eye.worst_side(0.0) - side,
        "offset": sampling.offset,
        "noise": Q_TARGET * noise,
    }
    items["margin"] = side - sampling.offset - items["noise"]
    return items


def sensitivity(eye, sampling):
    """Input Ipp at which the worse side meets Q_TARGET, with the text of what it assumes.

    Peak distortion is linear in the input, so both sides and their closing
    rate scale with Ipp / eye.ipp. The margin s*m - offset must reach
    Q * sqrt(noise^2 + (s*k*rj)^2), which is a quadratic in s.
    """
    offset = sampling.timing_offset()
    side, rate = _worst(eye, offset)
    jitter = rate * sampling.random_jitter_rms
    q = Q_TARGET
    a = side ** 2 - (q * jitter) ** 2
    b = -2 * side * sampling.offset
    c = sampling.offset ** 2 - (q * sampling.noise_rms) ** 2
    if side <= 0 or a <= 0:
        raise ValueError("the eye closes at the sampling point whatever the input, so no sensitivity exists")
    scale = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    ipp = scale * eye.ipp
    text = (f"sensitivity {ipp * 1e6:.2f} uApp at Q = {q} (1e-12), assuming "
            f"{sampling.noise_rms * 1e6:.2f} uA rms input noise, "
            f"{sampling.offset * 1e6:.2f} uA threshold offset, "
            f"{sampling.random_jitter_rms * 1e12:.2f} ps rms random jitter "
            f"({scale * jitter * 1e6:.3f} uA rms at the sampling point at that input), "
            f"and the sampling point {offset * 1e12:.1f} ps from the lock point "
            f"(half of {sampling.dither_pp * 1e12:.1f} ps loop dither, "
            f"{sampling.phase_spacing * 1e12:.0f} ps phase spacing and {sampling.aperture * 1e12:.0f} ps aperture). "
            f"The eye is {eye.source}, scaled linearly with the input. "
            "No sinusoidal jitter, supply noise or limiter compression is included.")
    return ipp, text


def error_rate(eye, sampling, offsets, scale=1.0, dither_points=16, jitter_points=41):
    """Estimated error rate against the sampling point's distance from the lock point.

    The sampling instant spreads uniformly over the loop's dither and as a
    Gaussian over the random jitter. The threshold sits `offset` off the
    crossing toward whichever side gives more errors, and both eye sides
    scale with `scale` (Ipp over the eye's ipp).
    """
    dither = (np.linspace(-0.5, 0.5, dither_points) * sampling.dither_pp if sampling.dither_pp > 0
              else np.zeros(1))
    if sampling.random_jitter_rms > 0:
        jitter = np.linspace(-6, 6, jitter_points)
        weight = np.exp(-jitter ** 2 / 2)
        jitter = jitter * sampling.random_jitter_rms
    else:
        jitter, weight = np.zeros(1), np.ones(1)
    spread = (dither[:, None] + jitter[None, :]).ravel()
    weights = np.broadcast_to(weight, (len(dither), len(weight))).ravel()
    weights = weights / weights.sum()

    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    when = offsets[:, None] + spread[None, :]
    one = scale * np.interp(when, eye.offsets, eye.one_side)
    zero = scale * np.interp(when, eye.offsets, eye.zero_side)
    rates = []
    for shift in (sampling.offset, -sampling.offset):
        wrong = 0.5 * (erfc((one - shift) / (np.sqrt(2) * sampling.noise_rms))
                       + erfc((zero + shift) / (np.sqrt(2) * sampling.noise_rms))) / 2
        rates.append(wrong @ weights)
    return np.maximum(*rates)
