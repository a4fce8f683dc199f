#!/usr/bin/env python3
import argparse
import os
import re
import sys

GROUNDS = {"0", "vss"}
SKIPPED_PORTS = {"vdd", "vss"}


class WireError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def value(text, where):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpa]?)", text.lower())
    if not match:
        raise WireError(f"cannot read the capacitance {text!r} in {where}")
    return float(match.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}[match.group(2)]


def subcircuits(text, where):
    """Ports and body lines of every subcircuit in a netlist."""
    found = {}
    name = None
    for words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
        elif keyword.startswith(".ends"):
            name = None
        elif name:
            found[name]["body"].append(words)
    if not found:
        raise WireError(f"no subcircuit in {where}")
    return found


def net_capacitance(body, where):
    """Total parasitic capacitance on each net, a coupling capacitor counted on both of its nets."""
    totals = {}
    count = 0
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WireError(f"cannot read {' '.join(words)!r} in {where}")
        farads = value(words[3], where)
        count += 1
        for net in words[1:3]:
            if net.lower() not in GROUNDS:
                totals[net] = totals.get(net, 0.0) + farads
    if not count:
        raise WireError(f"no parasitic capacitor in {where}")
    return totals


def top_wires(top_text, macro_text, leaf_texts, top="bacsint"):
    """Capacitance of each top-level net of the macro less what its leaves' own extractions already hold."""
    schematic = subcircuits(top_text, "the top schematic")
    if top not in schematic:
        raise WireError(f"no .subckt {top} in the top schematic")
    macro = subcircuits(macro_text, "the macro extraction")
    if top not in macro:
        raise WireError(f"no .subckt {top} in the macro extraction")
    total = net_capacitance(macro[top]["body"], "the macro extraction")

    leaves = {}
    for name, text in leaf_texts.items():
        for cell, content in subcircuits(text, f"the extraction of {name}").items():
            leaves[cell] = (content["ports"], net_capacitance(content["body"], f"the extraction of {cell}"))

    ports = set(schematic[top]["ports"])
    own = {}
    for words in schematic[top]["body"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes[-1].lower()
        if cell not in leaves:
            raise WireError(f"no extraction of {cell}, which {words[0]} instantiates")
        leaf_ports, leaf_caps = leaves[cell]
        if len(leaf_ports) != len(nodes) - 1:
            raise WireError(f"{words[0]} has {len(nodes) - 1} nodes, {cell} {len(leaf_ports)} ports")
        for port, net in zip(leaf_ports, nodes[:-1]):
            own[net] = own.get(net, 0.0) + leaf_caps.get(port, 0.0)

    wires = {}
    for net in sorted(own):
        if net in SKIPPED_PORTS or (net in ports and net not in ("vin", "vref", "vout")):
            continue
        if net not in total:
            raise WireError(f"net {net} has no capacitance in the macro extraction")
        wires[net] = max(total[net] - own[net], 0.0)
    return wires


def include_text(wires, source):
    lines = [f"* wire loads of the top level of bacsint, node to vss, written by scripts/wire_loads.py from {source}",
             "* each is the net's capacitance in the extracted macro less what the extractions of its leaves hold,",
             "* and the benches of signoff/bacsint.toml splice them into the bacsint schematic"]
    lines += [f"cwire_{net} {net} vss {farads * 1e15:.2f}f" for net, farads in wires.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("top")
    parser.add_argument("macro")
    parser.add_argument("leaves", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", required=True)
    arguments = parser.parse_args()
    texts = {}
    for path in [arguments.top, arguments.macro, *arguments.leaves]:
        if not os.path.isfile(path):
            raise WireError(f"missing {path}")
        with open(path) as handle:
            texts[path] = handle.read()
    leaf_texts = {path: texts[path] for path in arguments.leaves}
    wires = top_wires(texts[arguments.top], texts[arguments.macro], leaf_texts)
    with open(arguments.out, "w") as handle:
        handle.write(include_text(wires, arguments.source))
    print(f"{len(wires)} nets, {sum(wires.values()) * 1e15:.1f} fF in all")


if __name__ == "__main__":
    try:
        main()
    except WireError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        sys.exit(1)
