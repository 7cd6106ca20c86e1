"""Steps shared by the lane, ring, DAC and front-end benches: run folder, bias core, clock buffers, ring deck."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azorx import ngspice  # noqa: E402
from azorx.waveform import read_wrdata  # noqa: E402


# largest time step of the block transients
STEP = "2p"


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def first_run(bench, name, decks, none_run):
    """Run the decks in turn under one name and return the log of the first that runs.

    When every deck fails the last error is raised, and none_run when there was no deck to run.
    """
    failure = None
    for deck in decks:
        try:
            return bench.run(name, deck, seed=False)
        except ngspice.SimulationError as error:
            log(f"{name}: this start failed ({error}); next start")
            failure = error
    if failure:
        raise ngspice.SimulationError(f"{name} failed from every start, last with: {failure}; see {bench.dir / name}")
    raise ngspice.SimulationError(none_run)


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
        self.cpu = {}
        self.ring_solution = None
        self.buffers = None
        self.converter = None

    def deck(self, title, body, includes=()):
        text = f"* {title}\n{self.head}"
        text += ngspice.include("benches/fixtures/channel.spice", *includes)
        text += ".option warn=1 maxwarns=100000\n"
        return text + body + "\n.end\n"

    def run(self, name, text, seed=True, seed_options="", hold=True, paused=False):
        log(f"lane: {name} at {self.corner}")
        before = ngspice.cpu_seconds()
        try:
            return ngspice.run(text, self.dir / name, name, seed=seed, hold=seed and hold, seed_options=seed_options,
                               paused=paused)
        finally:
            spent = ngspice.cpu_seconds() - before
            self.cpu[name] = self.cpu.get(name, 0.0) + spent
            log(f"lane: {name} took {spent:.1f} CPU s")

    def folder(self, name):
        """The run folder NAME, made with its .spiceinit."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        ngspice.write_spiceinit(folder)
        return folder

    def operating_point(self, name, text, options=("",), folder=None):
        """Node voltages at the first point of TEXT without self-heating, from the first option set that converges.

        The run goes in the folder of that name (NAME's own by default). Returns
        None when every option set fails.
        """
        path = self.folder(folder or name)
        log(f"lane: {name} at {self.corner}")
        before = ngspice.cpu_seconds()
        try:
            for option in options:
                found = ngspice.operating_point(text, path, name, options=option)
                if found is not None:
                    return found
            return None
        finally:
            spent = ngspice.cpu_seconds() - before
            self.cpu[name] = self.cpu.get(name, 0.0) + spent
            log(f"lane: {name} took {spent:.1f} CPU s")

    def block(self, deck, folder, parts):
        """The body of benches/DECK.sp, its generated PARTS and supplies written into the run folder FOLDER."""
        path = self.folder(folder)
        for name, text in {"supplies.spice": supplies(self.vcc, self.vdd), **parts}.items():
            (path / name).write_text(text)
        return block_deck(deck)

    def codes(self, prefix, value, width, node_prefix):
        return code_drivers(prefix, value, width, node_prefix, self.vdd)


# The block decks take every value that the bench computes from generated
# parts and control variables, never from .param. numparam rounds some
# decimals differently from the netlist parser (2.15 came out 4.4e-16 higher),
# which moved operating points in their ninth digit.

def block_deck(name):
    """benches/NAME.sp between its title line and .end."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    body = text.split("\n", 1)[1].rstrip()
    if not body.endswith("\n.end"):
        raise ngspice.SimulationError(f"benches/{name}.sp does not end in .end")
    return body[:-len(".end")]


def settings(**values):
    """Control variables for a block deck's analysis, as set lines."""
    return "".join(f"set {name} = {value}\n" for name, value in values.items())


def code_drivers(prefix, value, width, node_prefix, vdd):
    """CMOS code drivers, each a source behind 1 kohm."""
    lines = []
    for index, bit in zip(reversed(range(width)), bits_of(value, width)):
        lines.append(f"v{prefix}{index} {node_prefix}{index}s 0 {bit * vdd:.4f}")
        lines.append(f"r{prefix}{index} {node_prefix}{index}s {node_prefix}{index} 1k")
    return "\n".join(lines) + "\n"


def supplies(vcc, vdd):
    return f"vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\nvpd cath 0 {vcc}\n"


# Bias: the core's operating point, which the other decks hold by .ic

BANDGAP_LINE = ("stk", "dio", "vz", "gz", "hz", "hsz", "sz")
BIAS_NODES = ("base", "c1", "c2", "kick", "n1", "s2", "s3", "g1", "g2", "h0") + BANDGAP_LINE
BIAS_UNITS = (1, 1, 1, 2, 8, 4, 1, 8, 4, 10, 1, 1)


# With the bandgap line the core's first start stopped on a singular matrix at x_slow_cold_high,
# and one with its emitter nodes set as well failed at slow_cold, so the second is a fallback.
BIAS_STARTS = ("", ".nodeset v(xbias.e1)=0.05 v(xbias.e2)=0.105 v(xbias.e3)=0.05\n")


def bias_core(bench):
    """Operating point of the bias block with each output in a diode-like load.

    Each output drives a resistor that sits near 0.9 V at its nominal
    current, close to the blocks' mirror inputs. The core's node voltages are
    then held by .ic in the decks that include the bias block, because
    ngspice's operating point fails on the whole lane without them.
    """
    start = (f".nodeset v(xbias.g1)={bench.vcc - 0.95} v(xbias.g2)={bench.vcc - 1.3} v(xbias.h0)={bench.vcc - 0.27}"
             f" v(xbias.gz)={bench.vcc - 0.95} v(xbias.hz)={bench.vcc - 0.27} v(xbias.hsz)={bench.vcc - 0.1}\n")
    decks = (bench.deck("bias core", bench.block("lane_bias_core", "bias_core",
                                                {"bias_loads.spice": bias_loads(used=()),
                                                 "bias_start.spice": start + extra}))
             for extra in BIAS_STARTS)
    found = ngspice.values(first_run(bench, "bias_core", decks, "the bias core has no start"))
    core = {}
    for node in BIAS_NODES:
        if f"bias_{node}" not in found:
            raise ngspice.SimulationError(f"bias core run printed no value for {node}")
        core[node] = found[f"bias_{node}"]
    return core


# IB10 and IB11 feed the loss-of-signal blocks, which are not built, so they stay open as in the lane
OPEN_OUTPUTS = (10, 11)


def bias_loads(used):
    """Diode-like loads on the bias outputs whose blocks a deck leaves out, as in the bias core run."""
    return "".join(f"rload{k} ib{k} 0 {9e3 / units:.1f}\n" for k, units in enumerate(BIAS_UNITS)
                   if k not in used and k not in OPEN_OUTPUTS)


def hold(prefix, values):
    return ".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in values.items()) + "\n"


# Clock buffers: the tail reference's operating point, which the decks with the ring take as nodesets

BUFFER_NODES = ("skp", "stk", "dio", "vr", "mir", "ref")


def buffer_core(bench, core):
    """The eight clk_buf on IB7 with static inputs: the node voltages of their tail reference.

    Since the buffers' tails follow a Vbe/R reference, the ring deck's
    operating point failed every fallback at slow_cold, and it converges with
    these nodes seeded. The reference does not depend on the inputs, so one
    buffer's values serve all eight.
    """
    parts = {"bias_hold.spice": hold("xbias.", core), "bias_loads.spice": bias_loads(used=(7,)),
             "levels.spice": levels(bench.vcc)}
    return block_nodes(bench, "lane_buffers", "buffer_core", "clock buffers", parts, "xcb0", BUFFER_NODES)


def block_nodes(bench, deck, name, title, parts, instance, nodes):
    """Operating point of a block deck: the voltages of the named inner nodes of one instance."""
    body = bench.block(deck, name, parts)
    found = bench.operating_point(name, bench.deck(title, body))
    if not found:
        raise ngspice.SimulationError(f"the operating point of {name} failed; see {bench.dir / name}")
    missing = [node for node in nodes if f"{instance}.{node}" not in found]
    if missing:
        raise ngspice.SimulationError(f"{name} gave no value for {', '.join(missing)}")
    return {node: float(found[f"{instance}.{node}"]) for node in nodes}


def buffer_seed(bench, core, prefix=""):
    """Nodesets for the tail reference of every clk_buf, from buffer_core, run once a bench."""
    if bench.buffers is None:
        bench.buffers = buffer_core(bench, core)
    return {f"{prefix}xcb{k}.{node}": value for k in range(8) for node, value in bench.buffers.items()}


# Ring: tuning table around the target, then the start phase

RING_STOP = 4e-9
RING_SETTLE = 1.5e-9


def levels(vcc):
    """Sources for the high and low CML levels of static inputs."""
    return f"vdh dh 0 {vcc:.4f}\nvdl dl 0 {vcc - 0.35:.4f}\n"


def ring_ic(vcc, prefix=""):
    """A consistent phase pattern that starts the ring."""
    high, low = vcc, vcc - 0.35
    levels = [high, high, low, low, low, low, high, high]
    return ".ic " + " ".join(f"v({prefix}ph{k})={level:.4f}" for k, level in enumerate(levels)) + "\n"


# The ring deck's cold seed converges by source stepping alone at four corners. At
# slow_hot source stepping fails and dynamic gmin stepping converges, so it is tried
# next. The set that converged last goes first, which saves a failed try a run there.
# With the clock buffers on their Vbe/R tails, the stepped-vote deck at fast_hot
# failed both, and converged from the tuning table deck's nets as nodesets.
# With the converters on the bias block's bandgap line, a third set with a 1 Tohm shunt
# on every node and more Newton iterations, as conv_tran runs, is the last fallback.
SHUNT_OPTIONS = "rshunt=1e12 itl1=500 itl2=200"
RING_SEED_OPTIONS = ["noopiter gminsteps=0", "", SHUNT_OPTIONS]


def ring_body(bench, core, band, integral, name, stop=RING_STOP, extra=""):
    """Ring deck body: the ring with ring_tune, its eight clk_buf and static phase detectors.

    Each clk_buf output carries 15 fF for its latch clock input and the lane's
    10 fF of wire, and the phase-1 and phase-5 buffers also a cml2cmos. The
    latches themselves are left out, for the same operating-point reason as
    in the front end. `extra`, when given, replaces the four static detectors.
    """
    seed = converter_seed(bench, "", ["xcv2", "xcv6"], inner=True)
    seed += ngspice.nodesets(buffer_seed(bench, core))
    detectors = extra or "".join(f"xpd{j} dh dl dh dl dh dl prop ib8 vcc 0 alex_pd\n" for j in range(4))
    parts = {
        "bias_loads.spice": bias_loads(used=(5, 6, 7, 8, 9)),
        "ring_codes.spice": bench.codes("band", band, 4, "band") + bench.codes("int", integral, 10, "int"),
        "ring_seed.spice": seed,
        "ring_detectors.spice": detectors,
        "ring_phases.spice": ring_ic(bench.vcc),
        "bias_hold.spice": hold("xbias.", core),
        "levels.spice": levels(bench.vcc),
        "settings.spice": settings(stop_time=f"{stop:.4e}", max_step=STEP, wave_file=f"{name}.txt"),
    }
    return bench.block("lane_ring", name, parts)


def ring_starts(bench, name, text):
    """The ring deck with every net held at a cold seed, once for each seed that converges.

    The seed tries RING_SEED_OPTIONS in turn, then the nets of the last ring
    deck of this bench that converged, as nodesets.
    """
    attempts = [(options, "") for options in RING_SEED_OPTIONS]
    if bench.ring_solution:
        # the detectors differ from deck to deck, so their nets are left out
        earlier = {node: value for node, value in bench.ring_solution.items() if not node.startswith("xpd")}
        attempts.append(("", ngspice.nodesets(earlier)))
    for options, nodesets in attempts:
        deck = text.replace("\n.control\n", "\n" + nodesets + ".control\n", 1)
        found = bench.operating_point(f"{name}_seed", deck, (options,), folder=name)
        if found:
            if not nodesets:
                RING_SEED_OPTIONS.remove(options)
                RING_SEED_OPTIONS.insert(0, options)
            bench.ring_solution = found
            yield text.replace("\n.control\n", "\n" + ngspice.held(found) + ".control\n", 1)


def ring_start(bench, name, text):
    """The ring deck held at its first cold seed that converges."""
    for start in ring_starts(bench, name, text):
        return start
    raise ngspice.SimulationError(f"the cold seed of {name} failed with every option set; see {bench.dir / name}")


# A held start can still fail in the real run, whose operating point has self-heating
# on. With ring_tune's band MSB mirror at half, the ring decks at slow_hot received a
# NaN in the temperature limiting and then met a singular matrix in gmin stepping, from
# every seed. A 1 Tohm shunt on every node, as in the third seed option set, took them
# through, so a failed real run is tried once more with it before the next seed.


def ring_held_run(bench, name, text):
    """Run the ring deck from the first seed whose held start runs without error."""
    decks = (start.replace("\n.control\n", f"\n.option {options}\n.control\n", 1) if options else start
             for start in ring_starts(bench, name, text) for options in ("", SHUNT_OPTIONS))
    return first_run(bench, name, decks,
                     f"the cold seed of {name} failed with every option set; see {bench.dir / name}")


def ring_run(bench, core, band, integral, name, stop=RING_STOP):
    """Ring run at one code from its cold seed: the time, the phase-0 clock and the ring's phase 0 less phase 4."""
    text = bench.deck(f"ring at band {band}, integral {integral}",
                      ring_body(bench, core, band, integral, name, stop), ["lane/ring.spice"])
    ring_held_run(bench, name, text)
    wave = read_wrdata(bench.dir / name / f"{name}.txt")
    return wave.scale, wave.vectors["ck0"], wave.vectors["ph"]



# Converters: one cml2cmos's operating point, which the decks with converters take as nodesets

CONVERTER_NODES = ("pq", "nc", "taila", "an", "ap", "crep", "erep", "fref", "srep", "ep", "en", "fp", "fn",
                   "sp", "sn", "d1", "y", "tailc", "d2", "z", "taild", "yb", "zb", "yc", "zc", "yd")


def converter_core(bench):
    """One cml2cmos on a 100 uA unit with its input held high: the voltage of every inner node.

    The ring decks' operating point at slow_cold failed its first seed
    options until each converter started near its solution. IB only sets
    the converter's currents, so a unit near the bias block's bandgap line
    serves every corner.
    """
    return block_nodes(bench, "lane_converter", "converter_core", "clock converter, input held",
                       {"levels.spice": levels(bench.vcc)}, "xcv", CONVERTER_NODES)


def converter_seed(bench, prefix="xlane.", names=tuple(f"xcv{k}" for k in range(8)) + ("xcvc2", "xcvc6"),
                   inner=False):
    """Nodesets for every cml2cmos: the input stage's collectors near VCC, where Newton does not
    saturate the pair, or with `inner` every node from converter_core, run once a bench."""
    if not inner:
        return "".join(f".nodeset v({prefix}{name}.an)={bench.vcc - 0.17:.4f} v({prefix}{name}.ap)={bench.vcc - 0.17:.4f}\n"
                       for name in names)
    if bench.converter is None:
        bench.converter = converter_core(bench)
    return "".join(ngspice.nodesets({f"{prefix}{name}.{node}": value for node, value in bench.converter.items()})
                   for name in names)
