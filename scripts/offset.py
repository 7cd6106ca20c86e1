#!/usr/bin/env python3
"""Dark trim and input-referred offset of the front end, one mismatch sample a run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_steps  # noqa: E402
import dac_sims  # noqa: E402
from azorx import ngspice  # noqa: E402

FIGURES = ("untrimmed_ua", "residual_ua", "trim_code", "step_ua")

# On the TIA's extraction a few samples in twenty stopped with a collapsed time step, each
# with one setting only: with trapezoidal integration one inside a code step, with Gear two
# at the first step after a pause, and with trapezoidal and reltol=1e-4 another after a
# pause. Every such sample ran through with the next setting, to the same residual within
# 0.0001 uA, so a run that stops is run again with the next.
INTEGRATION = ("method=trap", "method=gear", "method=trap reltol=1e-4")


def offset_deck(bench, start, folder="offset"):
    """benches/offset.sp with the bias loads and the start lines START in the run folder FOLDER."""
    parts = {"bias_loads.spice": bench_steps.bias_loads(used=(0, 1, 2, 3)), "offset_start.spice": start}
    return bench.deck("offset", bench.block("offset", folder, parts), ["lane/rx_front.spice"])


def main():
    bench = bench_steps.Bench()

    # bias core, then the DAC reference on it, both in this sample's own runs
    core = bench_steps.bias_core(bench)
    dac_core = dac_sims.dac_run(bench, core)[1]
    reference = ngspice.nodesets({f"xfe.xdac.{node}": value for node, value in dac_core.items()})

    # front end with the core held, then every net as a nodeset, so the
    # operating point of the trim run is solved free
    held = offset_deck(bench, bench_steps.hold("xbias.", core) + reference)
    found = bench.operating_point("offset_held", held, folder="offset")
    if not found:
        raise ngspice.SimulationError(f"offset: the held start gave no operating point; see {bench.dir / 'offset'}")
    # each setting runs in a folder of its own, so a stopped run keeps its log
    for count, options in enumerate(INTEGRATION):
        start = ngspice.nodesets(found) + f".option {options}\n"
        name = "offset" if count == 0 else f"offset_{count}"
        try:
            text = bench.run(name, offset_deck(bench, start, name), seed=False, paused=True)
        except ngspice.SimulationError as error:
            if "transient stopped" not in str(error):
                raise
            bench_steps.log(f"offset: the trim run with {options} stopped ({error}); next setting")
            continue
        if "Transient op started" in text:
            raise ngspice.SimulationError("offset: the operating point needed ngspice's transient fallback")
        break
    else:
        raise ngspice.SimulationError(f"offset: the trim run stopped with every setting; see {bench.dir / 'offset'}")

    values = ngspice.values(text)
    for key in FIGURES:
        if key not in values:
            raise ngspice.SimulationError(f"offset printed no {key}")
        bench_steps.figure(key, values[key])
    bench_steps.log("offset: CPU s " + ", ".join(f"{name} {spent:.1f}" for name, spent in bench.cpu.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
