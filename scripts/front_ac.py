#!/usr/bin/env python3
"""TIA small-signal benches (tia_ac, noise) on the decks in benches/."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_steps  # noqa: E402
import dac_sims  # noqa: E402
import net_caps  # noqa: E402
from azorx import ngspice  # noqa: E402

FIGURES = {"tia_ac": ("zt_dbohm", "bw_ghz", "peaking_db"), "noise": ("irn_ua", "zt_dbohm", "bw_ghz", "peaking_db")}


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
    if core is None:
        core = bench_steps.bias_core(bench)
    if dac_core is None:
        dac_core = dac_sims.dac_run(bench, core)[1]
    reference = ngspice.nodesets({f"xdac.{node}": value for node, value in dac_core.items()})
    found = ngspice.values(held_run(bench, name, text, core, reference).read_text(errors="replace"))
    for key in FIGURES[name]:
        if key not in found:
            raise ngspice.SimulationError(f"{name} printed no {key}")
    return found


def held_run(bench, name, text, core, reference):
    """Run the deck TEXT, whose analysis starts with an operating point, from a held start; return its log's path.

    The start is the deck's first transient point with the bias core held at
    CORE and the DAC reference seeded by the nodeset lines REFERENCE.
    """
    if "\n.control\n" not in text:
        raise ngspice.SimulationError(f"{name} has no .control block")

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

    # every HBT, named by its inner nodes in the start's table
    table = folder / f"{name}_start_op.txt"
    columns = table.read_text().split("\n", 1)[0].split() if table.is_file() else []
    hbts = sorted({column.split("#")[0] for column in columns if column.startswith("q.")})
    off = "".join(f"alter @{hbt}[off] = 1\n" for hbt in hbts)

    # The held start fails at slow_hot. ngspice opens every operating point with each HBT
    # at Vbe = Vcrit (about 23 mA there, whatever its size) and its thermal node at ambient,
    # and nodesets hold only the nets, so the error of that guess stays in the HBTs' inner
    # nodes and Newton goes singular or to NaN. The second start marks every HBT off, so it
    # opens at zero bias and then takes its junction voltages from the held nets. The flag
    # only picks the first guess. At -40 C that start fails itself, so it comes second.
    # The deck's own start, and the same with noopiter, served corners of an earlier TIA.
    starts = (
        ("held", f".include {nodesets}\n", ""),
        ("off", f".include {nodesets}\n", off),
        ("deck", reference, ""),
        ("gmin", reference + ".option noopiter\n", ""),
    )
    for label, lines, control in starts:
        attempt = text.replace("\n.control\n", f"\n{lines}.option nodedamping=1\n.control\n{control}", 1)
        try:
            log_text = bench.run(f"{name}_{label}", attempt, seed=False)
        except ngspice.SimulationError as error:
            bench_steps.log(f"front_ac: {name} from the {label} start failed: {error}")
            continue
        # ngspice's last fallback, a transient from the failed state, is refused
        if "Transient op started" in log_text:
            bench_steps.log(f"front_ac: {name} from the {label} start needed the transient operating point")
            continue
        bench_steps.log(f"front_ac: {name} converged from the {label} start")
        return bench.dir / f"{name}_{label}" / f"{name}_{label}.log"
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
