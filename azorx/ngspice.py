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


def run(deck_text, folder, name):
    """Write DECK_TEXT as FOLDER/NAME.sp, run ngspice in batch mode, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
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
