#!/usr/bin/env python3
"""Reset test of azorx_logic in Icarus: prints reset_unknowns = N."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "reset" / "reset_tb.sv"
FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


def rtl_sources(rtl=RTL):
    """The RTL files in compile order, as rtl/files.f lists them."""
    listing = Path(rtl) / "files.f"
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not names:
        raise RuntimeError(f"{listing} lists no files")
    return [Path(rtl) / name for name in names]


def reset_unknowns(run_dir, rtl=RTL):
    """Compile and run the reset test in run_dir and return the count of unknown output bits.

    Raises RuntimeError when the test cannot run or prints no count.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")

    image = run_dir / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, rtl_sources(rtl)), str(BENCH)],
        capture_output=True, text=True)
    (run_dir / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stderr}")

    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp exited with {sim.returncode}:\n{sim.stderr}")
    found = FIGURE.findall(sim.stdout)
    if len(found) != 1:
        raise RuntimeError("the simulation printed no single reset_unknowns line")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=ROOT / "build" / "reset")
    parser.add_argument("--rtl", default=RTL, help="RTL folder holding files.f")
    args = parser.parse_args()
    try:
        count = reset_unknowns(args.run_dir, args.rtl)
    except (OSError, RuntimeError) as error:
        print(f"reset test failed to run: {error}", file=sys.stderr)
        return 2
    print(f"reset_unknowns = {count}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
