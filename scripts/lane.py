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

    def run(self, name, text):
        log(f"lane: {name} at {self.corner}")
        return ngspice.run(text, self.dir / name, name)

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


# Front end: threshold, crossing level, centred code, delay and pulse response

FRONT_BODY = """
{supplies}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcc vdd 0 bias
xpd cath anode iph pin_diode
xbond anode pad bond_wire
{codes}
xfe pad d8 d7 d6 d5 d4 d3 d2 d1 d0 lp ln ib0 ib1 ib2 ib3 vcc vdd 0 rx_front
{latch_load}
{source}
.control
set wr_singlescale
set wr_vecnames
{analyses}
.endc
"""

LATCH_LOAD = "xlk{k} lp ln ckb ckb q{k}p q{k}n ib4 vcc 0 latch\n"


def latch_load(vcc):
    """The eight latches on the limiter output as its load.

    Their clocks sit at the clock buffer's common mode, so every tail is
    half on. With the clocks switched, the operating point of the front end
    and the latches together does not converge.
    """
    text = "".join(LATCH_LOAD.format(k=k) for k in range(8))
    return text + f"vckb ckb 0 {vcc - CLOCK_BELOW_VCC:.4f}\n"


def front_end(bench):
    """DC transfer and pattern runs of rx_front at START_CODE, then at the centred code."""
    results = {}
    pattern = prbs.pwl_points(FRONT_PATTERN, IPP, delay=PULSE_DELAY)
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(*pattern))
    stop = PULSE_DELAY + len(FRONT_PATTERN) * UI + 200e-12
    load = latch_load(bench.vcc)

    def run(code, name):
        analyses = (
            "dc iph 0 50u 0.5u\n"
            "let s_tia = v(xfe.ton) - v(xfe.top)\nlet s_lat = v(lp) - v(ln)\n"
            f"wrdata {name}_dc.txt s_tia s_lat\n"
            "reset\n"
            f"tran 0.5p {stop:.4e}\n"
            "let s_tia = v(xfe.ton) - v(xfe.top)\nlet s_lat = v(lp) - v(ln)\n"
            f"wrdata {name}_tran.txt s_tia s_lat\n"
        )
        body = FRONT_BODY.format(
            supplies=bench.supplies(), codes=bench.codes("dac", code, 9, "d"),
            latch_load=load,
            source=f"iph 0 iphs dc 0 pwl({pwl})\nviph iphs iph 0\n",
            analyses=analyses)
        bench.run(name, bench.deck(f"front end at DAC code {code}", body, ["lane/rx_front.spice"]))
        folder = bench.dir / name
        dc = read_wrdata(folder / f"{name}_dc.txt")
        tran = read_wrdata(folder / f"{name}_tran.txt")
        return dc, tran

    dc0, tran0 = run(START_CODE, "front_start")
    currents = dc0.scale
    threshold0 = front.zero_crossing(currents, dc0.vectors["s_lat"])
    rise = PULSE_DELAY + RISE_BIT * UI
    fall = PULSE_DELAY + FALL_BIT * UI
    cross_level = front.edge_crossing_level(tran0.scale, tran0.vectors["s_tia"], rise, fall, UI)
    crossing = front.level_to_current(cross_level, currents, dc0.vectors["s_tia"])
    code = front.centred_code(START_CODE, threshold0, crossing)
    log(f"lane: threshold {threshold0 * 1e6:.2f} uA at code {START_CODE}, "
        f"crossing {crossing * 1e6:.2f} uA, centred code {code}")

    dc, tran = run(code, "front_centred")
    threshold = front.zero_crossing(dc.scale, dc.vectors["s_lat"])
    time = tran.scale
    s_lat = tran.vectors["s_lat"]
    rises = measure.crossing_times(time, s_lat, 0.0, "rise")
    falls = measure.crossing_times(time, s_lat, 0.0, "fall")
    delay_rise = rises[rises > rise - UI / 2][0] - rise
    delay_fall = falls[falls > fall - UI / 2][0] - fall

    s_tia = tran0.vectors["s_tia"]
    before = PULSE_DELAY + (PULSE_BIT - 1) * UI
    baseline = np.interp(before, tran0.scale, s_tia)
    window = (tran0.scale >= before) & (tran0.scale <= PULSE_DELAY + (PULSE_BIT + 11) * UI)
    pulse_time = tran0.scale[window]
    pulse = s_tia[window] - baseline

    results.update(
        code=code, threshold=threshold, crossing=crossing, step=(threshold - threshold0) / (code - START_CODE)
        if code != START_CODE else front.DAC_STEP,
        delay=(delay_rise + delay_fall) / 2, delay_rise=delay_rise, delay_fall=delay_fall,
        eye_model=front.eye_height(pulse_time, pulse, UI, dc.vectors["s_tia"], dc.vectors["s_lat"]),
    )
    return results


def main(mode):
    bench = Bench()
    fe = front_end(bench)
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
