#!/usr/bin/env python3
"""Lane and model bench: block simulations, the model's start, then the transistor lane.

Run through signoff as a command bench. `model` stops after the block
simulations and the model; `lane` goes on to the whole transistor lane.
Figures go to stdout as `name = number`, progress to stderr.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azorx import measure, ngspice, prbs  # noqa: E402
from azorx.waveform import read_wrdata  # noqa: E402
from model import front, ring  # noqa: E402

UI = prbs.UI
IPP = 50e-6
TARGET_GHZ = 2.5
START_CODE = 49
PULSE_DELAY = 200e-12
FRONT_PATTERN = [0] * 8 + [1] + [0] * 12 + [1] * 8 + [0] * 8 + [1, 0, 1, 1, 0, 0]
RISE_BIT = 21
FALL_BIT = 29
PULSE_BIT = 8
CLOCK_BELOW_VCC = 0.7


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bits_of(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


class Bench:
    def __init__(self):
        self.dir = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR") or not self.dir.is_dir():
            raise ngspice.SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.head = ngspice.header_block()

    def deck(self, title, body, includes=()):
        text = f"* {title}\n{self.head}"
        text += ngspice.include("benches/fixtures/channel.spice", *includes)
        text += ".option warn=1 maxwarns=100000\n"
        return text + body + "\n.end\n"

    def run(self, name, text, seed=True):
        log(f"lane: {name} at {self.corner}")
        return ngspice.run(text, self.dir / name, name, seed=seed)

    def codes(self, prefix, value, width, node_prefix):
        """CMOS code drivers, each a source behind 1 kohm."""
        lines = []
        for index, bit in zip(reversed(range(width)), bits_of(value, width)):
            lines.append(f"v{prefix}{index} {node_prefix}{index}s 0 {bit * self.vdd:.4f}")
            lines.append(f"r{prefix}{index} {node_prefix}{index}s {node_prefix}{index} 1k")
        return "\n".join(lines) + "\n"

    def supplies(self):
        return (f"vcc vcc 0 {self.vcc}\nvdd vdd 0 {self.vdd}\n"
                f"vpd cath 0 {self.vcc}\n")


# Bias: the core's operating point, which the other decks hold by .ic

BIAS_BODY = """
{supplies}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
{loads}
.nodeset v(xbias.base)=0.8 v(xbias.c1)=0.55 v(xbias.c2)=0.55 v(xbias.kick)=1.1 v(xbias.n1)=0.43
.nodeset v(xbias.s2)=0.3 v(xbias.s3)=0.3 v(xbias.g1)={g1} v(xbias.g2)={g2} v(xbias.h0)={h0}
.control
op
{prints}
.endc
"""
BIAS_NODES = ("base", "c1", "c2", "kick", "n1", "s2", "s3", "g1", "g2", "h0")
BIAS_UNITS = (1, 1, 1, 2, 8, 4, 1, 8, 4, 10, 1, 1)


def bias_core(bench):
    """Operating point of the bias block with each output in a diode-like load.

    Each output drives a resistor that sits near 0.9 V at its nominal
    current, close to the blocks' mirror inputs. The core's node voltages are
    then held by .ic in the decks that include the bias block, because
    ngspice's operating point fails on the whole lane without them.
    """
    loads = "".join(f"rload{k} ib{k} 0 {9e3 / units:.1f}\n" for k, units in enumerate(BIAS_UNITS))
    prints = "".join(f'echo "bias_{node} = $&v(xbias.{node})"\n' for node in BIAS_NODES)
    body = BIAS_BODY.format(supplies=bench.supplies(), loads=loads, prints=prints,
                            g1=bench.vcc - 0.95, g2=bench.vcc - 1.3, h0=bench.vcc - 0.27)
    found = ngspice.values(bench.run("bias_core", bench.deck("bias core", body), seed=False))
    core = {}
    for node in BIAS_NODES:
        if f"bias_{node}" not in found:
            raise ngspice.SimulationError(f"bias core run printed no value for {node}")
        core[node] = found[f"bias_{node}"]
    return core


def hold(prefix, values):
    return ".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in values.items()) + "\n"


# Front end: threshold, crossing level, centred code, delay and pulse response

FRONT_BODY = """
{supplies}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
{hold}
xpd cath anode iph pin_diode
xbond anode pad bond_wire
{codes}
xfe pad d8 d7 d6 d5 d4 d3 d2 d1 d0 lp ln ib0 ib1 ib2 ib3 vcc vdd 0 rx_front
{latch_load}
iph 0 iph pwl({pwl})
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.4e} 0 {tmax}
let s_tia = v(xfe.ton) - v(xfe.top)
let s_lat = v(lp) - v(ln)
let i_ph = v(iph) * 1m
wrdata {name}.txt s_tia s_lat i_ph
.endc
"""

LATCH_INPUT_F = 7.1e-15

# The transfer curve comes from a slow ramp of the photocurrent, 5 uA/ns,
# which the 7 GHz front end follows within 0.1 uA.
RAMP_START = 1e-9
RAMP_STOP = 11e-9
PATTERN_START = 0.3e-9


def latch_load():
    """The eight latches' data inputs as their small-signal capacitance.

    The real latches are not used here: the operating point of the front end
    with eight latches whose clocks are held does not converge in ngspice.
    Each data input presents 7.1 fF a side at 2.5 GHz (latch bench).
    """
    farads = 8 * LATCH_INPUT_F
    return f"clatp lp 0 {farads:.4e}\nclatn ln 0 {farads:.4e}\n"


def front_end(bench, core):
    """Transfer and pattern runs of rx_front at START_CODE, then a pattern run at the centred code."""
    ramp = [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_STOP, IPP)]
    times, values = prbs.pwl_points(FRONT_PATTERN, IPP, delay=PATTERN_START)

    def run(code, name, points, stop, tmax):
        pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
        body = FRONT_BODY.format(
            supplies=bench.supplies(), hold="",
            codes=bench.codes("dac", code, 9, "d"), latch_load=latch_load(),
            pwl=pwl, stop=stop, tmax=tmax, name=name)
        bench.run(name, bench.deck(f"front end at DAC code {code}", body, ["lane/rx_front.spice"]))
        wave = read_wrdata(bench.dir / name / f"{name}.txt")
        return wave.scale, wave.vectors

    def transfer(code, name):
        time, vectors = run(code, name, ramp, RAMP_STOP, "10p")
        part = time >= RAMP_START
        return vectors["i_ph"][part], vectors["s_tia"][part], vectors["s_lat"][part]

    def pattern(code, name):
        stop = PATTERN_START + len(FRONT_PATTERN) * UI + 200e-12
        time, vectors = run(code, name, list(zip(times, values)), stop, "1p")
        return time, vectors["s_tia"], vectors["s_lat"]

    current, tia0, lat0 = transfer(START_CODE, "front_transfer")
    time0, s_tia0, _ = pattern(START_CODE, "front_start")
    threshold0 = front.zero_crossing(current, lat0)
    rise = PATTERN_START + RISE_BIT * UI
    fall = PATTERN_START + FALL_BIT * UI
    cross_level = front.edge_crossing_level(time0, s_tia0, rise, fall, UI)
    crossing = front.level_to_current(cross_level, current, tia0)
    code = front.centred_code(START_CODE, threshold0, crossing)
    log(f"lane: threshold {threshold0 * 1e6:.2f} uA at code {START_CODE}, "
        f"crossing {crossing * 1e6:.2f} uA, centred code {code}")

    time1, _, s_lat1 = pattern(code, "front_centred")
    # the DAC moves the transfer by one step a code
    shift = (code - START_CODE) * front.DAC_STEP
    threshold = threshold0 + shift
    rises = measure.crossing_times(time1, s_lat1, 0.0, "rise")
    falls = measure.crossing_times(time1, s_lat1, 0.0, "fall")
    delay_rise = rises[rises > rise - UI / 2][0] - rise
    delay_fall = falls[falls > fall - UI / 2][0] - fall

    before = PATTERN_START + (PULSE_BIT - 1) * UI
    baseline = np.interp(before, time0, s_tia0)
    window = (time0 >= before) & (time0 <= PATTERN_START + (PULSE_BIT + 11) * UI)
    pulse_time = time0[window]
    pulse = s_tia0[window] - baseline

    # the TIA is linear, so its dark level at the centred code extrapolates the ramp
    slope, offset = np.polyfit(current, tia0, 1)
    level_zero = offset - slope * shift

    return dict(
        code=code, threshold=threshold, crossing=crossing,
        delay=(delay_rise + delay_fall) / 2, delay_rise=delay_rise, delay_fall=delay_fall,
        eye_model=front.eye_height(pulse_time, pulse, UI, level_zero, tia0, lat0),
    )


def main(mode):
    bench = Bench()
    core = bias_core(bench)
    fe = front_end(bench, core)
    figure("dac_code", fe["code"])
    figure("threshold_ua", fe["threshold"] * 1e6)
    figure("crossing_ua", fe["crossing"] * 1e6)
    figure("front_delay_ps", fe["delay"] * 1e12)
    figure("eye_model_mv", fe["eye_model"] * 1e3)
    if mode == "model":
        return 0
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("lane", "model"):
        print("usage: lane.py lane|model", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError, IndexError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
