"""Ring tuning: band and integral code for a target frequency, and the start phase."""

import numpy as np

BANDS = 16
INT_CODES = 1024


def frequency(time, volts, settle):
    """Mean frequency from the rising zero crossings after `settle`."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    above = volts > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    crossings = time[index] - volts[index] * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])
    crossings = crossings[crossings > settle]
    if len(crossings) < 3:
        raise ValueError("the ring gave fewer than three periods after settling")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def integral_code(target, low, high):
    """Integral code by linear interpolation inside one band.

    low and high are the band's frequencies at integral codes 0 and 1023.
    Returns None when the band does not hold the target.
    """
    if not low <= target <= high:
        return None
    return int(round((target - low) / (high - low) * (INT_CODES - 1)))


def secant(code_a, freq_a, code_b, freq_b, target):
    """One secant step on the integral code, clamped to its range."""
    if freq_b == freq_a:
        return code_b
    code = code_b + (target - freq_b) * (code_b - code_a) / (freq_b - freq_a)
    return int(min(max(round(code), 0), INT_CODES - 1))


def start_time(clock_edges, first_centre, ui, period, earliest):
    """Ring-run time at which to take the lane's initial conditions.

    The lane starts the ring at t = 0 in the state that the ring run had at
    the returned time t_s, so a clock edge that the ring run shows at t_e
    appears in the lane at t_e - t_s. The data latch on phase 0 should sample
    at a bit centre, first_centre + m * ui for whole m. Among the edges after
    `earliest + period`, the first one is moved onto the bit centre grid,
    which leaves t_s >= earliest.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    edge = clock_edges[clock_edges > earliest + period][0]
    # smallest t_s >= earliest with edge - t_s on the centre grid
    offset = (edge - earliest - first_centre) % ui
    t_s = earliest + offset
    return t_s, edge - t_s


class TuningTable:
    """Ring frequency against band and integral code at one corner.

    Each band is given by its frequencies at integral codes 0 and 1023, and
    the frequency is taken as linear in the integral code between them.
    """

    def __init__(self, bands):
        self.bands = [(float(low), float(high)) for low, high in bands]
        if len(self.bands) != BANDS:
            raise ValueError(f"a tuning table needs {BANDS} bands, got {len(self.bands)}")
        for band, (low, high) in enumerate(self.bands):
            if not 0 < low < high:
                raise ValueError(f"band {band} runs from {low} to {high} Hz")

    def frequency(self, band, integral):
        low, high = self.bands[band]
        return low + (high - low) * integral / (INT_CODES - 1)

    def lowest(self):
        return self.bands[0][0]

    def highest(self):
        return self.bands[-1][1]

    def least_overlap(self):
        """Least overlap of neighbouring bands, in Hz (negative for a gap)."""
        return min(self.bands[k][1] - self.bands[k + 1][0] for k in range(BANDS - 1))
