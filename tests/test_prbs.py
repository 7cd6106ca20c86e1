import re

import numpy as np
import pytest

from azorx.prbs import (PREAMBLE, lane_bits, prbs7, pwl_points, write_pwl_source,
                        write_pwl_table)


def test_prbs7_follows_its_polynomial():
    bits = prbs7(300)
    assert bits[:7] == [1] * 7
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs7_period_and_balance():
    bits = prbs7(254, seed=0x35)
    period = bits[:127]
    assert bits[127:] == period
    assert sum(period) == 64
    windows = {tuple(period[(k + j) % 127] for j in range(7)) for k in range(127)}
    assert len(windows) == 127


def test_prbs7_seed_sets_the_first_bits():
    assert prbs7(7, seed=0b1010011) == [1, 0, 1, 0, 0, 1, 1]
    assert prbs7(127, seed=0x01) != prbs7(127, seed=0x40)


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_a_dead_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_lane_bits_start_with_the_preamble():
    bits = lane_bits()
    assert len(bits) == 16 + 127
    assert bits[:16] == [1, 1, 0, 0] * 4
    assert tuple(bits[:16]) == PREAMBLE
    assert bits[16:] == prbs7(127)


def _edges(times, values, amplitude):
    """(20% time, 50% time, 80% time, rising) of every edge."""
    edges = []
    for k in range(len(values) - 1):
        start, end = values[k] / amplitude, values[k + 1] / amplitude
        if start != end:
            at = [times[k] + (level - start) / (end - start) * (times[k + 1] - times[k])
                  for level in (0.2, 0.5, 0.8)]
            edges.append((*at, end > start))
    return edges


def test_pwl_edges_and_levels():
    bits = [1, 0, 0, 1, 1, 0]
    times, values = pwl_points(bits, 50e-6, ui=100e-12, delay=300e-12)
    assert set(values) == {0.0, 50e-6}
    assert all(b > a for a, b in zip(times, times[1:]))

    edges = _edges(times, values, 50e-6)
    assert [edge[3] for edge in edges] == [True, False, True, False]
    for (t20, t50, t80, rising), boundary in zip(edges, [300e-12, 400e-12, 600e-12, 800e-12]):
        assert abs(t50 - boundary) < 1e-15
        assert abs(abs(t80 - t20) - 20e-12) < 1e-15
        assert (t80 > t20) == rising
    assert times[-1] == pytest.approx(900e-12)


def test_pwl_levels_at_bit_centres_give_the_bits_back():
    bits = lane_bits()
    times, values = pwl_points(bits, 50e-6)
    centres = 200e-12 + (np.arange(len(bits)) + 0.5) * 100e-12
    decoded = np.interp(centres, times, values) > 25e-6
    assert decoded.astype(int).tolist() == bits


@pytest.mark.parametrize("bits, amplitude, delay", [([], 50e-6, 200e-12), ([1, 2], 50e-6, 200e-12),
                                                    ([1, 0], 0.0, 200e-12), ([1, 0], 50e-6, 10e-12)])
def test_pwl_rejects_bad_input(bits, amplitude, delay):
    with pytest.raises(ValueError):
        pwl_points(bits, amplitude, delay=delay)


def test_pwl_source_card(tmp_path):
    path = write_pwl_source(tmp_path / "iph.inc", [1, 0, 1], 50e-6)
    lines = path.read_text().splitlines()
    assert lines[0] == "Iph 0 iph pwl("
    assert lines[-1] == "+ )"
    pairs = [line.split()[1:] for line in lines[1:-1]]
    assert all(line.startswith("+ ") for line in lines[1:-1])
    times = [float(time) for time, _ in pairs]
    values = [float(value) for _, value in pairs]
    expected_times, expected_values = pwl_points([1, 0, 1], 50e-6)
    assert times == pytest.approx(expected_times, rel=1e-8)
    assert values == pytest.approx(expected_values, rel=1e-8)


def test_pwl_table_has_plain_numbers(tmp_path):
    path = write_pwl_table(tmp_path / "iph.txt", [0, 1], 1e-3)
    text = path.read_text()
    assert not re.search(r"[a-df-zA-DF-Z]", text)
    rows = np.loadtxt(path)
    assert rows.shape[1] == 2
    assert rows[-1, 1] == pytest.approx(1e-3)
