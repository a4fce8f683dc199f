import glob
import math
import os
import re
import shutil
import subprocess

from benches.gates import BUSES, subcircuits, to_verilog
from benches.logic import GATE_NETLIST, kit_folder
from benches.spice import ROOT
from measure.waveform import MeasurementError, crossings

NAME = "csi_sequencer_cosim"
PORTS = ["clk", "rst_n", "comp_en"] + [f"{bus}{bit}" for bus in BUSES for bit in range(4)] + ["vdd", "vss"]
PHASES = PORTS[3:-2]
INPUTS = PORTS[:3]
CHECK_LINE = "cosim: phase check armed"
UNKNOWN_LINE = "cosim: unknown phases"

# every flop updates 1 ps after its clock in Icarus, because the kit's 1 ns alone is later than the Liberty
# clock-to-Q at every corner; zero would race the flops of the counter
UNIT_DELAY = "#0.001"
UNIT_DELAY_S = 1e-12
ADC_DELAY_S = 1e-12
MINIMUM_DELAY_S = 1e-12
TIMEPOINT_AFTER_S = 1e-12

# leaf slew of the routed clock tree in the flow's final report: 0.12 ns slow, 0.05 ns fast, tt taken between
CLOCK_SLEW_NS = {"ss": 0.12, "tt": 0.08, "ff": 0.05}

# wire between a flop and the buffer that the flow placed after it, short beside the port's line
BUFFER_WIRE_PF = 0.002

# Effective load of a csi_nonoverlap phase pin on a rising and a falling phase, fitted to the clock-to-phase
# delays of the tt function deck. Its gates hold about 16 fF, and the rest is the extracted wiring with its
# coupling to the phase lines that switch on the same clock edge.
DRIVER_INPUT_F = {"ph_s": {"rise": 50e-15, "fall": 71e-15}, "ph_r": {"rise": 63e-15, "fall": 43e-15},
                  "ph_d": {"rise": 55e-15, "fall": 73e-15}, "ph_p": {"rise": 82e-15, "fall": 60e-15}}


# the block that the function bench of bacsint co-simulates; the ports of the bench subcircuit are those of
# netlist/bacsint.spice's csi_sequencer
SEQUENCER = {"module": "csi_sequencer", "name": NAME, "ports": PORTS, "inputs": INPUTS, "outputs": PHASES,
             "input_f": None, "netlist": GATE_NETLIST, "verilog": to_verilog}

def wrapper(gates, block=None):
    """The gate netlist behind one input vector (clk, rst_n, comp_en and any further input) and one output
    vector of its registered outputs, with the check that flags unknown outputs once reset is released and a
    clock edge has passed."""
    block = block or SEQUENCER
    inputs, outputs = block["inputs"], block["outputs"]
    order = ", ".join(bus_bit(output) for output in outputs)
    buses = list(dict.fromkeys(bus_bit(output).split("[")[0] for output in outputs if "[" in bus_bit(output)))
    scalars = [output for output in outputs if "[" not in bus_bit(output)]
    connections = [f".{name}({name})" for name in inputs + buses + scalars]
    declarations = ([f"  wire [3:0] {', '.join(buses)};"] if buses else []) + \
                   ([f"  wire {', '.join(scalars)};"] if scalars else [])
    return f"""`timescale 1ns/1ps
module {block['name']} (input [{len(inputs) - 1}:0] controls, output [{len(outputs) - 1}:0] phases);
{chr(10).join(f"  wire {name} = controls[{len(inputs) - 1 - index}];" for index, name in enumerate(inputs))}
{chr(10).join(declarations)}
  reg armed = 1'b0;

  {block['module']} sequencer ({', '.join(connections)});

  // the first node of a bridge vector is its top bit
  assign phases = {{{order}}};

  // unknown outputs after reset
  always @(posedge clk)
    if (rst_n === 1'b1 && !armed) begin
      armed <= 1'b1;
      $display("{CHECK_LINE} at %0.3f ns", $realtime);
    end

  always @(negedge clk)
    if (armed && ^phases === 1'bx)
      $display("{UNKNOWN_LINE} %b at %0.3f ns", phases, $realtime);
endmodule

{gates}"""


def bus_bit(port):
    """A phase port as its bus bit (ph_s0 is ph_s[0]); any other port stands alone."""
    match = re.fullmatch(r"(ph_[srdp])(\d)", port)
    return f"{match.group(1)}[{match.group(2)}]" if match else port


def gate_netlist(path=None):
    """The routed netlist of the sequencer converted to SPICE, with the kit's cells for their port order."""
    path = os.path.join(ROOT, path or GATE_NETLIST)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"no gate netlist of the routed sequencer ({error}); run make build") from error
    with open(os.path.join(kit_folder(), "spice", "sky130_fd_sc_hd.spice")) as handle:
        return text + "\n" + handle.read()


def compile_wrapper(text, folder, name=NAME):
    """Compile the wrapper with the kit's functional models into a vvp image in folder."""
    if shutil.which("iverilog") is None:
        raise MeasurementError("iverilog is not on PATH, so the sequencer cannot be co-simulated")
    source = os.path.join(folder, f"{name}.v")
    image = os.path.join(folder, f"{name}.vvp")
    with open(source, "w") as handle:
        handle.write(text)
    verilog = os.path.join(kit_folder(), "verilog")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", name, "-o", image,
               source, os.path.join(verilog, "primitives.v"), os.path.join(verilog, "sky130_fd_sc_hd.v")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise MeasurementError(f"iverilog failed on the co-simulated sequencer: {compiled.stderr.strip()[:400]}")
    return image


def phase_drivers(text, top="csi_sequencer", outputs=PHASES):
    """The kit cell whose output drives each phase port of the gate netlist, or, where the flow put a buffer
    between a flop and the port, the flop's cell and the buffer's cell as a pair."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasurementError(f"the netlist holds no subcircuit {top}")
    driving = {}
    inputs = {}
    for words in cells[top]["instances"]:
        plain = [word for word in words[1:] if "=" not in word]
        kind, nodes = plain[-1], plain[:-1]
        pins = dict(zip(cells.get(kind, {}).get("ports", []), nodes))
        for pin in ("Q", "X", "Y"):
            if pin in pins:
                node = pins[pin]
                if node in driving:
                    raise MeasurementError(f"{node} is driven by {driving[node][0]} and {kind}")
                driving[node] = (kind, pin)
        inputs[words[0]] = pins.get("A")
    drivers = {}
    for phase in outputs:
        if phase not in driving:
            continue
        kind, pin = driving[phase]
        if pin == "Q":
            drivers[phase] = kind
            continue
        if not re.fullmatch(r"sky130_fd_sc_hd__(buf|clkbuf)_\d+", kind):
            raise MeasurementError(f"{phase} is driven by {kind}, neither a flop nor a buffer")
        source = next((inputs[name] for name, node in buffer_inputs(cells[top], cells, phase)), None)
        if source is None or driving.get(source, ("", ""))[1] != "Q":
            raise MeasurementError(f"the buffer on {phase} is not driven by a flop")
        drivers[phase] = (driving[source][0], kind)
    missing = [phase for phase in outputs if phase not in drivers]
    if missing:
        raise MeasurementError(f"no cell drives {' '.join(missing)} in {top}")
    return drivers


def buffer_inputs(block, cells, output):
    """The instance name and output node of each buffer of a block that drives output."""
    found = []
    for words in block["instances"]:
        plain = [word for word in words[1:] if "=" not in word]
        kind, nodes = plain[-1], plain[:-1]
        pins = dict(zip(cells.get(kind, {}).get("ports", []), nodes))
        if pins.get("X") == output:
            found.append((words[0], output))
    return found


def liberty_file(process, temp, vdd, folder=None):
    """The kit Liberty of the process nearest in temperature, then in supply."""
    folder = folder or os.path.join(kit_folder(), "lib")
    found = []
    for path in glob.glob(os.path.join(folder, f"sky130_fd_sc_hd__{process}_*.lib")):
        match = re.fullmatch(rf"sky130_fd_sc_hd__{process}_(n?)(\d+)C_(\d)v(\d+)\.lib", os.path.basename(path))
        if match:
            corner_temp = -float(match.group(2)) if match.group(1) else float(match.group(2))
            corner_vdd = float(f"{match.group(3)}.{match.group(4)}")
            found.append((abs(corner_temp - temp), abs(corner_vdd - vdd), path))
    if not found:
        raise MeasurementError(f"no Liberty of process {process} in {folder}")
    return min(found)[2]


def group(text, header):
    """The body of the first group whose header matches, braces balanced."""
    match = re.search(header, text)
    if not match:
        return None
    start = text.index("{", match.end())
    depth = 0
    for at in range(start, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:at]
    raise MeasurementError(f"unbalanced group {header}")


def numbers(text, where):
    try:
        return [float(value) for value in re.sub(r'[\\"\s]', "", text).split(",") if value]
    except ValueError as error:
        raise MeasurementError(f"cannot read the numbers of {where}: {error}") from error


def clock_to_q_tables(liberty_text, cell):
    """Delay and transition tables of a flop's Q from the rising clock."""
    return arc_tables(liberty_text, cell, "Q", "CLK", "rising_edge")


def buffer_tables(liberty_text, cell):
    """Delay and transition tables of a buffer's X from its input A."""
    return arc_tables(liberty_text, cell, "X", "A", None)


def input_capacitance(liberty_text, cell, pin="A"):
    """A cell input's capacitance in the Liberty's unit (pF)."""
    body = group(liberty_text, rf'cell\s*\(\s*"{cell}"\s*\)')
    text = group(body, rf'pin\s*\(\s*"{pin}"\s*\)') if body is not None else None
    found = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", text or "")
    if not found:
        raise MeasurementError(f"the Liberty gives no input capacitance of {cell} {pin}")
    return float(found.group(1))


def arc_tables(liberty_text, cell, output, related, timing_type):
    """Delay and transition tables of one timing arc of a cell, from related to output; timing_type None takes
    the arc that has none or a combinational one."""
    body = group(liberty_text, rf'cell\s*\(\s*"{cell}"\s*\)')
    if body is None:
        raise MeasurementError(f"the Liberty has no cell {cell}")
    pin = group(body, rf'pin\s*\(\s*"{output}"\s*\)')
    if pin is None:
        raise MeasurementError(f"{cell} has no pin {output}")
    for timing in re.finditer(r"timing\s*\(\s*\)", pin):
        text = group(pin[timing.start():], r"timing\s*\(\s*\)")
        kind = re.search(r'timing_type\s*:\s*"(\w+)"', text)
        wanted = kind.group(1) == timing_type if timing_type else (kind is None or kind.group(1) == "combinational")
        if not (re.search(rf'related_pin\s*:\s*"{related}"', text) and wanted):
            continue
        tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = group(text, rf"\b{name}\s*\(")
            if table is None:
                raise MeasurementError(f"{cell} {output} has no {name}")
            where = f"{cell} {name}"
            parts = {key: re.search(rf"{key}\s*\((.*?)\)\s*;", table, re.DOTALL) for key in ("index_1", "index_2", "values")}
            if not all(parts.values()):
                raise MeasurementError(f"{where} lacks an index or its values")
            slews, loads = numbers(parts["index_1"].group(1), where), numbers(parts["index_2"].group(1), where)
            values = numbers(parts["values"].group(1), where)
            if len(values) != len(slews) * len(loads):
                raise MeasurementError(f"{where} holds {len(values)} values for a {len(slews)} by {len(loads)} table")
            tables[name] = (slews, loads, [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))])
        return tables
    raise MeasurementError(f"{cell} {output} has no {(timing_type or 'combinational').replace('_', '-')} timing from {related}")


def interpolate(table, slew, load):
    """Bilinear lookup in a Liberty table, in its own units (ns, pF); no extrapolation."""
    slews, loads, values = table

    def cell_of(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise MeasurementError(f"{value} lies outside the table's index {axis[0]} to {axis[-1]}")
        at = max(index for index in range(len(axis) - 1) if axis[index] <= value) if value < axis[-1] else len(axis) - 2
        return at, (value - axis[at]) / (axis[at + 1] - axis[at])

    row, u = cell_of(slews, slew)
    column, v = cell_of(loads, load)
    low = values[row][column] * (1 - v) + values[row][column + 1] * v
    high = values[row + 1][column] * (1 - v) + values[row + 1][column + 1] * v
    return low * (1 - u) + high * u


def port_lag(ramp, tau):
    """Time from the start of a 0 to 100 % ramp of length ramp until its RC-filtered copy passes 50 %."""
    def level(t):
        if tau <= 0:
            return min(t / ramp, 1.0)
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2


def phase_edges(drivers, loads, liberty_text, slew_ns, outputs=PHASES, input_f=None):
    """Clock-to-Q, ramp times and output resistance of the flop on each phase at its line's load, which is
    the line's wire and the input of what it drives (input_f, by default that of one csi_nonoverlap). Where a
    buffer follows the flop, the flop drives the buffer's input and the buffer drives the line."""
    input_f = input_f or {phase: DRIVER_INPUT_F[phase[:-1]] for phase in outputs}
    flops = {driver if isinstance(driver, str) else driver[0] for driver in drivers.values()}
    buffers = {driver[1] for driver in drivers.values() if not isinstance(driver, str)}
    tables = {cell: clock_to_q_tables(liberty_text, cell) for cell in flops}
    tables.update({cell: buffer_tables(liberty_text, cell) for cell in buffers})
    step_pf = 0.005
    edges = {}
    for phase in outputs:
        if phase not in loads:
            raise MeasurementError(f"no load for {phase}")
        driver = drivers[phase]
        chain = [driver] if isinstance(driver, str) else list(driver)
        edge = {"cell": "+".join(chain)}
        slopes = []
        for name in ("rise", "fall"):
            load = loads[phase] + input_f[phase][name]
            load_pf = load * 1e12
            slew, before = slew_ns, 0.0
            if len(chain) == 2:
                inner_pf = input_capacitance(liberty_text, chain[1]) + BUFFER_WIRE_PF
                before = interpolate(tables[chain[0]][f"cell_{name}"], slew_ns, inner_pf)
                slew = interpolate(tables[chain[0]][f"{name}_transition"], slew_ns, inner_pf)
            table = tables[chain[-1]]
            delay = table[f"cell_{name}"]
            edge[f"load_{name}"] = load
            edge[name] = (before + interpolate(delay, slew, load_pf)) * 1e-9
            edge[f"t_{name}"] = interpolate(table[f"{name}_transition"], slew, load_pf) * 1e-9
            slopes.append((interpolate(delay, slew, load_pf + step_pf) - interpolate(delay, slew, load_pf - step_pf))
                          * 1e-9 / (2 * step_pf * 1e-12))
        # output resistance from the slope of clock-to-Q with load, rise and fall averaged
        edge["resistance"] = sum(slopes) / len(slopes)
        edges[phase] = edge
    return edges


def edge_delays(edges):
    """The d_cosim delay shared by every phase, and each phase's own rise and fall delay after it, so that
    each port crosses VDD/2 one clock-to-Q after the clock does. An edge whose bridge alone is later than
    that gets no delay of its own."""
    rests = {}
    for phase, edge in edges.items():
        rests[phase] = {name: edge[name] - port_lag(edge[f"t_{name}"], edge["resistance"] * edge[f"load_{name}"])
                        - TIMEPOINT_AFTER_S - ADC_DELAY_S - UNIT_DELAY_S for name in ("rise", "fall")}
    shared = max(min(rest for phase in rests.values() for rest in phase.values()) - MINIMUM_DELAY_S,
                 MINIMUM_DELAY_S)
    own = {phase: {name: max(rest - shared, MINIMUM_DELAY_S) for name, rest in phase_rests.items()}
           for phase, phase_rests in rests.items()}
    return shared, own


def subcircuit(image, vdd, edges, clock_edges, block=None):
    """The bench subcircuit with the ports of the sequencer around the co-simulated gate netlist."""
    block = block or SEQUENCER
    inputs, outputs = block["inputs"], block["outputs"]
    delayed = " ".join(f"{name}_d" for name in inputs)
    if not clock_edges:
        raise MeasurementError("no clock edge to place a timepoint at")
    shared, own = edge_delays(edges)
    corners = " ".join(f"{(edge + TIMEPOINT_AFTER_S) * 1e9:.4f}n 0" for edge in clock_edges)
    lines = [f".subckt {block['name']} {' '.join(block['ports'])}",
             "",
             "* one threshold at VDD/2, so that no clock edge reads as unknown",
             f"aclock [{' '.join(inputs)}] [{delayed}] cosim_in",
             f".model cosim_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}"
             f" rise_delay={ADC_DELAY_S:.3g} fall_delay={ADC_DELAY_S:.3g}",
             "",
             "* The clock bridge reads clk at the first timepoint past VDD/2, up to 0.2 ns late on a linear",
             "* edge, so the corners of this idle source place a timepoint 1 ps after every clock crossing.",
             f"vsteps steps vss pwl(0 0 {corners})",
             "",
             "* Icarus must answer within the d_cosim delay of the analog step that brought the clock,",
             "* else the step is cut and ngspice can return to a time that Icarus has passed; so the flops",
             "* answer at once and the shortest rest of the clock-to-Q is the d_cosim delay",
             f"asequencer [{delayed}] [{' '.join(f'{phase}_d' for phase in outputs)}] cosim_gates",
             f'.model cosim_gates d_cosim simulation="ivlng" sim_args=["{image}"] delay={shared:.4g}',
             "",
             "* Rest of each flop's clock-to-Q, then its Liberty transitions at the line's load through one",
             "* resistor for both edges. At tt a port rose within 15 % of the Liberty's 20 to 80 % time and",
             "* fell 50 to 60 % slower, because the flop pulls down harder than the mean resistance."]
    for phase in outputs:
        edge = edges[phase]
        lines += [f"ab{phase} {phase}_d {phase}_b cosim_{phase}_delay",
                  f".model cosim_{phase}_delay d_buffer rise_delay={own[phase]['rise']:.4g}"
                  f" fall_delay={own[phase]['fall']:.4g}",
                  f"a{phase} [{phase}_b] [{phase}_q] cosim_{phase}",
                  f".model cosim_{phase} dac_bridge out_low=0 out_high={vdd:.4g}"
                  f" t_rise={edge['t_rise']:.4g} t_fall={edge['t_fall']:.4g}",
                  f"r{phase} {phase}_q {phase} {edge['resistance']:.4g}"]
    lines.append(f".ends {block['name']}")
    return "\n".join(lines) + "\n"


def build(folder, corner, loads, clock_edges, netlist=None, block=None):
    """Compile the routed sequencer for one corner and return its subcircuit text and the phase edges."""
    block = block or SEQUENCER
    text = gate_netlist(netlist or block["netlist"])
    process = corner["process"]
    if process not in CLOCK_SLEW_NS:
        raise MeasurementError(f"no clock slew for process {process!r}")
    library = liberty_file(process, corner["temp"], corner["vdd"])
    with open(library) as handle:
        edges = phase_edges(phase_drivers(text, block["module"], block["outputs"]), loads, handle.read(),
                            CLOCK_SLEW_NS[process], block["outputs"], block["input_f"])
    image = compile_wrapper(wrapper(block["verilog"](text), block), folder, block["name"])
    return subcircuit(image, corner["vdd"], edges, clock_edges, block), {"library": library, "edges": edges}


def unknowns(log_text):
    """Cycles with an unknown phase after reset in the co-simulation's log, failing if the check never ran."""
    if not re.search(rf"^{CHECK_LINE} at ", log_text, re.MULTILINE):
        raise MeasurementError("the co-simulated sequencer never armed its phase check")
    return len(re.findall(rf"^{UNKNOWN_LINE} ", log_text, re.MULTILINE))


def clock_to_phase(table, clock, columns, vdd, after):
    """Delay from the last rising clock crossing of VDD/2 to each crossing of every phase column after a time,
    as lists of rising and falling delays."""
    edges = [edge for edge in crossings(table["time"], table[clock], vdd / 2, +1) if edge > after]
    if not edges:
        raise MeasurementError(f"no rising clock edge after {after:.3g} s")
    delays = {}
    for phase, column in columns.items():
        if column not in table:
            raise MeasurementError(f"the record lacks {column}")
        delays[phase] = {}
        for name, direction in (("rise", +1), ("fall", -1)):
            found = []
            for instant in crossings(table["time"], table[column], vdd / 2, direction):
                earlier = [edge for edge in edges if edge < instant]
                if instant > edges[0] and earlier:
                    found.append(instant - earlier[-1])
            if not found:
                raise MeasurementError(f"{phase} never {name}s after {after:.3g} s")
            delays[phase][name] = found
    return delays


def worst_delay_error(measured, edges):
    """The largest distance of a measured clock-to-phase delay from its flop's Liberty clock-to-Q."""
    worst = 0.0
    for phase, edge in edges.items():
        if phase not in measured:
            raise MeasurementError(f"no measured delay of {phase}")
        for name in ("rise", "fall"):
            worst = max([worst] + [abs(delay - edge[name]) for delay in measured[phase][name]])
    return worst
