import numpy as np
import pytest

from model import front

UI = 100e-12


def pulse_with(cursors):
    """A pulse sampled every picosecond, flat over each UI, with the given cursor heights."""
    time = np.arange(-2 * UI, (len(cursors) + 2) * UI, 1e-12)
    values = np.zeros_like(time)
    for index, height in enumerate(cursors):
        values[(time >= index * UI) & (time < (index + 1) * UI)] = height
    return time, values


def test_clean_pulse_opens_fully():
    time, values = pulse_with([1.0])
    assert front.inner_eye(time, values, UI) == pytest.approx(1.0, abs=1e-9)


def test_postcursor_closes_the_one_side():
    time, values = pulse_with([1.0, -0.2])
    assert front.inner_eye(time, values, UI) == pytest.approx(0.8, abs=1e-9)


def test_positive_postcursor_raises_the_zero():
    time, values = pulse_with([1.0, 0.3, 0.1])
    assert front.inner_eye(time, values, UI) == pytest.approx(0.6, abs=1e-9)


def test_centred_code_moves_by_the_given_step():
    assert front.centred_code(49, 10e-6, 25e-6, 1.5e-6) == 59
    assert front.centred_code(49, 10e-6, 25e-6, 3e-6) == 54


def test_centred_code_past_the_range_fails():
    with pytest.raises(ValueError):
        front.centred_code(49, 0.0, 1.0, 1.5e-6)
