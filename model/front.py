"""Front end: the centred DC-restore code and the latch-input eye by peak distortion."""

import numpy as np

DAC_STEP = 1.5e-6
DAC_CODES = 512
ZERO_CODE = 32


def zero_crossing(x, y):
    """The x where y crosses zero, interpolated; y must cross exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    sign = np.sign(y)
    index = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if len(index) != 1:
        raise ValueError(f"expected one zero crossing, found {len(index)}")
    k = index[0]
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def edge_crossing_level(time, volts, rise_time, fall_time, ui):
    """Level where a rising and a falling edge cross, each taken from its own bit boundary.

    The two edges are laid over each other on tau = t - boundary, and the
    crossing is where their difference changes sign within half a UI of it.
    """
    tau = np.linspace(-ui / 2, ui / 2, 201)
    rising = np.interp(rise_time + tau, time, volts)
    falling = np.interp(fall_time + tau, time, volts)
    where = zero_crossing(tau, rising - falling)
    return float(np.interp(where, tau, rising))


def level_to_current(level, currents, levels):
    """Invert a monotonic DC transfer: the photocurrent that gives a level."""
    order = np.argsort(levels)
    return float(np.interp(level, np.asarray(levels)[order], np.asarray(currents)[order]))


def centred_code(code, threshold, crossing, step=DAC_STEP):
    """DAC code that moves the threshold from `threshold` to `crossing`.

    A higher code sinks more current from the signal input, so the
    photocurrent at which the limiter switches rises by one step a code.
    """
    target = int(round(code + (crossing - threshold) / step))
    if not 0 < target < DAC_CODES - 1:
        raise ValueError(f"centred DAC code {target} is at or past the end of the range")
    return target


def cursors(pulse_time, pulse, main_time, ui, before=2, after=10):
    """Samples of a pulse response at whole UIs from the main cursor."""
    offsets = np.arange(-before, after + 1) * ui
    return np.interp(main_time + offsets, pulse_time, pulse), before


def peak_distortion_levels(taps, main):
    """Worst '1' and worst '0' for a pulse response with the baseline removed.

    Every other cursor adds its worst sign: negative ones pull the '1' down,
    positive ones push the '0' up.
    """
    taps = np.asarray(taps, dtype=float)
    others = np.delete(taps, main)
    worst_one = taps[main] + others[others < 0].sum()
    worst_zero = others[others > 0].sum()
    return worst_one, worst_zero


def eye_height(pulse_time, pulse, ui, level_zero, transfer_in, transfer_out, phases=50):
    """Latch-input inner eye: peak distortion at the TIA output, then the DC transfer.

    pulse is the TIA output's response to one bit with the all-zeros
    response subtracted, and level_zero the TIA output with no light.
    transfer_in and transfer_out are the DC levels at
    the TIA output and at the latch inputs over the same photocurrent sweep,
    so limiting is taken as static. Both rise with the photocurrent. The
    best phase over one UI is used.
    """
    order = np.argsort(transfer_in)
    level_in = np.asarray(transfer_in)[order]
    level_out = np.asarray(transfer_out)[order]
    base = level_zero
    peak = pulse_time[np.argmax(pulse)]
    best = None
    for offset in np.linspace(-ui / 2, ui / 2, phases):
        taps, main = cursors(pulse_time, pulse, peak + offset, ui)
        one, zero = peak_distortion_levels(taps, main)
        high = np.interp(base + one, level_in, level_out)
        low = np.interp(base + zero, level_in, level_out)
        height = high - low
        if best is None or height > best:
            best = height
    return best


def inner_eye(pulse_time, pulse, ui, phases=50):
    """Worst '1' less worst '0' by peak distortion, in the pulse's units, at the best phase over one UI."""
    peak = pulse_time[np.argmax(pulse)]
    best = None
    for offset in np.linspace(-ui / 2, ui / 2, phases):
        taps, main = cursors(pulse_time, pulse, peak + offset, ui)
        one, zero = peak_distortion_levels(taps, main)
        if best is None or one - zero > best:
            best = one - zero
    return best
