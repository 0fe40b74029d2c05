#!/usr/bin/env python3
"""Writes control lines that measure the largest gate-source and gate-drain voltage of every MOSFET in the channel.

The lines go inside a .control block after the transient, which sets the vector stress_from. A .meas
line would need par(), and ngspice allows at most 99 of those in one deck.
"""

import argparse
import re
import sys
from pathlib import Path

# The kit's standard cells use the hvt PMOS and the special NMOS of their pass gates.
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap|res|diode)_")


class NetlistError(Exception):
    pass


def cards(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.replace("\n+", " ").split("\n"):
        line = re.sub(r"\s+[;$]\s.*", "", line).strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(paths):
    """{name: (ports, [instance words])} of every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        count = 0
        for line in cards(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: a .subckt line without a name")
                if current:
                    raise NetlistError(f"{path}: .subckt {words[1]} begins inside .subckt {current}")
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
                count += 1
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(f"{path}: .ends with no .subckt open")
                current = None
            elif current and keyword[0] == "x":
                found[current][1].append([word.lower() for word in words if "=" not in word])
        if current:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
        if not count:
            raise NetlistError(f"{path}: no .subckt found")
    return found


def mosfets(circuits, top, instance, top_nets, outside=()):
    """(device path, drain, gate, source) for every MOSFET below the top instance, with nets as the deck names them."""
    ports, lines = circuits[top]
    nets = dict(zip(ports, top_nets))
    for words in lines:
        if len(words) < 3:
            raise NetlistError(f"{instance}.{words[0]} in {top} has no nodes")
        name, nodes, model = words[0], words[1:-1], words[-1]
        inner = [nets.get(node, f"{instance}.{node}") for node in nodes]
        if model in outside:
            continue
        if MOSFET.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{instance}.{name} in {top} has {len(nodes)} nodes, not a MOSFET's 4")
            yield f"{instance}.{name}", inner[0], inner[1], inner[2]
        elif model in circuits:
            if len(nodes) != len(circuits[model][0]):
                raise NetlistError(f"{instance}.{name} gives {len(nodes)} nodes for the {len(circuits[model][0])} ports of {model}")
            yield from mosfets(circuits, model, f"{instance}.{name}", inner, outside)
        elif not PASSIVE.match(model):
            raise NetlistError(f"{instance}.{name} in {top} is a {model}, which no given file defines")


def measures(devices, worst=None):
    """The control lines, and the nodes that they read in the order first read."""
    lines = [f"let {worst} = 0"] if worst else []
    nodes = []
    for device, drain, gate, source in devices:
        label = re.sub(r"\W", "_", device)
        for kind, other in (("vgs", source), ("vgd", drain)):
            pair = [node for node in (gate, other) if node != "0"]
            nodes += [node for node in pair if node not in nodes]
            difference = " - ".join(f"v({node})" for node in pair) or "0"
            lines.append(f"let stress_difference = abs({difference})")
            lines.append(f"meas tran stress_{kind}_{label} max stress_difference from=$&stress_from")
            if worst:
                lines.append(f"if stress_{kind}_{label} > {worst}")
                lines.append(f"let {worst} = stress_{kind}_{label}")
                lines.append(f"set {worst}_device = {kind}_{label}")
                lines.append("end")
    if worst:
        lines.append(f"print {worst}")
        lines.append(f"echo largest gate voltage: ${worst}_device")
    return lines, nodes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("circuits", nargs="+", help="the top level's file first, then the blocks")
    parser.add_argument("--top", default="ppg_channel")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--nets", required=True, help="the deck's nets on the top level's ports, in order, with commas")
    parser.add_argument("--outside", default="", help="subcircuits that the deck simulates otherwise, with commas")
    parser.add_argument("--save", help="also write here a .save line of every node that the measures read")
    parser.add_argument("--worst", help="also print the largest of the measures under this name, and its device")
    args = parser.parse_args()
    nets = args.nets.split(",")
    outside = {name.lower() for name in args.outside.split(",") if name}
    try:
        circuits = subcircuits(args.circuits)
        if args.top not in circuits:
            raise NetlistError(f"no .subckt {args.top} in {', '.join(args.circuits)}")
        if len(nets) != len(circuits[args.top][0]):
            raise NetlistError(f"{len(nets)} nets given for the {len(circuits[args.top][0])} ports of {args.top}")
        devices = list(mosfets(circuits, args.top, args.instance, nets, outside))
        if not devices:
            raise NetlistError("no MOSFET was found under the top level")
    except NetlistError as error:
        print(f"stress_measures: {error}", file=sys.stderr)
        return 1

    lines, nodes = measures(devices, args.worst)
    header = f"* Generated by scripts/stress_measures.py from {', '.join(args.circuits)}; do not edit."
    Path(args.output).write_text("\n".join([header] + lines) + "\n")
    if args.save:
        saves = [header] + [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
                            for start in range(0, len(nodes), 8)]
        Path(args.save).write_text("\n".join(saves) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
