"""The DAC step that the lane and model bench measure."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import dac_sims  # noqa: E402
from azorx.ngspice import SimulationError  # noqa: E402

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
dac_low_ua = 61.5
No. of Data Rows : 1
dac_high_ua = 85.5
"""


def test_step_is_the_current_difference_over_the_code_difference():
    assert dac_sims.step_from_currents(41, 61.5e-6, 57, 85.5e-6) == pytest.approx(1.5e-6, rel=1e-9)
    assert dac_sims.step_from_currents(32, 48.0e-6, 33, 50.0e-6) == pytest.approx(2.0e-6, rel=1e-9)


def test_codes_out_of_order_fail():
    with pytest.raises(ValueError):
        dac_sims.step_from_currents(57, 85.5e-6, 41, 61.5e-6)
    with pytest.raises(ValueError):
        dac_sims.step_from_currents(41, 61.5e-6, 41, 61.5e-6)


def test_a_dac_that_sinks_less_at_the_higher_code_fails():
    with pytest.raises(ValueError):
        dac_sims.step_from_currents(41, 85.5e-6, 57, 61.5e-6)


def test_a_current_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        dac_sims.step_from_currents(41, float("nan"), 57, 85.5e-6)
    with pytest.raises(ValueError):
        dac_sims.step_from_currents(41, 61.5e-6, 57, "85.5")


def test_the_step_is_read_from_the_log_in_amperes():
    assert dac_sims.read_step(LOG, 41, 57) == pytest.approx(1.5e-6, rel=1e-9)


def test_a_log_without_one_of_the_currents_fails():
    with pytest.raises(SimulationError):
        dac_sims.read_step(LOG.replace("dac_high_ua = 85.5\n", ""), 41, 57)
    with pytest.raises(SimulationError):
        dac_sims.read_step(LOG.replace("dac_low_ua = 61.5", "dac_low_ua = nan"), 41, 57)
    with pytest.raises(SimulationError):
        dac_sims.read_step("", 41, 57)


def test_only_the_bits_that_change_are_altered():
    assert dac_sims.code_alters(41, 57, 1.2) == "alter vdac4 dc = 1.2000"
    assert dac_sims.code_alters(3, 4, 1.14).split("\n") == [
        "alter vdac2 dc = 1.1400", "alter vdac1 dc = 0.0000", "alter vdac0 dc = 0.0000"]
