#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ["vdd", "vss"]
WIRE_BASE_FF = 1.0
WIRE_PER_FANOUT_FF = 0.5


class NetlistError(Exception):
    pass


class NameSet:
    """Names already taken, compared without case because ngspice folds it."""

    def __init__(self, names=()):
        self.taken = {name.lower() for name in names}

    def __contains__(self, name):
        return name.lower() in self.taken

    def add(self, name):
        self.taken.add(name.lower())


def kit_cell_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, continuation lines included."""
    ports = {}
    current = None
    with open(path) as library:
        for line in library:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = [w for w in words[2:] if "=" not in w]
            elif words and words[0].startswith("+") and current is not None:
                ports[current].extend(w for w in line.strip()[1:].split() if "=" not in w)
            else:
                current = None
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def load_design(path, top):
    try:
        with open(path) as source:
            design = json.load(source)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a JSON netlist ({error})") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path}: module {top} not found")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return modules


def load_module(path, top):
    return load_design(path, top)[top]


def library_directions(modules, kind):
    """Pin directions of a library cell that the netlist carries as a module, for pins left unconnected."""
    ports = modules.get(kind, {}).get("ports", {})
    return {pin: port.get("direction") for pin, port in ports.items() if isinstance(port, dict)}


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"
    return f"n{name}" if name[0].isdigit() else name


def port_bits(module, order=None):
    """Ports in declaration order or the order given, bus bits ascending, as (name, direction, bit)."""
    declared = list(module["ports"])
    if order:
        if sorted(order) != sorted(declared):
            raise NetlistError(f"port order {' '.join(order)} does not name the ports {' '.join(declared)}")
        declared = order
    result = []
    for name in declared:
        port = module["ports"][name]
        bits = port["bits"]
        width = len(bits)
        offset = port.get("offset", 0)
        indices = [offset + (width - 1 - j if port.get("upto") else j) for j in range(width)]
        pairs = sorted(zip(indices, bits)) if width > 1 else [(None, bits[0])]
        for index, bit in pairs:
            bit_name = spice_name(name) if index is None else f"{spice_name(name)}{index}"
            result.append((bit_name, port["direction"], bit))
    return result


def check_bit(bit, where):
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to constant {bit!r}; map constants to tie cells")
    return bit


def convert(netlist_path, top="csi_sequencer", cell_library=None, port_order=None, wire_loads=True):
    modules = load_design(netlist_path, top)
    module = modules[top]
    cell_ports = read_cell_ports(cell_library or kit_cell_library())

    # port nets
    names = {}
    used = NameSet(SUPPLY_PORTS)
    ports = port_bits(module, port_order)
    output_bits = set()
    driven = set()
    for name, direction, bit in ports:
        check_bit(bit, f"port {name}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        if name in used:
            raise NetlistError(f"port name {name} is used twice")
        names[bit] = name
        used.add(name)
        if direction == "output":
            output_bits.add(bit)
        else:
            driven.add(bit)

    # internal nets, one name for every alias of a bit
    aliases = {}
    for name, net in module["netnames"].items():
        for j, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = spice_name(name) if len(net["bits"]) == 1 else f"{spice_name(name)}_{j}"
                aliases.setdefault(bit, []).append((net.get("hide_name", 0), label))
    for bit, labels in aliases.items():
        hidden, label = min(labels, key=lambda item: (item[0], len(item[1]), item[1]))
        if hidden:
            label = f"n{bit}"
        while label in used:
            label = f"{label}_{bit}"
        names[bit] = label
        used.add(label)

    # cells in the kit's port order
    instances = []
    fanout = {}
    for number, (cell_name, cell) in enumerate(module["cells"].items()):
        where = f"cell {cell_name}"
        kind = cell.get("type", "")
        if kind not in cell_ports:
            raise NetlistError(f"{where}: {kind!r} is not a subcircuit of the cell library")
        connections = cell.get("connections", {})
        directions = {**library_directions(modules, kind), **cell.get("port_directions", {})}
        instance = f"Xu{number}" if cell.get("hide_name") else "X" + spice_name(cell_name)
        while instance in used:
            instance += "_"
        used.add(instance)
        nodes = []
        for pin in cell_ports[kind]:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            if pin not in directions:
                raise NetlistError(f"{where}: pin {pin} has no direction")
            bits = connections.get(pin)
            if not bits:
                if directions[pin] != "output":
                    raise NetlistError(f"{where}: input {pin} is unconnected")
                floating = f"{instance}_{pin}_nc"
                used.add(floating)
                fanout[floating] = 0
                nodes.append(floating)
                continue
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} has {len(bits)} bits")
            bit = check_bit(bits[0], f"{where} pin {pin}")
            if bit not in names:
                label = f"n{bit}"
                while label in used:
                    label = f"{label}_"
                names[bit] = label
                used.add(label)
            if directions[pin] == "output":
                if bit in driven:
                    raise NetlistError(f"{where}: net {names[bit]} has two drivers")
                driven.add(bit)
                fanout.setdefault(names[bit], 0)
            else:
                fanout[names[bit]] = fanout.get(names[bit], 0) + 1
            nodes.append(names[bit])
        extra = set(connections) - set(cell_ports[kind])
        if extra:
            raise NetlistError(f"{where}: pins {sorted(extra)} are not on {kind}")
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    # every net needs a driver
    for bit, name in names.items():
        if name in fanout or bit in output_bits:
            if bit not in driven:
                raise NetlistError(f"net {name} has no driver")
    for bit in output_bits:
        fanout[names[bit]] = fanout.get(names[bit], 0) + 1
    for name, direction, bit in ports:
        fanout.setdefault(name, 0)

    # wire loads, left out of a drawn block, whose extraction gives its own
    loads = []
    for net in sorted(fanout) if wire_loads else []:
        farads = WIRE_BASE_FF + WIRE_PER_FANOUT_FF * fanout[net]
        loads.append(f"Cw_{net} {net} vss {farads:g}f")

    header = [name for name, _, _ in ports] + SUPPLY_PORTS
    lines = [
        f"* {top}, generated by scripts/netlist_to_spice.py from {netlist_path}; do not edit",
        f"* estimated wire loads: {WIRE_BASE_FF:g} fF plus {WIRE_PER_FANOUT_FF:g} fF a fanout on every net"
        if wire_loads else "* no estimated wire loads, because the block is drawn",
        "",
        f".subckt {top} {' '.join(header)}",
        *instances,
        "",
        *loads,
        ".ends",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="csi_sequencer")
    parser.add_argument("--cells", help="SPICE library that defines the cell port order")
    parser.add_argument("--ports", help="port order of the subcircuit, comma separated, where the netlist's differs")
    parser.add_argument("--no-wire-loads", action="store_true", help="leave out the estimated wire loads")
    args = parser.parse_args(argv)
    try:
        order = args.ports.split(",") if args.ports else None
        text = convert(args.netlist, args.top, args.cells, order, not args.no_wire_loads)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
