"""DC runs of dcr_dac for the lane and model bench."""

import math

from bench_steps import BANDGAP_LINE, bias_loads, first_run
from azorx import ngspice

# codes either side of the lane's start code, inside the thermometer segment
STEP_CODES = (41, 57)

# the TIA input's DC level, about one Vbe; the DAC's outputs are cascoded
INPUT_LEVEL = 0.9

# The reference's own nets. A front-end deck started without them can stall
# for thousands of CPU seconds in its first time steps (fast_cold), while the
# DAC's own operating point converges at once.
CORE_NODES = ("a", "b", "bias", "dl", "gref", "iref", "kick", "nref", "tail", "vcas", "vcash", "vcasm")


def read_core(log_text):
    """The reference's node voltages from the DAC deck's log."""
    found = ngspice.values(log_text)
    missing = [node for node in CORE_NODES if f"dac_{node}" not in found]
    if missing:
        raise ngspice.SimulationError(f"the DAC step run printed no {', '.join(missing)}")
    return {node: found[f"dac_{node}"] for node in CORE_NODES}


def code_alters(low, high, vdd):
    """alter lines that take the code drivers from `low` to `high`."""
    lines = []
    for index in reversed(range(9)):
        bit = (high >> index) & 1
        if bit != (low >> index) & 1:
            lines.append(f"alter vdac{index} dc = {bit * vdd:.4f}")
    return "\n".join(lines)


def step_from_currents(low_code, low_current, high_code, high_current):
    """Step in A per code between two codes' sink currents."""
    for value in (low_current, high_current):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"DAC sink current {value!r} is not a number")
    if high_code <= low_code:
        raise ValueError(f"codes {low_code} and {high_code} are not in rising order")
    step = (high_current - low_current) / (high_code - low_code)
    if step <= 0:
        raise ValueError(f"the DAC sinks {step * 1e6:.3g} uA a code between codes {low_code} and {high_code}")
    return step


def read_step(log_text, low_code, high_code):
    """The step in A per code from the log of the DAC deck."""
    found = ngspice.values(log_text)
    for name in ("dac_low_ua", "dac_high_ua"):
        if name not in found:
            raise ngspice.SimulationError(f"the DAC step run printed no {name}")
    return step_from_currents(low_code, found["dac_low_ua"] * 1e-6, high_code, found["dac_high_ua"] * 1e-6)


def dac_step(bench, core, codes=STEP_CODES, level=INPUT_LEVEL):
    """DAC step in A per code at the bench's corner, from the sink currents at two codes."""
    return dac_run(bench, core, codes, level)[0]


def dac_run(bench, core, codes=STEP_CODES, level=INPUT_LEVEL):
    """DAC step in A per code at the bench's corner, and its reference's node voltages.

    The DAC hangs on bias output IB1 as in rx_front, with the bias core
    started from its operating point and the other outputs in their
    diode-like loads.
    """
    low, high = codes
    # Seeded with every node of the bias core the operating point failed at slow_hot, and
    # without the bandgap line's nodes at fast_cold, so both starts are tried in turn.
    starts = (core, {node: value for node, value in core.items() if node not in BANDGAP_LINE})

    def deck(seed):
        parts = {
            "bias_start.spice": ngspice.nodesets({f"xbias.{node}": value for node, value in seed.items()}),
            "bias_loads.spice": bias_loads(used=(1,)),
            "dac_inputs.spice": f"vinp inp_s 0 {level}\nvsp inp_s inp 0\nvinn inn_s 0 {level}\nvsn inn_s inn 0\n",
            "dac_codes.spice": bench.codes("dac", low, 9, "d"),
            "dac_alters.spice": code_alters(low, high, bench.vdd) + "\n",
        }
        return bench.deck(f"DAC step between codes {low} and {high}", bench.block("dac_step", "dac_step", parts))

    text = first_run(bench, "dac_step", (deck(seed) for seed in starts), "the DAC step deck has no start")
    return read_step(text, low, high), read_core(text)
