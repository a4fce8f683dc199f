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

# Effective load of a csi_nonoverlap phase pin on a rising and a falling phase, fitted to the clock-to-phase
# delays of the tt function deck. Its gates hold about 16 fF, and the rest is the extracted wiring with its
# coupling to the phase lines that switch on the same clock edge.
DRIVER_INPUT_F = {"ph_s": {"rise": 50e-15, "fall": 71e-15}, "ph_r": {"rise": 63e-15, "fall": 43e-15},
                  "ph_d": {"rise": 55e-15, "fall": 73e-15}, "ph_p": {"rise": 82e-15, "fall": 60e-15}}


def wrapper(gates):
    """The gate netlist behind one input vector (clk, rst_n, comp_en) and one output vector of the 16 phases,
    with the check that flags unknown phases once reset is released and a clock edge has passed."""
    order = ", ".join(f"{phase[:-1]}[{phase[-1]}]" for phase in PHASES)
    return f"""`timescale 1ns/1ps
module {NAME} (input [2:0] controls, output [15:0] phases);
  wire clk = controls[2];
  wire rst_n = controls[1];
  wire comp_en = controls[0];
  wire [3:0] {", ".join(BUSES)};
  reg armed = 1'b0;

  csi_sequencer sequencer (.clk(clk), .rst_n(rst_n), .comp_en(comp_en),
    {", ".join(f".{bus}({bus})" for bus in BUSES)});

  // the first node of a bridge vector is its top bit
  assign phases = {{{order}}};

  // unknown phases after reset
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


def gate_netlist(path=None):
    """The routed netlist of the sequencer converted to SPICE, with the kit's cells for their port order."""
    path = path or os.path.join(ROOT, GATE_NETLIST)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"no gate netlist of the routed sequencer ({error}); run make build") from error
    with open(os.path.join(kit_folder(), "spice", "sky130_fd_sc_hd.spice")) as handle:
        return text + "\n" + handle.read()


def compile_wrapper(text, folder):
    """Compile the wrapper with the kit's functional models into a vvp image in folder."""
    if shutil.which("iverilog") is None:
        raise MeasurementError("iverilog is not on PATH, so the sequencer cannot be co-simulated")
    source = os.path.join(folder, f"{NAME}.v")
    image = os.path.join(folder, f"{NAME}.vvp")
    with open(source, "w") as handle:
        handle.write(text)
    verilog = os.path.join(kit_folder(), "verilog")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", NAME, "-o", image,
               source, os.path.join(verilog, "primitives.v"), os.path.join(verilog, "sky130_fd_sc_hd.v")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise MeasurementError(f"iverilog failed on the co-simulated sequencer: {compiled.stderr.strip()[:400]}")
    return image


def phase_drivers(text, top="csi_sequencer"):
    """The kit cell whose output drives each phase port of the gate netlist."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasurementError(f"the netlist holds no subcircuit {top}")
    drivers = {}
    for words in cells[top]["instances"]:
        plain = [word for word in words[1:] if "=" not in word]
        kind, nodes = plain[-1], plain[:-1]
        pins = cells.get(kind, {}).get("ports", [])
        for pin, node in zip(pins, nodes):
            if node in PHASES and pin in ("Q", "X", "Y"):
                if node in drivers:
                    raise MeasurementError(f"{node} is driven by {drivers[node]} and {kind}")
                drivers[node] = kind
    missing = [phase for phase in PHASES if phase not in drivers]
    if missing:
        raise MeasurementError(f"no cell drives {' '.join(missing)} in {top}")
    return drivers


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
    body = group(liberty_text, rf'cell\s*\(\s*"{cell}"\s*\)')
    if body is None:
        raise MeasurementError(f"the Liberty has no cell {cell}")
    pin = group(body, r'pin\s*\(\s*"Q"\s*\)')
    if pin is None:
        raise MeasurementError(f"{cell} has no pin Q")
    for timing in re.finditer(r"timing\s*\(\s*\)", pin):
        text = group(pin[timing.start():], r"timing\s*\(\s*\)")
        if not (re.search(r'related_pin\s*:\s*"CLK"', text) and re.search(r'timing_type\s*:\s*"rising_edge"', text)):
            continue
        tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = group(text, rf"\b{name}\s*\(")
            if table is None:
                raise MeasurementError(f"{cell} Q has no {name}")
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
    raise MeasurementError(f"{cell} Q has no rising-edge timing from CLK")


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


def phase_edges(drivers, loads, liberty_text, slew_ns):
    """Clock-to-Q, ramp times and output resistance of the flop on each phase at its line's load."""
    tables = {cell: clock_to_q_tables(liberty_text, cell) for cell in set(drivers.values())}
    step_pf = 0.005
    edges = {}
    for phase in PHASES:
        if phase not in loads:
            raise MeasurementError(f"no load for {phase}")
        table = tables[drivers[phase]]
        edge = {"cell": drivers[phase]}
        slopes = []
        for name in ("rise", "fall"):
            load = loads[phase] + DRIVER_INPUT_F[phase[:-1]][name]
            load_pf = load * 1e12
            delay = table[f"cell_{name}"]
            edge[f"load_{name}"] = load
            edge[name] = interpolate(delay, slew_ns, load_pf) * 1e-9
            edge[f"t_{name}"] = interpolate(table[f"{name}_transition"], slew_ns, load_pf) * 1e-9
            slopes.append((interpolate(delay, slew_ns, load_pf + step_pf) - interpolate(delay, slew_ns, load_pf - step_pf))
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


def subcircuit(image, vdd, edges, clock_edges):
    """The bench subcircuit with the ports of csi_sequencer around the co-simulated gate netlist."""
    if not clock_edges:
        raise MeasurementError("no clock edge to place a timepoint at")
    shared, own = edge_delays(edges)
    corners = " ".join(f"{(edge + TIMEPOINT_AFTER_S) * 1e9:.4f}n 0" for edge in clock_edges)
    lines = [f".subckt {NAME} {' '.join(PORTS)}",
             "",
             "* one threshold at VDD/2, so that no clock edge reads as unknown",
             "aclock [clk rst_n comp_en] [clk_d rst_n_d comp_en_d] cosim_in",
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
             f"asequencer [clk_d rst_n_d comp_en_d] [{' '.join(f'{phase}_d' for phase in PHASES)}] cosim_gates",
             f'.model cosim_gates d_cosim simulation="ivlng" sim_args=["{image}"] delay={shared:.4g}',
             "",
             "* Rest of each flop's clock-to-Q, then its Liberty transitions at the line's load through one",
             "* resistor for both edges. At tt a port rose within 15 % of the Liberty's 20 to 80 % time and",
             "* fell 50 to 60 % slower, because the flop pulls down harder than the mean resistance."]
    for phase in PHASES:
        edge = edges[phase]
        lines += [f"ab{phase} {phase}_d {phase}_b cosim_{phase}_delay",
                  f".model cosim_{phase}_delay d_buffer rise_delay={own[phase]['rise']:.4g}"
                  f" fall_delay={own[phase]['fall']:.4g}",
                  f"a{phase} [{phase}_b] [{phase}_q] cosim_{phase}",
                  f".model cosim_{phase} dac_bridge out_low=0 out_high={vdd:.4g}"
                  f" t_rise={edge['t_rise']:.4g} t_fall={edge['t_fall']:.4g}",
                  f"r{phase} {phase}_q {phase} {edge['resistance']:.4g}"]
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def build(folder, corner, loads, clock_edges, netlist=None):
    """Compile the routed sequencer for one corner and return its subcircuit text and the phase edges."""
    text = gate_netlist(netlist)
    process = corner["process"]
    if process not in CLOCK_SLEW_NS:
        raise MeasurementError(f"no clock slew for process {process!r}")
    library = liberty_file(process, corner["temp"], corner["vdd"])
    with open(library) as handle:
        edges = phase_edges(phase_drivers(text), loads, handle.read(), CLOCK_SLEW_NS[process])
    image = compile_wrapper(wrapper(to_verilog(text)), folder)
    return subcircuit(image, corner["vdd"], edges, clock_edges), {"library": library, "edges": edges}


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
