"""The divider sweep's frequency list: 50 MHz steps from 2.5 GHz up to each corner's ring_top."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _script():
    spec = importlib.util.spec_from_file_location("div_freq", ROOT / "scripts" / "div_freq.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


div_freq = _script()


@pytest.mark.parametrize("corner", sorted(div_freq.RING_TOP_GHZ))
def test_sweep_reaches_each_corners_ring_top_in_steps_of_50_mhz(corner):
    top = div_freq.RING_TOP_GHZ[corner]
    sweep = div_freq.frequencies(top)
    assert sweep[0] == pytest.approx(2.5)
    assert sweep[-1] >= top - 1e-9
    assert sweep[-2] < top
    steps = [b - a for a, b in zip(sweep, sweep[1:])]
    assert max(steps) <= 0.05 + 1e-9


def test_a_top_on_a_step_ends_there():
    assert div_freq.frequencies(2.6)[-1] == pytest.approx(2.6)
    assert div_freq.frequencies(2.5) == [pytest.approx(2.5)]


def test_the_deck_has_the_list_to_fill():
    assert "foreach fset FREQUENCIES" in (ROOT / "benches" / "div_freq.sp").read_text()
