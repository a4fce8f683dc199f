import re
from collections import namedtuple

from measure.waveform import MeasurementError

POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}
BUSES = ("ph_s", "ph_r", "ph_d", "ph_p")
SCALARS = ("clk", "rst_n", "comp_en")

# ports of each sequencer in the order of its SPICE subcircuit: inputs, four-bit phase buses, single outputs
Ports = namedtuple("Ports", "inputs buses outputs")
PORTS = {
    "csi_sequencer": Ports(SCALARS, BUSES, ()),
    "csi_sequencer_2r": Ports(SCALARS + ("decision",), BUSES, ("strobe", "mux_c", "mux_f", "rng")),
}


def port_list(top):
    """The subcircuit's ports, supplies last."""
    if top not in PORTS:
        raise MeasurementError(f"no port list for {top}")
    ports = PORTS[top]
    return list(ports.inputs) + [f"{bus}{bit}" for bus in ports.buses for bit in range(4)] + list(ports.outputs) + ["vdd", "vss"]


def subcircuits(text):
    """Every subcircuit of a SPICE text: its ports and its instance lines, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current]["instances"].append(words)
    return found


def to_verilog(text, top="csi_sequencer"):
    """Structural Verilog of the transistor-level sequencer, one kit-cell instance for each X line."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasurementError(f"the netlist holds no subcircuit {top}")
    ports = cells[top]["ports"]
    expected = port_list(top)
    if ports != expected:
        raise MeasurementError(f"{top} has the ports {' '.join(ports)}, expected {' '.join(expected)}")

    wires = set()
    body = []
    for words in cells[top]["instances"]:
        plain = [word for word in words[1:] if "=" not in word]
        kind, nodes = plain[-1], plain[:-1]
        if kind not in cells:
            raise MeasurementError(f"{words[0]}: the netlist does not define {kind}")
        pins = cells[kind]["ports"]
        if len(pins) != len(nodes):
            raise MeasurementError(f"{words[0]}: {len(nodes)} nodes for the {len(pins)} pins of {kind}")
        if all(pin in POWER_PINS for pin in pins):
            continue
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in POWER_PINS:
                if node not in ("vdd", "vss"):
                    raise MeasurementError(f"{words[0]}: supply pin {pin} on {node}")
                continue
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node):
                raise MeasurementError(f"{words[0]}: node name {node} is not a Verilog identifier")
            wires.add(node)
            connections.append(f".{pin}({node})")
        body.append(f"  {kind} {words[0]} ({', '.join(connections)});")
    if not body:
        raise MeasurementError(f"{top} holds no cell")

    inputs, buses, outputs = PORTS[top]
    driven = [f"output [3:0] {bus}" for bus in buses] + [f"output {name}" for name in outputs]
    lines = [f"module {top} ({', '.join(f'input {name}' for name in inputs)},", f"  {', '.join(driven)});"]
    lines += [f"  wire {name};" for name in sorted(wires - set(inputs) - set(outputs))]
    lines += [f"  assign {bus}[{bit}] = {bus}{bit};" for bus in buses for bit in range(4)]
    lines += body
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def device_count(cells, name):
    """Kit devices in a subcircuit, with every subcircuit that the text defines expanded."""
    total = 0
    for words in cells[name]["instances"]:
        kind = [word for word in words if "=" not in word][-1]
        if kind in cells:
            total += device_count(cells, kind)
        elif kind.startswith("sky130_fd_pr__"):
            total += 1
        else:
            raise MeasurementError(f"{words[0]}: {kind} is neither a subcircuit nor a kit device")
    return total


def check_same_block(gates, simulated, kit, top="csi_sequencer"):
    """The simulated sequencer, extracted or not, must hold exactly the devices of the gate netlist."""
    cells = subcircuits(gates + "\n" + kit)
    drawn = subcircuits(simulated)
    for name, found in (("gate", cells), ("simulated", drawn)):
        if top not in found:
            raise MeasurementError(f"the {name} netlist holds no subcircuit {top}")
    expected = device_count(cells, top)
    if expected == 0:
        raise MeasurementError(f"the gate netlist of {top} expands to no device")
    count = device_count(drawn, top)
    if count != expected:
        raise MeasurementError(f"the simulated {top} holds {count} devices, the gate netlist {expected}")
    return count
