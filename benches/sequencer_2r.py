import os
import subprocess
import sys

from benches.sequencer import (ARMED_S, COMP_EN_S, FIRST_EDGE_S, PERIOD_S, RAMP_S, RELEASE_S, RESET_S,
                               ROTATION_S, ROTATIONS, CLOCK_DELAY_S, OUTPUTS, SLOT_CYCLES, ns, rotation_current, stop_s,
                               tolerance_lines)
from benches.spice import ROOT, environment, run
from benches.wires import load, read_wires
from measure.edges import compare, read_reference
from measure.readout import supply_current
from measure.waveform import MeasurementError, crossings, read_table, value_at

WIRES = os.path.join(ROOT, "benches", "bacsint_2r_wires.spice")
PHASES = tuple(f"ph_{kind}{k}" for kind in "srdp" for k in range(4))
RANGE_OUTPUTS = ("strobe", "mux_c", "mux_f", "rng")
SIGNALS = PHASES + RANGE_OUTPUTS
MARGIN_S = 5e-9

# fine-bus source: vout_f above vth for the second rotation after reset and every other one after it
FINE_LOW_V = 1.1
FINE_HIGH_V = 1.4
THRESHOLD_V = 1.25
FINE_DELAY_S = RESET_S + ROTATION_S
FINE_EDGE_S = 1e-9
FINE_WIDTH_S = ROTATION_S - FINE_EDGE_S
FINE_PERIOD_S = 2 * ROTATION_S

# The RTL's comparator decides this long after the rising strobe. It must stay under the testbench's 1 ns
# settling time, or the decision is listed on the clock edge after its strobe.
DECISION_DELAY_S = 0.5e-9

TESTBENCH = os.path.join(ROOT, "tb", "csi_sequencer_2r_edges.sv")
RTL = [os.path.join(ROOT, "rtl", name) for name in ("csi_sequencer_2r.sv", "csi_sequencer.sv")]


def loads():
    """Wire loads of the two-range top on every line of the sequencer and on every driver output."""
    wires = read_wires(WIRES)
    lines = [f"cwire_{net} {net} 0 {load(wires, net):.5g}" for net in PHASES + RANGE_OUTPUTS + ("decision",)]
    for bank in "cf":
        for k in range(4):
            lines += [f"cwire_{output}_{bank}{k} {output}_{bank}{k} 0 {load(wires, f'{output}_{bank}{k}'):.5g}"
                      for output in OUTPUTS]
    return "\n".join(lines)


def drivers():
    lines = []
    for bank in "cf":
        for k in range(4):
            outputs = " ".join(f"{output}_{bank}{k}" for output in OUTPUTS)
            lines.append(f"xdriver_{bank}{k} ph_s{k} ph_r{k} ph_d{k} ph_p{k} {outputs} vdd_load 0 csi_nonoverlap")
    return "\n".join(lines)


# trtol=3, which serves bacsint's sequencer, put 182 edges on wrong clock edges at ff_hot here, so every run of
# this bench keeps trtol=1
def deck(env, stop, record, tolerance=1):
    phases = " ".join(PHASES)
    probes = "v(clk) v(rst_n) v(decision) " + " ".join(f"v({net})" for net in PHASES + RANGE_OUTPUTS) + " i(vsupply)"
    return f"""bacsint_2r sequencer alone, routed gates as transistors, {ns(stop)} from power-up into the loads of the two-range top
.include {env['header']}
.include {env['netlist']}

* supply ramp, reset held until 300 ns, as in the function bench
vsupply vdd 0 pwl(0 0 {ns(RAMP_S)} {{vdd}})
vlogic logic_hi 0 pwl(0 0 {ns(RAMP_S)} {{vdd}})
vreset reset_source 0 pwl(0 0 {ns(RESET_S)} 0 {ns(RESET_S + 1e-9)} {{vdd}})
rreset reset_source rst_n 100
rcomp logic_hi comp_en 100

* 40 MHz clock, first rising edge after reset at 310.5 ns
vclock clock_source 0 pulse(0 {{vdd}} {ns(CLOCK_DELAY_S)} 1n 1n 11.5n {ns(PERIOD_S)})
rclock clock_source clk 100

xsequencer clk rst_n comp_en decision {phases} strobe mux_c mux_f rng vdd 0 csi_sequencer_2r

* The loads have a supply of their own, so that vsupply carries the sequencer's current alone. The
* comparator sees vout_f above vth for one rotation in two, as in the function bench.
vload vdd_load 0 pwl(0 0 {ns(RAMP_S)} {{vdd}})
{drivers()}
vfine fine_source 0 pulse({FINE_LOW_V} {FINE_HIGH_V} {ns(FINE_DELAY_S)} {ns(FINE_EDGE_S)} {ns(FINE_EDGE_S)} {ns(FINE_WIDTH_S)} {ns(FINE_PERIOD_S)})
rfine fine_source vout_f 1.5k
vthreshold vth_source 0 {THRESHOLD_V}
rthreshold vth_source vth 100
xcomparator vout_f vth strobe decision decision_b vdd_load 0 csi_comparator
xmux vout_c vout_f vout mux_c mux_f vdd_load 0 csi_outmux
rcoarse vout_c 0 1meg
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrng_load rng 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* estimated wire loads of the two-range top
{loads()}

{tolerance_lines(tolerance)}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {probes}
tran 0.1n {ns(stop)} 0 1n
wrdata {record} {probes}
.endc
.end
"""


def simulate(env, stop, name, tolerance=1):
    record = f"{name}.dat"
    run(deck(env, stop, record, tolerance), name, env["folder"], [record])
    columns = ["v(clk)", "v(rst_n)", "v(decision)", "i(vsupply)"] + [f"v({net})" for net in PHASES + RANGE_OUTPUTS]
    raw = read_table(os.path.join(env["folder"], record), columns)
    table = {"time": raw["time"], "i(vsupply)": raw["i(vsupply)"]}
    table.update({column[2:-1]: raw[column] for column in columns if column.startswith("v(")})
    return table


def alone_current(env):
    """The routed two-range sequencer's own supply current, in amperes, over one rotation from the first Read
    slot, with every integrator armed and the comparator strobed and the mux switched every slot."""
    table = simulate(env, ARMED_S + ROTATION_S + MARGIN_S, "sequencer_alone")
    return supply_current(table, "i(vsupply)", ARMED_S, ARMED_S + ROTATION_S)


def fine_window():
    """The times at which the fine-bus source first crosses vth upwards and then downwards."""
    swing = FINE_HIGH_V - FINE_LOW_V
    high = FINE_DELAY_S + FINE_EDGE_S * (THRESHOLD_V - FINE_LOW_V) / swing
    low = FINE_DELAY_S + FINE_EDGE_S + FINE_WIDTH_S + FINE_EDGE_S * (FINE_HIGH_V - THRESHOLD_V) / swing
    return high, low


def reference(folder, edges, decision_start):
    """The RTL's edges of every output and of the decision under the deck's stimulus, from Icarus. The
    testbench's comparator latches the fine-bus source against vth on every rising strobe, starting from
    decision_start, the level of the deck's comparator at the release."""
    image = os.path.join(folder, "rtl_edges_2r.vvp")
    top = "csi_sequencer_2r_edges"
    high, low = fine_window()
    settings = {"FIRST_EDGE_PS": FIRST_EDGE_S, "PERIOD_PS": PERIOD_S, "RELEASE_PS": RELEASE_S,
                "COMP_EN_PS": COMP_EN_S, "FINE_HIGH_PS": high, "FINE_LOW_PS": low,
                "FINE_PERIOD_PS": FINE_PERIOD_S, "DECISION_DELAY_PS": DECISION_DELAY_S}
    command = ["iverilog", "-g2012", "-o", image, f"-P{top}.EDGES={edges}",
               f"-P{top}.DECISION_START={int(decision_start)}"]
    command += [f"-P{top}.{name}={round(value * 1e12)}" for name, value in settings.items()]
    try:
        compiled = subprocess.run(command + [TESTBENCH] + RTL, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog failed on the RTL: {compiled.stderr.strip()[:400]}")
        simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise MeasurementError(f"cannot run Icarus: {error}") from error
    path = os.path.join(folder, "rtl_edges_2r.txt")
    with open(path, "w") as handle:
        handle.write(simulated.stdout)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise MeasurementError(f"vvp exited with {simulated.returncode} on the RTL: {simulated.stderr.strip()[:400]}")
    return read_reference(path, SIGNALS + ("decision",))


def part(listed, names):
    """The RTL's list cut down to some of its signals."""
    return {"release": listed["release"], "clocks": listed["clocks"],
            "levels": {name: listed["levels"][name] for name in names},
            "edges": [edge for edge in listed["edges"] if edge[0] in names]}


def decision_start(table, vdd):
    """The comparator's level at the release of reset in the record, 1 or 0."""
    releases = crossings(table["time"], table["rst_n"], vdd / 2, +1)
    if len(releases) != 1:
        raise MeasurementError(f"rst_n rises {len(releases)} times in the record, expected once")
    return int(value_at(table["time"], table["decision"], releases[0]) > vdd / 2)


def judge(table, listed, vdd):
    """The outputs against the RTL, and the deck's decision against the one that the RTL was given; a
    decision on another clock edge counts as a wrong edge too, because the RTL's outputs then follow
    another input than the transistors'."""
    result = compare(table, part(listed, SIGNALS), vdd, SIGNALS)
    decided = compare(table, part(listed, ("decision",)), vdd, ("decision",))
    result["decision_wrong_edges"] = decided["wrong_edges"]
    result["decision_edges"] = decided["edges"]
    result["wrong"] = result["wrong"] + decided["wrong"]
    result["wrong_edges"] += decided["wrong_edges"]
    return result


def main():
    env = environment()
    table = simulate(env, stop_s(ROTATIONS), "sequencer_2r")
    listed = reference(env["folder"], ROTATIONS * 4 * SLOT_CYCLES, decision_start(table, env["vdd"]))
    result = judge(table, listed, env["vdd"])

    start, end = result["window_s"]
    print(f"window from {start * 1e9:.2f} to {end * 1e9:.2f} ns, {result['clock_edges']} clock edges", file=sys.stderr)
    for line in result["wrong"]:
        print(f"wrong edge: {line}", file=sys.stderr)

    print(f"wrong_edges = {result['wrong_edges']}")
    print(f"decision_wrong_edges = {result['decision_wrong_edges']}")
    print(f"skew_ns = {result['skew_s'] * 1e9:.4f}")
    print(f"delay_ns = {result['delay_s'] * 1e9:.4f}")
    print(f"delay_rise_ns = {result['delay_rise_s'] * 1e9:.4f}")
    print(f"delay_fall_ns = {result['delay_fall_s'] * 1e9:.4f}")
    print(f"edges = {result['edges']}")
    print(f"decision_edges = {result['decision_edges']}")
    print(f"idd_ma = {rotation_current(table, 0) * 1e3:.5f}")
    print(f"idd_last_ma = {rotation_current(table, ROTATIONS - 1) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sequencer_2r: {error}", file=sys.stderr)
        sys.exit(1)
