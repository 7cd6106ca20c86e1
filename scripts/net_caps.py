#!/usr/bin/env python3
"""Print the capacitance on nets of a flat extracted netlist: every capacitor that touches the net, summed."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale factor and an optional F for farad, as SPICE reads 1.5f, 2e-15 or 0.5fF
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"cannot read the capacitor value {text!r}")
    number, scale = match.groups()
    return float(number) * SCALE[scale.lower()] if scale else float(number)


def cards(raw_lines):
    """The netlist's cards, with continuation lines joined and comments dropped."""
    lines = []
    for raw in raw_lines:
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def capacitors(path, lines=None):
    """(node, node, farads) for each capacitor of the netlist at PATH, or of the cards LINES."""
    found = []
    for line in cards(path.read_text().splitlines()) if lines is None else lines:
        if line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"cannot read the capacitor line {line!r}")
        found.append((fields[1], fields[2], farads(fields[3])))
    return found


def subckt_view(path, cell):
    """Whether subcircuit CELL in PATH is an extraction, and its wiring capacitance in farads.

    signoff writes a comment naming the extractor above an extracted cell,
    and an extraction holds the wiring as plain capacitors, which the
    schematics' devices never are.
    """
    raw = path.read_text().splitlines()
    head = [k for k, line in enumerate(raw) if line.split()[:2] == [".subckt", cell]]
    if len(head) != 1:
        raise NetlistError(f"{path} holds {len(head)} subcircuits named {cell}")
    start = head[0]
    end = next((k for k in range(start + 1, len(raw)) if raw[k].split()[:1] in ([".ends"], [".subckt"])), None)
    if end is None or raw[end].split()[0] != ".ends":
        raise NetlistError(f"subcircuit {cell} in {path} has no .ends")
    comment = next((line for line in reversed(raw[:start]) if line.strip()), "")
    wiring = sum(value for _, _, value in capacitors(path, cards(raw[start + 1:end])))
    said = comment.startswith("*") and "extracted" in comment
    if said != (wiring > 0):
        raise NetlistError(f"subcircuit {cell} in {path}: the comment {comment!r} and {wiring * 1e15:.2f} fF "
                           "of wiring disagree")
    return said, wiring


def net_caps(path, nets):
    caps = capacitors(path)
    totals = {}
    for net in nets:
        # SPICE node names are case-insensitive; a capacitor from a net to itself adds nothing
        key = net.lower()
        touching = [value for a, b, value in caps if (a.lower() == key) != (b.lower() == key)]
        if not touching:
            raise NetlistError(f"no capacitor touches net {net} in {path}")
        totals[net] = sum(touching)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/tia.spice"))
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise NetlistError(f"no netlist at {args.netlist}: run signoff extract first")
        totals = net_caps(args.netlist, args.nets)
    except NetlistError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1

    for net, total in totals.items():
        print(f"{net} = {total * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
