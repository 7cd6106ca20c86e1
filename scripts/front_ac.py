#!/usr/bin/env python3
"""TIA small-signal benches (tia_ac, noise) with a seeded operating point.

The decks are benches/tia_ac.sp and benches/noise.sp, run as they are. With
the bias block in them, ngspice's own operating point fails, so they run
through the same two-step start as the lane: first without HBT
self-heating, then from that solution.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from azorx import ngspice  # noqa: E402

FIGURES = {"tia_ac": ("zt_dbohm", "bw_ghz"), "noise": ("irn_ua",)}


def deck_figures(bench, name):
    """Run benches/NAME.sp in the bench's folder and return its figures."""
    deck = (lane.ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".include benches/", f".include {lane.ROOT}/benches/")
    # an AC deck's operating point ignores .ic, so the seed goes in as nodesets
    found = ngspice.values(bench.run(name, f"{title}\n{bench.head}{rest}", hold=False))
    for key in FIGURES[name]:
        if key not in found:
            raise ngspice.SimulationError(f"{name} printed no {key}")
    return found


def main(name):
    found = deck_figures(lane.Bench(), name)
    for key in FIGURES[name]:
        lane.figure(key, found[key])
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print("usage: front_ac.py tia_ac|noise", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"front_ac: {error}", file=sys.stderr)
        sys.exit(1)
