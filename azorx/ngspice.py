"""Running ngspice decks inside a bench's run folder."""

import os
import re
import subprocess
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


ERROR_PATTERNS = (
    re.compile(r"^\s*Error\b", re.I | re.M),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"measure .* failed", re.I),
)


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


def seed_operating_point(deck_text, folder, name):
    """Node voltages of the deck's operating point with HBT self-heating off, as .nodeset lines.

    With self-heating on, one wild Newton step can push an HBT's thermal
    node below 0 K, and the NaN that follows defeats every fallback of the
    operating point. The same circuit without self-heating converges, and
    its solution is a close start for the real one. Returns None when even
    this run fails.
    """
    folder = Path(folder)
    header, netlist = kit_environment()
    cold_cells = folder / f"{name}_cells_cold.spice"
    cold_cells.write_text(self_heating_off(netlist.read_text()))
    seed = deck_text.replace(f".include {netlist}", f".include {cold_cells}")
    control = re.search(r"^\.control$.*?^\.endc$", seed, re.M | re.S)
    if not control:
        return None
    seed = seed[:control.start()] + ".control\nset wr_vecnames\nset wr_singlescale\nop\nwrdata seed.txt all\n.endc" + seed[control.end():]
    (folder / f"{name}_seed.sp").write_text(seed)
    _ngspice(folder, f"{name}_seed.sp", folder / f"{name}_seed.log")
    table = folder / "seed.txt"
    if not table.is_file():
        return None
    lines = table.read_text().split("\n")
    if len(lines) < 2:
        return None
    names, values = lines[0].split(), lines[1].split()
    out = []
    for node, value in zip(names, values):
        if "#" in node or node in ("time", "v-sweep"):
            continue
        node = node[2:-1] if node.startswith("v(") else node
        out.append(f".nodeset v({node})={value}")
    return "\n".join(out) + "\n"


def run(deck_text, folder, name, seed=False):
    """Write DECK_TEXT as FOLDER/NAME.sp, run ngspice in batch mode, return the log text.

    With seed, the operating point starts from a run without self-heating.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if seed:
        nodesets = seed_operating_point(deck_text, folder, name)
        if nodesets:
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
