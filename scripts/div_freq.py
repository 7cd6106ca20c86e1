#!/usr/bin/env python3
"""div_freq through signoff: clk_div from 2.5 GHz up to the corner's ring_top in 50 MHz steps.

The band search runs the ring at the top of its range, where clk_word is
still the logic's clock, so the divider must divide there. RING_TOP_GHZ is
the model bench's ring_top_ghz at each corner, from the CI run of commit
189535c (schematic ring, with the drawn TIA's front end). A corner that the
table does not name is swept to the highest of them.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from azorx import ngspice  # noqa: E402
import bench_steps as steps  # noqa: E402

RING_TOP_GHZ = {"typ": 3.493, "slow_hot": 2.824, "slow_cold": 2.920, "fast_cold": 4.398, "fast_hot": 4.256}
START_GHZ = 2.5
STEP_GHZ = 0.05


def frequencies(top_ghz):
    """2.5 GHz and then 50 MHz steps up to the first step at or above top_ghz."""
    steps_needed = int(round((top_ghz - START_GHZ) / STEP_GHZ + 0.4999))
    return [START_GHZ + STEP_GHZ * k for k in range(max(steps_needed, 0) + 1)]


def main():
    bench = steps.Bench()
    top = RING_TOP_GHZ.get(bench.corner)
    if top is None:
        top = max(RING_TOP_GHZ.values())
        steps.log(f"div_freq: {bench.corner} has no ring_top of its own, sweeping to {top} GHz")
    sweep = frequencies(top)
    title, body = (ROOT / "benches" / "div_freq.sp").read_text().split("\n", 1)
    body = body.rsplit(".end", 1)[0]
    body = body.replace(".include lane/", f".include {ROOT}/lane/")
    if "FREQUENCIES" not in body:
        raise ngspice.SimulationError("benches/div_freq.sp has no FREQUENCIES list to fill")
    body = body.replace("FREQUENCIES", " ".join(f"{f * 1e9:.4g}" for f in sweep))
    text = bench.run("div_freq", bench.deck(title, body), seed=False, hold=False)
    found = ngspice.values(text)
    for key in ("fmax_ghz", "divides_at_2g5", "last_tested_ghz", "w2_lag_periods"):
        if key not in found:
            raise ngspice.SimulationError(f"div_freq printed no {key}")
    for name, value in found.items():
        steps.figure(name, value)
    steps.figure("ring_top_ghz", top)
    steps.figure("divides_to_ring_top", float(found["fmax_ghz"] >= sweep[-1] - 1e-6))
    steps.log(f"div_freq: swept {sweep[0]:.2f} to {sweep[-1]:.2f} GHz in {STEP_GHZ * 1e3:.0f} MHz steps, "
              f"CPU s {bench.cpu.get('div_freq', 0.0):.1f}")


if __name__ == "__main__":
    main()
