#!/usr/bin/env python3
"""Generic Yosys synthesis of azorx_logic as a lint: fails on any error or latch, prints the cell count."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "azorx_logic"
CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)
LATCH_TYPES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


def script(sources, stat_file):
    return "\n".join([
        f"read_slang {' '.join(str(path) for path in sources)} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        "proc",
        f"select -assert-none {LATCH_TYPES}",
        "check -assert",
        f"synth -top {TOP}",
        f"select -assert-none {LATCH_TYPES}",
        f"tee -q -o {stat_file} stat",
    ]) + "\n"


def synth_cells(run_dir, rtl=RTL):
    """Run the synthesis in run_dir and return the cell count; RuntimeError on any failure."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys not found")
    listing = Path(rtl) / "files.f"
    sources = [Path(rtl) / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    stat_file = run_dir / "stat.txt"
    stat_file.unlink(missing_ok=True)
    (run_dir / "synth.ys").write_text(script(sources, stat_file))

    # abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-l", str(run_dir / "synth.log"), "-q", "-s", str(run_dir / "synth.ys")],
                         capture_output=True, text=True, env=env)
    if run.returncode != 0:
        raise RuntimeError(f"yosys exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    log = (run_dir / "synth.log").read_text()
    if re.search(r"Latch inferred", log):
        raise RuntimeError("a latch was inferred")
    if not stat_file.exists():
        raise RuntimeError("yosys wrote no statistics")
    found = CELLS.findall(stat_file.read_text())
    if not found:
        raise RuntimeError("no cell count in the statistics")
    return int(found[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=ROOT / "build" / "synth")
    parser.add_argument("--rtl", default=RTL, help="RTL folder holding files.f")
    args = parser.parse_args()
    try:
        cells = synth_cells(args.run_dir, args.rtl)
    except (OSError, RuntimeError) as error:
        print(f"synthesis check failed: {error}", file=sys.stderr)
        return 1
    print("synth_latches = 0")
    print(f"synth_cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
