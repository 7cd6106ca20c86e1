#!/usr/bin/env python3
"""conv_tran through signoff: the deck with the bias core held and the references seeded, as the lane starts."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from azorx import ngspice  # noqa: E402
import bench_steps as steps  # noqa: E402


def main():
    bench = steps.Bench()
    core = steps.bias_core(bench)
    title, body = (ROOT / "benches" / "conv_tran.sp").read_text().split("\n", 1)
    body = body.rsplit(".end", 1)[0]
    names = ["xclk", "xdat"] + [f"xcv{k}" for k in range(2, 10)]
    seed = (steps.hold("xbias.", core) + ngspice.nodesets(steps.buffer_seed(bench, core))
            + steps.converter_seed(bench, "", names))
    body = body.replace("\n.control\n", "\n" + seed + ".control\n", 1)
    text = bench.run("conv_tran", bench.deck(title, body), hold=False)
    found = ngspice.values(text)
    if "duty_pct" not in found:
        raise ngspice.SimulationError("conv_tran printed no duty cycle")
    for name, value in found.items():
        steps.figure(name, value)
    steps.log("conv_tran: CPU s " + ", ".join(f"{name} {spent:.1f}" for name, spent in bench.cpu.items()))


if __name__ == "__main__":
    main()
