"""DC runs of dcr_dac for the lane and model bench."""

import math

from bench_steps import bias_loads
from azorx import ngspice

# codes either side of the lane's start code, inside the thermometer segment
STEP_CODES = (41, 57)

# the TIA input's DC level, about one Vbe; the DAC's outputs are cascoded
INPUT_LEVEL = 0.9

DAC_BODY = """
{supplies}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
{core}
{loads}
vinp inp_s 0 {level}
vsp inp_s inp 0
vinn inn_s 0 {level}
vsn inn_s inn 0
{codes}
xdac inp inn d8 d7 d6 d5 d4 d3 d2 d1 d0 ib1 vdd 0 dcr_dac
.control
op
let sink = i(vsp)*1e6
echo "dac_low_ua = $&sink"
{core_prints}
{alters}
op
let sink = i(vsp)*1e6
echo "dac_high_ua = $&sink"
.endc
"""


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
    body = DAC_BODY.format(
        supplies=bench.supplies(),
        core=ngspice.nodesets({f"xbias.{node}": value for node, value in core.items()}),
        loads=bias_loads(used=(1,)), level=level,
        codes=bench.codes("dac", low, 9, "d"), alters=code_alters(low, high, bench.vdd),
        core_prints="\n".join(f'echo "dac_{node} = $&v(xdac.{node})"' for node in CORE_NODES))
    text = bench.run("dac_step", bench.deck(f"DAC step between codes {low} and {high}", body), seed=False)
    return read_step(text, low, high), read_core(text)
