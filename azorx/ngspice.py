"""Running ngspice decks inside a bench's run folder."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def kit_environment():
    """The header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this bench through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return Path(header), Path(netlist)


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (pdk / name).is_file():
            raise SimulationError(f"missing compiled model {pdk / name}")
        lines.append(f"osdi {pdk / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


INTERRUPTED = re.compile(r"simulation interrupted", re.I)
ERROR_PATTERNS = (
    INTERRUPTED,
    re.compile(r"^\s*Error\b", re.I | re.M),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"measure .* failed", re.I),
)


def cpu_seconds():
    """User and system CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _ngspice(folder, deck_name, log):
    with open(log, "w") as out:
        return subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)


def self_heating_off(netlist_text):
    """The netlist with selft=0 on every npn13G2 instance."""
    out = []
    for line in netlist_text.split("\n"):
        if re.match(r"^x\S*\s.*\bnpn13G2\b", line, re.I):
            line = re.split(r"\s[$;]", line)[0]
            line = re.sub(r"\s+selft=\S+", "", line, flags=re.I) + " selft=0"
        out.append(line)
    return "\n".join(out)


def operating_point(deck_text, folder, name, cold=True, options=""):
    """Node voltages at a transient's first point, with HBT self-heating off when cold.

    A transient's first point is the operating point with the deck's .ic
    nodes held, where a plain op would let them go. With self-heating on, one
    wild Newton step can push an HBT's thermal node below 0 K, and the NaN
    that follows defeats every fallback of the operating point, so the run
    is normally made cold. Returns a dict of node voltages (device-internal
    nodes and branch currents left out), or None when the run fails.
    """
    folder = Path(folder)
    header, netlist = kit_environment()
    if cold:
        cold_cells = folder / f"{name}_cells_cold.spice"
        cold_cells.write_text(self_heating_off(netlist.read_text()))
        deck_text = deck_text.replace(f".include {netlist}", f".include {cold_cells}")
    control = re.search(r"^\.control$.*?^\.endc$", deck_text, re.M | re.S)
    if not control:
        return None
    if options:
        deck_text = deck_text[:control.start()] + f".option {options}\n" + deck_text[control.start():]
        control = re.search(r"^\.control$.*?^\.endc$", deck_text, re.M | re.S)
    table = folder / f"{name}_op.txt"
    deck_text = (deck_text[:control.start()] + ".control\nset wr_vecnames\nset wr_singlescale\n"
                 f"tran 0.1p 0.2p\nwrdata {table.name} all\n.endc" + deck_text[control.end():])
    (folder / f"{name}.sp").write_text(deck_text)
    if table.is_file():
        table.unlink()
    _ngspice(folder, f"{name}.sp", folder / f"{name}.log")
    if table.is_file():
        lines = table.read_text().split("\n")
        if len(lines) >= 2:
            return {(node[2:-1] if node.startswith("v(") else node): value
                    for node, value in zip(lines[0].split(), lines[1].split())
                    if "#" not in node and node not in ("time", "v-sweep") and not node.startswith("i(")}
    # A run whose first time step fails has still printed its operating point.
    return initial_solution((folder / f"{name}.log").read_text(errors="replace"))


def initial_solution(log_text):
    """The node voltages of the 'Initial Transient Solution' table in an ngspice log, or None."""
    head = re.search(r"^Initial Transient Solution\n-+\n\nNode\s+Voltage\n-+\s+-+\n", log_text, re.M)
    if not head:
        return None
    found = {}
    for line in log_text[head.end():].split("\n"):
        fields = line.split()
        if len(fields) != 2:
            break
        if "#" not in fields[0]:
            found[fields[0]] = fields[1]
    return found or None


SUPPLIES = ("vcc", "vdd", "cath")


def nodesets(values, skip=SUPPLIES):
    """.nodeset lines for a dict of node voltages."""
    return "".join(f".nodeset v({node})={value}\n" for node, value in values.items() if node not in skip)


def held(values, skip=SUPPLIES):
    """.ic lines that hold every net of a dict during a transient's operating point.

    The HBTs' thermal nodes are left free, so the operating point solves
    them with self-heating on.
    """
    return "".join(f".ic v({node})={value}\n" for node, value in values.items()
                   if node not in skip and not node.endswith(".t"))


def seed_operating_point(deck_text, folder, name, hold=False, options=""):
    """The deck's operating point without HBT self-heating, as .nodeset lines (or .ic lines with hold), or None."""
    found = operating_point(deck_text, folder, f"{name}_seed", options=options)
    if not found:
        return None
    return held(found) if hold else nodesets(found)


def run(deck_text, folder, name, seed=False, hold=False, seed_options="", paused=False):
    """Write DECK_TEXT as FOLDER/NAME.sp, run ngspice in batch mode, return the log text.

    With seed, the operating point starts from a run without self-heating.
    With hold too, a transient's operating point holds every net at the
    seed's voltages and lets them go at t = 0, which converges where
    nodesets alone still need gmin stepping. A paused deck stops its
    transient with `stop when` and resumes it, which ngspice logs as an
    interrupted simulation.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if seed:
        nodesets = seed_operating_point(deck_text, folder, name, hold, seed_options)
        if not nodesets:
            print(f"ngspice: {name}: the run without self-heating failed, so the deck starts with no nodesets",
                  file=sys.stderr, flush=True)
        else:
            (folder / f"{name}_seed.ns").write_text(nodesets)
            deck_text = deck_text.replace("\n.control\n", f"\n.include {name}_seed.ns\n.control\n", 1)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = _ngspice(folder, deck.name, log)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for pattern in ERROR_PATTERNS:
        if paused and pattern is INTERRUPTED:
            continue
        match = pattern.search(text)
        if match:
            line = text[max(0, match.start() - 100): match.end() + 100].strip()
            raise SimulationError(f"ngspice reported an error on {deck}: {line!r}; see {log}")
    return text


def values(log_text):
    """The 'name = number' lines that a deck echoes."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def header_block():
    header, netlist = kit_environment()
    return f".include {header}\n.include {netlist}\n"


def include(*paths):
    return "".join(f".include {ROOT / p}\n" for p in paths)
