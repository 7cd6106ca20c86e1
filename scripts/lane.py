#!/usr/bin/env python3
"""Lane and model bench: block simulations, the model's start, then the transistor lane.

Run through signoff as a command bench. `model` stops after the block
simulations and the model; `lane` goes on to the whole transistor lane.
Figures go to stdout as `name = number`, progress to stderr.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from azorx import measure, ngspice, prbs, words  # noqa: E402
from azorx.receive import received_bits  # noqa: E402
from azorx.waveform import read_wrdata  # noqa: E402
import dac_sims  # noqa: E402
import front_ac  # noqa: E402
import ring_sims  # noqa: E402
from bench_steps import (  # noqa: E402,F401
    BIAS_NODES, BIAS_UNITS, OPEN_OUTPUTS, RING_SEED_OPTIONS, RING_SETTLE, RING_STOP, STEP, Bench, bias_core,
    bias_loads, bits_of, block_deck, buffer_core, buffer_seed, code_drivers, converter_seed, figure, hold, log,
    ring_body, ring_ic, ring_run, ring_start, settings, supplies)
from model import front, lane_model, ring, train  # noqa: E402
from model.params import LaneParams  # noqa: E402

UI = prbs.UI
IPP = 50e-6
START_CODE = 49
PULSE_DELAY = 200e-12
FRONT_PATTERN = [0] * 8 + [1] + [0] * 12 + [1] * 8 + [0] * 8 + [1, 0, 1, 1, 0, 0]
RISE_BIT = 21
FALL_BIT = 29
PULSE_BIT = 8

# largest time step of the whole-lane transient
LANE_STEP = "3p"


# Front end: threshold, crossing level, centred code, delay and pulse response


# The transfer curve comes from a slow ramp of the photocurrent, 5 uA/ns,
# which the 7 GHz front end follows within 0.1 uA.
RAMP_START = 1e-9
RAMP_STOP = 11e-9
PATTERN_START = 0.3e-9


def front_body(bench, name, code, start, pwl, stop, tmax):
    """The front-end deck's body for run folder NAME at DAC code CODE.

    start holds .ic and .nodeset lines for the operating point, and pwl the
    photocurrent's time and value pairs.
    """
    parts = {
        "front_hold.spice": start,
        "front_codes.spice": bench.codes("dac", code, 9, "d"),
        "bias_loads.spice": bias_loads(used=(0, 1, 2, 3)),
        "front_light.spice": f"iph 0 iph pwl({pwl})\n",
        "settings.spice": settings(stop_time=f"{stop:.4e}", max_step=tmax, wave_file=f"{name}.txt"),
    }
    return bench.block("lane_front", name, parts)


def front_end(bench, core, step, dac_core):
    """Transfer and pattern runs of rx_front at START_CODE: the centred code, the delay and the pulse.

    step is the DAC step measured at this corner, in A a code, and dac_core
    the DAC reference's node voltages from the same run, given as nodesets.
    """
    ramp = [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_STOP, IPP)]
    times, values = prbs.pwl_points(FRONT_PATTERN, IPP, delay=PATTERN_START)

    def run(code, name, points, stop, tmax, seed):
        pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
        reference = {f"xfe.xdac.{node}": value for node, value in dac_core.items()}
        start = hold("xbias.", core) + ngspice.nodesets(reference)
        body = front_body(bench, name, code, start, pwl, stop, tmax)
        bench.run(name, bench.deck(f"front end at DAC code {code}", body, ["lane/rx_front.spice"]), seed=seed)
        wave = read_wrdata(bench.dir / name / f"{name}.txt")
        return wave.scale, wave.vectors

    def transfer(code, name, seed):
        time, vectors = run(code, name, ramp, RAMP_STOP, "10p", seed)
        part = time >= RAMP_START
        return vectors["i_ph"][part], vectors["s_tia"][part], vectors["s_lat"][part]

    def pattern(code, name, points, seed):
        stop = PATTERN_START + len(FRONT_PATTERN) * UI + 200e-12
        time, vectors = run(code, name, points, stop, STEP, seed)
        return time, vectors["s_tia"], vectors["s_lat"]

    # The deck is still settling from its held start: in the dark its TIA
    # output fell 0.1 mV a UI before the pulse at typ. The pulse is taken
    # against this dark run, not against one level before it.
    def runs(seed):
        return (transfer(START_CODE, "front_transfer", seed),
                pattern(START_CODE, "front_start", list(zip(times, values)), seed),
                pattern(START_CODE, "front_dark", [(0.0, 0.0), (PATTERN_START, 0.0)], seed))

    # With the drawn TIA's extraction the ramp at fast_hot failed its first time
    # step, once every net held at the cold seed's voltages was let go. Held only at
    # the bias core, as the deck itself holds it, the runs go through. All three
    # then start that way, so that the pattern and dark runs settle alike.
    try:
        first = runs(seed=True)
    except ngspice.SimulationError as error:
        log(f"lane: the front-end runs failed from the cold seed ({error}); all three again without it")
        first = runs(seed=False)
    (current, tia0, lat0), (time0, s_tia0, s_lat0), (dark_time, dark_tia, _) = first
    threshold0 = front.zero_crossing(current, lat0)
    rise = PATTERN_START + RISE_BIT * UI
    fall = PATTERN_START + FALL_BIT * UI
    cross_level = front.edge_crossing_level(time0, s_tia0, rise, fall, UI)
    crossing = front.level_to_current(cross_level, current, tia0)
    code = front.centred_code(START_CODE, threshold0, crossing, step)
    log(f"lane: threshold {threshold0 * 1e6:.2f} uA at code {START_CODE}, "
        f"crossing {crossing * 1e6:.2f} uA, centred code {code}")

    # The DAC moves the transfer by one step a code. At START_CODE the
    # threshold is off the crossing level, which moves the rising and falling
    # crossings by equal and opposite amounts, so their mean is the delay.
    shift = (code - START_CODE) * step
    threshold = threshold0 + shift
    rises = measure.crossing_times(time0, s_lat0, 0.0, "rise")
    falls = measure.crossing_times(time0, s_lat0, 0.0, "fall")
    delay_rise = rises[rises > rise - UI / 2][0] - rise
    delay_fall = falls[falls > fall - UI / 2][0] - fall

    # the TIA output's own delay, at the level where its edges cross
    rises = measure.crossing_times(time0, s_tia0, cross_level, "rise")
    falls = measure.crossing_times(time0, s_tia0, cross_level, "fall")
    tia_delay = (rises[rises > rise - UI / 2][0] - rise + falls[falls > fall - UI / 2][0] - fall) / 2

    before = PATTERN_START + (PULSE_BIT - 1) * UI
    window = (time0 >= before) & (time0 <= PATTERN_START + (PULSE_BIT + 11) * UI)
    pulse_time = time0[window]
    pulse = s_tia0[window] - np.interp(pulse_time, dark_time, dark_tia)

    # the TIA is linear, so its dark level at the centred code extrapolates the ramp
    slope, offset = np.polyfit(current, tia0, 1)
    level_zero = offset - slope * shift

    inner = front.inner_eye(pulse_time, pulse, UI)
    return dict(
        code=code, threshold=threshold, crossing=crossing, dac_step=step, dac_core=dac_core,
        dark_threshold=threshold0 + (front.ZERO_CODE - START_CODE) * step,
        delay=(delay_rise + delay_fall) / 2, delay_rise=delay_rise, delay_fall=delay_fall, tia_delay=tia_delay,
        eye_model=front.eye_height(pulse_time, pulse, UI, level_zero, tia0, lat0),
        tia_eye_model=inner, eye_ua=inner / slope,
        pulse_time=pulse_time, pulse=pulse, seed=front_seed(bench.dir / "front_transfer" / "front_transfer.log"),
    )


def front_seed(log_path):
    """The front end's dark operating point from a front-end run's log, with its nets named as in the lane.

    The lane's first start piece does not converge from scratch at every
    corner (it stopped doing so at typ when lim_input's cascodes doubled), and
    converges from these nodesets.
    """
    solution = ngspice.initial_solution(Path(log_path).read_text(errors="replace"))
    if not solution:
        raise ngspice.SimulationError(f"no initial solution in {log_path}")
    seed = {}
    for node, value in solution.items():
        if SUPPLY_SPLITS.fullmatch(node):
            continue
        if node.startswith("xfe."):
            seed["xlane.xfront." + node[len("xfe."):]] = value
        elif node in ("lp", "ln") or re.fullmatch(r"ib[0-3]", node):
            seed["xlane." + node] = value
        elif node == "pad":
            seed[node] = value
    return seed



# The transistor lane

WORDS = [f"dw{i}" for i in range(32)] + [f"ew{i}" for i in range(32)]

# Block groups and the supplies each draws, as the lane level and rx_front
# split them. The whole-lane deck writes each group's current as
# i_GROUP_SUPPLY.
SUPPLY_GROUPS = {
    "tia_dac": ("vcc", "vdd"),
    "limiters": ("vcc",),
    "samplers": ("vcc",),
    "clock_buffers": ("vcc",),
    "ring": ("vcc", "vdd"),
    "detectors": ("vcc",),
    "converters": ("vcc", "vdd"),
    "demux_divider": ("vdd",),
    "bias": ("vcc", "vdd"),
}
# The nets behind the splits' 0 V sources. No start piece holds them, because
# their sources already set them.
SUPPLY_SPLITS = re.compile(r"(xlane\.|xfe\.|xlane\.xfront\.)(vcc|vdd)_\w+")
SPLIT_SOURCE = re.compile(r"v\w+ (VCC|VDD) (VCC|VDD)_[A-Z]+ 0")
SPLIT_NET = re.compile(r"\b(VCC|VDD)_[A-Z]+\b")
# the groups' currents may differ from the supplies' by this much, in percent
SPLIT_TOLERANCE_PCT = 1.0


def latch_seed(vcc):
    """Every latch in the '0' state, as the dark input at t = 0 gives."""
    lines = []
    for k in range(8):
        lines.append(f".nodeset v(xlane.xlat{k}.mp)={vcc - 0.25:.4f} v(xlane.xlat{k}.mn)={vcc:.4f} "
                     f"v(xlane.q{k}p)={vcc - 0.33:.4f} v(xlane.q{k}n)={vcc:.4f}")
    return "\n".join(lines) + "\n"


def latch_hold(vcc):
    """Every latch output held in the '0' state for the second start piece.

    Without the front end and the ring in that piece, true gmin stepping
    settled every latch on its balanced point (both outputs at VCC - 0.16 V),
    and the converters behind them at mid-rail. Held, the latches and the
    converters take a decided state, which the real run lets go at t = 0.
    """
    return "".join(f".ic v(xlane.q{k}p)={vcc - 0.33:.4f} v(xlane.q{k}n)={vcc:.4f}\n" for k in range(8))


# data and clock pins of clk_div's phase-1 retiming flop
RETIME_PINS = ("xlane.xdiv.l0", "xlane.xdiv.ckl1")


def lane_body(vcc, vdd, dac, band, integral, delay, bits, start=""):
    """The lane deck's body: supplies, codes, photocurrent, the lane and its outputs.

    start holds extra .ic and .nodeset lines for the operating point. The
    generated parts go in place of their .include lines, because the one body
    runs in every start piece's folder and the lane's, and in the behavioural
    lane test.
    """
    codes = (code_drivers("dac", dac, 9, "d", vdd) + code_drivers("band", band, 4, "band", vdd)
             + code_drivers("int", integral, 10, "int", vdd))
    times, values = prbs.pwl_points(bits, IPP, delay=delay)
    pwl = "iph 0 iph pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)) + ")\n"
    stop = delay + len(bits) * UI + LANE_TAIL
    parts = {
        "supplies.spice": supplies(vcc, vdd),
        "lane_codes.spice": codes,
        "lane_light.spice": pwl,
        "lane_phases.spice": ring_ic(vcc, "xlane."),
        "lane_start.spice": start,
        "settings.spice": settings(stop_time=f"{stop:.4e}", max_step=LANE_STEP),
    }
    body = block_deck("lane_whole")
    for name, text in parts.items():
        if f".include {name}\n" not in body:
            raise ngspice.SimulationError(f"benches/lane_whole.sp does not include {name}")
        body = body.replace(f".include {name}\n", text, 1)
    return body


LANE_LEVELS = ("lane/rx_front.spice", "lane/ring.spice", "lane/demux8.spice", "lane/clk_div.spice", "lane/lane.spice")

# ngspice's operating point of the whole lane fails in every fallback, while
# its parts converge. The start is therefore built from pieces of the lane
# level itself, so that node names match, each run without self-heating.
# The analog core (front end, ring, clock buffers and bias) starts from
# scratch. The samplers, detectors and converters then join it with the
# core's nets held, all but the nets that they load. The demultiplexers and
# divider run alone with their inputs held at the converters' outputs. The
# real run holds every net at the voltages found, so its own operating point
# solves only device-internal and thermal nodes, and lets them go at t = 0.
# The samplers stay out of the core piece because at slow_hot and slow_cold
# the core with them failed every fallback, while the core without them and
# the samplers without the front end each converged.
TIED = [f"LINE{k}" for k in range(8)] + ["CKC2", "CKC6", "CLKW", "CLKW2", "CLKO"] + [w.upper() for w in WORDS]
CMOS_SIDE = re.compile(r"xdmx\d+|xdiv|cwline\d+|cwckc\d+", re.I)
DEMUX_NETS = re.compile(r"xlane\.(xdmx\d|xdiv)\..*|xlane\.clkw2|[de]w\d+|clk[wo]")
# The second piece holds only the bias block, the clock buffers, the samplers,
# detectors and converters. The front end and the ring stay out, with the
# nets that they drive (LP, LN, the phases and PROP) held at the first
# piece's voltages, because true gmin stepping over the whole analog core
# took 300 to 450 CPU-s.
SAMPLED_SIDE = re.compile(r"x(bias|cb\d|lat\d|pd\d|cv\d|cvc\d)", re.I)
SAMPLED_NETS = re.compile(r"xlane\.(xbias|xcb\d)\..*|xlane\.[^.]+|[^.]+")
# bias outputs, clock lines, latch and converter outputs, free in the second piece
CORE_LOADED = re.compile(r"xlane\.(ib[489]|xbias\.h_[489]|ck\d[pn]|q\d[pn]|line\d|ckc\d)")
# The four detectors sink about 200 uA from PROP with no vote. 12 kohm draws
# that much in the core piece, so the ring's steering pairs and tails are
# at their no-vote levels when the core's nets are held for the next piece.
DETECTOR_LOAD = "rtieprop PROP VSS 12k"
# The TSPC flops' dynamic nodes defeat Newton and gmin stepping in the last
# piece, and source stepping alone solves them, so it goes first. At
# slow_cold, fast_cold and fast_hot that fails too, and a 100 Mohm
# shunt on every node is the fallback. It moved only the flops' dynamic
# nodes (by up to 60 mV at fast_cold) and sets no more than the start.
# A 1 Tohm shunt used to come before it, but with the divider's
# tspc_dff_ao21 the first time step of that run at slow_cold never ended
# (no step limit tripped in 80 CPU-minutes), so it comes last.
PIECE_OPTIONS = {"start_demux": ("noopiter gminsteps=0", "noopiter gminsteps=0 rshunt=1e8",
                                 "noopiter gminsteps=0 rshunt=1e12")}
START_PIECES = (
    ("start_core", lambda name: not re.fullmatch(r"x(lat|pd|cv|cvc|dmx)\d+|xdiv", name, re.I), TIED, DETECTOR_LOAD),
    ("start_sampled", lambda name: SAMPLED_SIDE.fullmatch(name) is not None or name[0].lower() in "cr", TIED, ""),
    ("start_demux", lambda name: CMOS_SIDE.fullmatch(name) is not None, ["PAD"], ""),
)


def lane_piece(keep, tied, extra=""):
    """The lane level with only the instances that `keep` accepts, the nets in `tied` tied to VSS by 1 Mohm, and `extra` lines.

    The pieces leave out the lane level's supply splits and put every group
    straight on VCC and VDD. With the splits in, the demultiplexers' piece
    at typ no longer converged by source stepping, and took the 100 Mohm
    shunt of the fast corners.
    """
    out, skip = [], False
    for line in (ROOT / "lane" / "lane.spice").read_text().split("\n"):
        fields = line.split()
        if line.startswith("+") and skip:
            continue
        skip = bool(fields) and fields[0][0].lower() in "xcr" and not keep(fields[0])
        if skip or SPLIT_SOURCE.fullmatch(line.strip()):
            continue
        line = SPLIT_NET.sub(r"\1", line)
        if line.lower().startswith(".ends lane"):
            out += [f"rtie{net.lower()} {net} VSS 1meg" for net in tied] + [extra]
            # Weak pulls on the latch outputs. The detectors' and converters'
            # piece needed them when it started from nodesets. With the core
            # held it has not been tried without them.
            if "LINE0" in tied:
                out += [f"rtieq{k}p Q{k}P VCC 100k\nrtieq{k}n Q{k}N VCC 120k" for k in range(8)]
        out.append(line)
    return "\n".join(out) + "\n"



def lane_start(bench, body, core_seed):
    """Node voltages for the lane's start, from its pieces' operating points.

    core_seed holds the front end's nets in the dark and the clock buffers'
    tail reference, named as in the lane, for the first piece's nodesets.
    """
    found = {}
    for name, keep, tied, extra in START_PIECES:
        folder = bench.folder(name)
        (folder / "lane_piece.spice").write_text(lane_piece(keep, tied, extra))
        levels = list(LANE_LEVELS[:-1]) + [folder / "lane_piece.spice"]
        if name == "start_core":
            seed = ngspice.nodesets(core_seed)
        elif name == "start_sampled":
            seed = ngspice.held({node: value for node, value in found.items()
                                 if SAMPLED_NETS.fullmatch(node) and not CORE_LOADED.fullmatch(node)})
            seed += converter_seed(bench) + latch_hold(bench.vcc)
        else:
            seed = "".join(f".ic v({node})={found[node]}\n" for node in found
                            if re.fullmatch(r"xlane\.(line\d|ckc\d)", node))
        deck = bench.deck(f"lane start, {name}", body.replace("\n.control\n", f"\n{seed}.control\n", 1), levels)
        piece = bench.operating_point(name, deck, PIECE_OPTIONS.get(name, ("",)))
        if piece is None:
            raise ngspice.SimulationError(f"the lane's start failed at {name}; see {folder / name}.log")
        if name == "start_demux":
            # only its own nets: the pad, tied off in this piece, sits at 0 V here
            piece = {node: value for node, value in piece.items() if DEMUX_NETS.fullmatch(node)}
        found.update({node: value for node, value in piece.items() if not SUPPLY_SPLITS.fullmatch(node)})
    return found


def lane_run(bench, core, dac, band, integral, delay, bits, front_seed):
    start = hold("xlane.xbias.", core) + latch_seed(bench.vcc)
    body = lane_body(bench.vcc, bench.vdd, dac, band, integral, delay, bits, start)
    found = lane_start(bench, body, {**front_seed, **buffer_seed(bench, core, "xlane.")})
    body = body.replace("\n.control\n", "\n" + ngspice.held(found) + ".control\n", 1)
    text = bench.run("lane", bench.deck("transistor lane", body, LANE_LEVELS), seed=False)
    return read_wrdata(bench.dir / "lane" / "lane_wave.txt"), bench.dir / "lane" / "lane.log", text


# The last bit reaches its bank at most eight ring periods after the first
# rank took it (half a ring period more on lines 4 to 7), and the logic takes
# that word at clk_word's next falling edge, four ring periods later. At typ
# that edge fell 5.0 ns after the last bit's end with the bit third in its
# word, so 5.6 ns holds the worst place with room for the slow corners.
LANE_TAIL = 5.6e-9
# 1100 groups sent ahead of the preamble. They give the ring time to settle on the
# data and put a capture edge before the first checked word at the slow corners,
# where the first word the logic captured already held payload bits.
LANE_LEAD = (1, 1, 0, 0) * 8


def flop_timing(bench):
    """tspc_dff's setup, hold and clock to Q in seconds, first rank and word bank, from its own deck at this corner."""
    return flop_figures(ngspice.values(bench.run("tspc_char", flop_deck(bench))))


def flop_deck(bench):
    deck = (ROOT / "benches" / "tspc_char.sp").read_text()
    title, rest = deck.split("\n", 1)
    text = f"{title}\n{bench.head}" + rest.replace(".include benches/", f".include {ROOT}/benches/")
    # seven search steps resolve 2 ps of a 250 ps window
    return text.replace(".csparam searches = 10", ".csparam searches = 7")


def flop_mismatch(bench):
    """tspc_char's printed figures for one mismatch sample, with a shunt start after a failed one.

    With mismatch at slow_cold the seed operating point of half the samples
    failed every fallback, as the demultiplexer's start piece does there,
    and a 1 Tohm shunt on every node solves it. In those runs the bank's
    clock to Q found no edge, so it is printed as found and only the first
    rank's and the bank's setup and hold must be there.
    """
    text = flop_deck(bench)
    failures = []
    for name, options in (("tspc_char", ""), ("tspc_char_shunt", "rshunt=1e12")):
        try:
            found = ngspice.values(bench.run(name, text, seed_options=options))
        except ngspice.SimulationError as error:
            failures.append(f"{name}: {error}")
            continue
        needed = [f"{key}_ps" for key in ("setup", "hold", "bank_setup", "bank_hold")]
        if all(key in found and -1e3 < found[key] < 1e3 for key in needed):
            figure("shunt_start", float(options != ""))
            return found
        failures.append(f"{name}: no setup or hold found")
    raise ngspice.SimulationError("tspc_char failed in every start: " + "; ".join(failures))


def flop_figures(found):
    """The six apertures in seconds from tspc_char's printed figures."""
    timing = {}
    for name in ("setup", "hold", "clk_q", "bank_setup", "bank_hold", "bank_clk_q"):
        key = f"{name}_ps"
        if key not in found:
            raise ngspice.SimulationError(f"tspc_char printed no {key}")
        # a search that never passed leaves a margin of 1 s
        if not -1e3 < found[key] < 1e3:
            raise ngspice.SimulationError(f"tspc_char found no {name} ({found[key]:g} ps)")
        timing[name] = found[key] * 1e-12
    return timing


def start_delay(time, clock, front_delay):
    """PRBS start that puts the phase-0 latch clock edges on bit centres at the latch inputs."""
    edges = measure.crossing_times(time, clock, 0.0, "rise")
    edges = edges[edges > RING_SETTLE]
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / UI)))
    phase = (angle / (2 * np.pi) * UI) % UI
    delay = (phase - front_delay - UI / 2) % UI
    while delay < 200e-12:
        delay += UI
    return delay


def demux_timing(wave, vdd, timing, payload):
    """Slack of every first-rank flop, of clk_div's retiming and of every bank, and each bank's delay to its pins.

    timing holds tspc_char's apertures, measured with the lane's own local
    clock edge for the first rank and for the banks.
    """
    time = wave.scale
    half = vdd / 2

    def slack(name, data_pin, clock_pin, setup, hold):
        data = measure.crossing_times(time, wave.vectors[data_pin], half)
        clock = measure.crossing_times(time, wave.vectors[clock_pin], half, "rise")
        clock = clock[clock > payload]
        if clock.size == 0:
            raise measure.MeasureError(f"{clock_pin} does not rise after the preamble, so {name} has no slack")
        result = measure.setup_hold_slack(data, clock, setup, hold)
        figure(f"setup_slack_ps_{name}", result.setup * 1e12)
        figure(f"hold_slack_ps_{name}", result.hold * 1e12)

    for line in range(8):
        slack(f"line{line}", f"xlane.xdmx{line}.dl", f"xlane.xdmx{line}.ckl", timing["setup"], timing["hold"])
    slack("retime", *RETIME_PINS, timing["setup"], timing["hold"])
    for line in range(8):
        slack(f"bank{line}", f"xlane.xdmx{line}.s0", f"xlane.xdmx{line}.ckwl",
              timing["bank_setup"], timing["bank_hold"])

    for line, delays in words.bank_delays(wave, vdd, after=payload).items():
        figure(f"bank_delay_ps_line{line}", delays.worst * 1e12)
        figure(f"launch_delay_ps_line{line}", delays.worst_from_clkw * 1e12)


def line_check(wave, vdd, bits):
    """The old per-line decoder, kept as a diagnostic beside the word check: its result goes to the log only."""
    try:
        result = measure.compare_bits(bits, received_bits(wave, vdd))
    except measure.MeasureError as error:
        log(f"lane: per-line diagnostic: {error}")
    else:
        log(f"lane: per-line diagnostic: {result.bit_errors} errors in {result.bits_checked} bits")


def lane_params(bench, core, fe):
    """The lane's parameters at this corner, each from a block simulation of this run."""
    table = ring_sims.ring_table(bench, core)
    try:
        band, integral = lane_model.trained_codes(table)
    except ValueError as error:
        # no loop to use it, and the model gives the corner's rows without lock
        log(f"lane: {error}, so the proportional step is not run")
        prop_step = prop_latency = math.nan
    else:
        prop_step, prop_latency = ring_sims.proportional_step(bench, core, band, integral)
    noise = front_ac.deck_figures(bench, "noise", core, fe["dac_core"])["irn_ua"] * 1e-6
    return LaneParams(corner=bench.corner, table=table, dac_step=fe["dac_step"], dark_threshold=fe["dark_threshold"],
                      ipp=IPP, crossing=fe["crossing"], eye_ua=fe["eye_ua"], prop_step=prop_step,
                      prop_latency=prop_latency, noise_rms=noise)


def energy_split(wave, supplies, start, stop):
    """Print each block group's currents, energy and share, and whether the groups add up to the supplies."""
    groups = {group: {supply: wave.vectors[f"i_{group}_{supply}"] for supply in names}
              for group, names in SUPPLY_GROUPS.items()}
    split = measure.energy_by_group(wave.scale, supplies, groups, start, stop)
    for group, share in split.groups.items():
        for supply, current in share.currents_ma.items():
            figure(f"energy_{group}_{supply}_ma", current)
        figure(f"energy_{group}_pj_per_bit", share.pj_per_bit)
        figure(f"energy_{group}_pct", share.percent)
    for supply in supplies:
        figure(f"energy_groups_{supply}_ma", split.group_sum_ma[supply])
        figure(f"energy_total_{supply}_ma", split.total_ma[supply])
    figure("energy_groups_pj_per_bit", sum(share.pj_per_bit for share in split.groups.values()))
    mismatch = split.mismatch_pct()
    figure("energy_split_error_pct", mismatch)
    if mismatch > SPLIT_TOLERANCE_PCT:
        log(f"lane: the block groups' currents miss the supplies' by {mismatch:.2f}% "
            f"(VCC {split.group_sum_ma['vcc']:.3f} of {split.total_ma['vcc']:.3f} mA, "
            f"VDD {split.group_sum_ma['vdd']:.3f} of {split.total_ma['vdd']:.3f} mA), so a block is outside every group")
        return False
    return True


def main(mode):
    bench = Bench()
    if mode == "tspc":
        # the flop's apertures alone, as the lane measures them, for mismatch runs
        for name, value in flop_mismatch(bench).items():
            figure(name, value)
        figure("cpu_s", sum(bench.cpu.values()))
        return 0
    core = bias_core(bench)
    fe = front_end(bench, core, *dac_sims.dac_run(bench, core))
    figure("dac_code", fe["code"])
    figure("threshold_ua", fe["threshold"] * 1e6)
    figure("crossing_ua", fe["crossing"] * 1e6)
    figure("front_delay_ps", fe["delay"] * 1e12)
    figure("eye_model_mv", fe["eye_model"] * 1e3)
    figure("tia_eye_model_mv", fe["tia_eye_model"] * 1e3)
    figure("tia_delay_ps", fe["tia_delay"] * 1e12)

    params = lane_params(bench, core, fe)
    result = lane_model.evaluate(params, pulse=(fe["pulse_time"], fe["pulse"]))
    for name, value in result.rows.items():
        figure(name, value)
    log(f"lane: model assumes {result.sensitivity_text}")
    lane_model.write_params(bench.dir, params, result, f"model bench, {bench.corner}, schematic blocks")
    if mode == "model":
        log("lane: CPU seconds " + ", ".join(f"{name} {spent:.0f}" for name, spent in bench.cpu.items()))
        figure("cpu_s", sum(bench.cpu.values()))
        return 0

    if result.loop is None:
        raise ValueError(f"the lane has no codes to run at {bench.corner}: {result.sensitivity_text}")

    # the logic, trained in Icarus on this corner's model, picks the lane's codes
    before = ngspice.cpu_seconds()
    codes = train.train_codes(params, bench.dir / "train")
    bench.cpu["train"] = ngspice.cpu_seconds() - before
    band, integral, dac = codes["band"], codes["int_code"], codes["dac_code"]
    figure("band", band)
    figure("int_code", integral)
    figure("dac_code_trained", dac)
    time, ck0, ph = ring_run(bench, core, band, integral, f"ring_b{band}_i{integral}")
    figure("ring_ghz", ring.frequency(time, ph, RING_SETTLE) / 1e9)
    delay = start_delay(time, ck0, fe["delay"])
    figure("start_delay_ps", delay * 1e12)

    timing = flop_timing(bench)
    bits = prbs.lane_bits()
    sent = list(LANE_LEAD) + bits
    wave, log_path, _ = lane_run(bench, core, dac, band, integral, delay, sent, fe["seed"])

    # The analog figures come first, so that a corner whose words fail still prints them.
    time = wave.scale
    s_lat = wave.vectors["s_lat"]
    first_bit = delay + fe["delay"]
    payload = first_bit + (len(LANE_LEAD) + len(prbs.PREAMBLE)) * UI
    end = first_bit + len(sent) * UI
    window = time >= payload
    eye = measure.eye_height_mv(time[window], s_lat[window], sent, UI, first_bit)
    figure("eye_height_mv", eye.height_mv)
    figure("eye_error_pct", 100 * abs(fe["eye_model"] * 1e3 - eye.height_mv) / abs(eye.height_mv))
    # the TIA output over the same bits, each taken at its own time there
    tia_first = delay + fe["tia_delay"]
    tia_window = time >= tia_first + (len(LANE_LEAD) + len(prbs.PREAMBLE)) * UI
    tia_eye = measure.eye_height_mv(time[tia_window], wave.vectors["s_tia"][tia_window], sent, UI, tia_first)
    figure("tia_eye_height_mv", tia_eye.height_mv)
    figure("tia_eye_error_pct", 100 * abs(fe["tia_eye_model"] * 1e3 - tia_eye.height_mv) / abs(tia_eye.height_mv))
    edges = np.sort(np.concatenate([measure.crossing_times(time, wave.vectors[f"ck{k}"], 0.0, "rise")
                                    for k in (0, 2, 4, 6)]))
    edges = edges[(edges > payload) & (edges < end)]
    margins = measure.sampling_margins_mv(time, s_lat, sent, UI, first_bit, edges)
    figure("one_margin_mv", margins.one_mv)
    figure("zero_margin_mv", margins.zero_mv)
    figure("phase_wander_ps", measure.phase_wander_ps(edges, first_bit, UI))

    supplies = {"vcc": (bench.vcc, wave.vectors["i_vcc"]), "vdd": (bench.vdd, wave.vectors["i_vdd"])}
    energy = measure.energy_pj_per_bit(time, supplies, payload, end)
    figure("energy_pj_per_bit", energy)
    split_ok = energy_split(wave, supplies, payload, end)
    figure("overstress_count", measure.overstress_count(log_path))
    demux_timing(wave, bench.vdd, timing, payload)

    # bits as the logic takes them
    captured = words.capture(wave, bench.vdd)
    check = words.check(bits, captured, wave, bench.vdd)
    figure("bit_errors", check.bit_errors)
    figure("bits_checked", check.bits_checked)
    figure("words_checked", len(check.words))
    figure("edge_errors", check.edge_errors)
    figure("edge_bits_checked", check.edge_bits_checked)
    counts = words.prbs_checker(captured, check.latency, len(bits), bench.dir / "prbs_words")
    figure("checker_errors", counts.error_count)
    figure("checker_words", counts.word_count)
    margins = words.capture_margins(wave, bench.vdd, captured, check.words)
    figure("capture_setup_ps", margins.setup * 1e12)
    figure("capture_hold_ps", margins.hold * 1e12)
    line_check(wave, bench.vdd, bits)
    log("lane: CPU seconds " + ", ".join(f"{name} {spent:.0f}" for name, spent in bench.cpu.items()))
    figure("cpu_s", sum(bench.cpu.values()))
    return 0 if split_ok else 1


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("lane", "model", "tspc"):
        print("usage: lane.py lane|model|tspc", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (ngspice.SimulationError, measure.MeasureError, train.TrainingError, ValueError, KeyError,
            IndexError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
