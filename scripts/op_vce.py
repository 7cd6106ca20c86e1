#!/usr/bin/env python3
"""Operating-point bench: the collector-emitter voltage of every HBT in the TIA and the limiter.

The front end runs as in the lane (bias block, pad, TIA, DAC at code 32,
lim_input and two lim_stage into the latch input capacitance) with no light
and with .option warn=1. Every HBT's Vce goes to stderr, and the worst of
each block is printed as a figure. dcr_dac has no HBT.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import front_ac  # noqa: E402
import lane  # noqa: E402
from azorx import ngspice  # noqa: E402

BLOCKS = {"tia": "xfe.xtia", "lim_input": "xfe.xlim0", "lim_stage": ("xfe.xlim1", "xfe.xlim2")}


def hbts(cell):
    """(instance, collector, emitter) of each npn13G2 in a cell's netlist."""
    found = []
    text = (lane.ROOT / "cells" / f"{cell}.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "npn13g2" in line.lower():
            found.append((fields[0], fields[1], fields[3]))
    return found


# rx_front as instantiated by the front-end deck
FRONT_PORTS = {"PAD": "pad", "LP": "lp", "LN": "ln", "IBT": "ib0", "IBD": "ib1", "IBL0": "ib2", "IBL": "ib3",
               "VCC": "vcc", "VDD": "vdd", "VSS": "0"}


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return fields[2:]
    raise ngspice.SimulationError(f"no subcircuit {name} in {path}")


def instance_nets(path, instance):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            return fields[1:-1]
    raise ngspice.SimulationError(f"no instance {instance} in {path}")


def node(prefix, cell, name):
    """A cell's net as a node of the deck: internal nets by path, ports through rx_front."""
    ports = [port.upper() for port in subckt_ports(lane.ROOT / "cells" / f"{cell}.spice", cell)]
    if name.upper() not in ports:
        return f"{prefix}.{name}"
    front = lane.ROOT / "lane" / "rx_front.spice"
    net = instance_nets(front, prefix.split(".")[1])[ports.index(name.upper())]
    front_ports = [port.upper() for port in subckt_ports(front, "rx_front")]
    if net.upper() in front_ports:
        return FRONT_PORTS[net.upper()]
    return f"xfe.{net}"


def main():
    bench = lane.Bench()
    prints = []
    for cell, prefixes in BLOCKS.items():
        for prefix in (prefixes if isinstance(prefixes, tuple) else (prefixes,)):
            for instance, collector, emitter in hbts(cell):
                key = re.sub(r"\W", "_", f"{prefix}.{instance}")
                terms = [f"v({net})" if net != "0" else "0" for net in
                         (node(prefix, cell, collector), node(prefix, cell, emitter))]
                prints.append(f"let vce_{key} = {terms[0]} - {terms[1]}")
                prints.append(f'echo "vce {cell} {prefix}.{instance} $&vce_{key}"')
    core = lane.bias_core(bench)
    dac_core = lane.dac_sims.dac_run(bench, core)[1]
    reference = ngspice.nodesets({f"xfe.xdac.{node}": value for node, value in dac_core.items()})
    body = lane.front_body(bench, "op_vce", 32, "", "0 0", 1e-12, "1p")
    body = re.sub(r"\.control.*\.endc", ".control\nop\n" + "\n".join(prints) + "\n.endc", body, flags=re.S)
    # the parts stay in the op_vce folder, while each start runs in a folder of its own
    body = re.sub(r"^\.include (\w+\.spice)$", lambda match: f".include {bench.dir / 'op_vce' / match[1]}", body,
                  flags=re.M)
    deck = bench.deck("HBT Vce at the operating point", body, ["lane/rx_front.spice"])
    log_path = front_ac.held_run(bench, "op_vce", deck, core, reference)
    text = log_path.read_text(errors="replace")

    worst = {}
    for match in re.finditer(r"^vce (\S+) (\S+) ([-+0-9.eE]+)$", text, re.M):
        cell, instance, value = match.group(1), match.group(2), float(match.group(3))
        print(f"op_vce: {instance} ({cell}) Vce = {value:.3f} V", file=sys.stderr)
        worst[cell] = max(worst.get(cell, value), value)
    missing = [cell for cell in BLOCKS if cell not in worst]
    if missing:
        raise ngspice.SimulationError(f"no Vce read for {', '.join(missing)}")
    for cell, value in worst.items():
        lane.figure(f"worst_vce_{cell}_v", value)
    lane.figure("overstress_count", lane.measure.overstress_count(log_path))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, lane.measure.MeasureError, ValueError, KeyError) as error:
        print(f"op_vce: {error}", file=sys.stderr)
        sys.exit(1)
