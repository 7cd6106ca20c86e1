#!/usr/bin/env python3
"""TIA small-signal benches (tia_ac, noise) on the decks in benches/."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_steps  # noqa: E402
import dac_sims  # noqa: E402
import net_caps  # noqa: E402
from azorx import ngspice  # noqa: E402

FIGURES = {"tia_ac": ("zt_dbohm", "bw_ghz"), "noise": ("irn_ua", "zt_dbohm", "bw_ghz")}


def deck_figures(bench, name, core=None, dac_core=None):
    """Run benches/NAME.sp in the bench's folder and return its figures.

    core is the bias core's operating point from bench_steps.bias_core, and
    dac_core the DAC reference's from dac_sims.dac_run; each is run here
    when it is not given.
    """
    deck = (bench_steps.ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".include benches/", f".include {bench_steps.ROOT}/benches/")
    text = f"{title}\n{bench.head}{rest}"
    if "\n.control\n" not in text:
        raise ngspice.SimulationError(f"{name} has no .control block")
    if core is None:
        core = bench_steps.bias_core(bench)
    if dac_core is None:
        dac_core = dac_sims.dac_run(bench, core)[1]
    reference = ngspice.nodesets({f"xdac.{node}": value for node, value in dac_core.items()})

    # start: the transient's first point holds the core and solves the rest with self-heating on
    folder = bench.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    held = text.replace("\n.control\n", "\n" + bench_steps.hold("xbias.", core) + reference + ".control\n", 1)
    start = ngspice.operating_point(held, folder, f"{name}_start", cold=False)
    if not start:
        raise ngspice.SimulationError(f"{name}: the held start gave no operating point; see {folder}")

    # An AC operating point ignores .ic, so the start goes in as nodesets.
    # Node damping shrinks any Newton step that moves a node by more than
    # 10 V (a thermal node counts in kelvin). The deck's own start needs it at slow_hot.
    nodesets = folder / f"{name}_start.ns"
    nodesets.write_text(ngspice.nodesets(start))

    # No start converges everywhere. The held one fails at slow_hot and the deck's own at
    # slow_cold. At slow_hot, with the drawn TIA's extraction or its schematic without wire
    # loads, the other four starts take an HBT's thermal node and then the bias core to NaN,
    # and the held start converges with the junctions' gmin raised to 1e-10 S (0.1 nA at
    # 1 V), so that start comes second. The deck's own start, the same with noopiter, and
    # the held start with a 1 Tohm shunt on every node follow; each served a corner of an
    # earlier TIA.
    starts = (
        ("held", f".include {nodesets}\n"),
        ("junction", f".include {nodesets}\n.option gmin=1e-10\n"),
        ("deck", reference),
        ("gmin", reference + ".option noopiter\n"),
        ("shunt", f".include {nodesets}\n.option {bench_steps.SHUNT_OPTIONS}\n"),
    )
    for label, lines in starts:
        attempt = text.replace("\n.control\n", f"\n{lines}.option nodedamping=1\n.control\n", 1)
        try:
            log_text = bench.run(f"{name}_{label}", attempt, seed=False)
        except ngspice.SimulationError as error:
            bench_steps.log(f"front_ac: {name} from the {label} start failed: {error}")
            continue
        # ngspice's last fallback, a transient from the failed state, is refused
        if "Transient op started" in log_text:
            bench_steps.log(f"front_ac: {name} from the {label} start needed the transient operating point")
            continue
        found = ngspice.values(log_text)
        for key in FIGURES[name]:
            if key not in found:
                raise ngspice.SimulationError(f"{name} printed no {key}")
        bench_steps.log(f"front_ac: {name} converged from the {label} start")
        return found
    raise ngspice.SimulationError(f"{name}: the operating point failed from every start")


def main(name):
    found = deck_figures(bench_steps.Bench(), name)
    for key in FIGURES[name]:
        bench_steps.figure(key, found[key])

    # which TIA the figures belong to, read from the netlist that was simulated
    extracted, wiring = net_caps.subckt_view(ngspice.kit_environment()[1], "tia")
    bench_steps.figure("tia_extracted", int(extracted))
    bench_steps.figure("tia_wiring_ff", wiring * 1e15)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print("usage: front_ac.py tia_ac|noise", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (ngspice.SimulationError, net_caps.NetlistError, ValueError, KeyError) as error:
        print(f"front_ac: {error}", file=sys.stderr)
        sys.exit(1)
