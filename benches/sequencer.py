import os
import subprocess
import sys

from benches.spice import ROOT, environment, run
from benches.wires import load, read_wires
from measure.edges import PHASES, compare, read_reference
from measure.readout import supply_current
from measure.waveform import MeasurementError, read_table

# stimulus of benches/function.sp
RAMP_S = 100e-9
RESET_S = 300e-9
CLOCK_DELAY_S = 10e-9
PERIOD_S = 25e-9
SLOT_CYCLES = 8
ROTATION_S = 4 * SLOT_CYCLES * PERIOD_S
ROTATIONS = 2

# its VDD/2 crossings, for the RTL run
RELEASE_S = 300.5e-9
COMP_EN_S = 50e-9
FIRST_EDGE_S = 10.5e-9

# the record ends 5 ns after the last rotation, well before the next clock edge
MARGIN_S = 5e-9

# The sequencer's own current is taken over one rotation from the first Read slot, because from there on every
# integrator steps through its phases as in the last rotation of the function bench.
ARMED_S = RESET_S + 2 * SLOT_CYCLES * PERIOD_S

# The edge runs take trtol=3, which kept every edge on its clock edge at every corner and moved the skew by
# under 0.02 ns against trtol=1. The default put 73 edges on wrong clock edges at ff_hot. The sequencer-alone
# run for supply_current keeps trtol=1, because trtol=3 raised its current by 3 uA.
EDGE_TOLERANCE = 3

TESTBENCH = os.path.join(ROOT, "tb", "csi_sequencer_edges.sv")
RTL = os.path.join(ROOT, "rtl", "csi_sequencer.sv")
OUTPUTS = ("s1", "s1_b", "s23", "s23_b", "s4", "s4_b", "s58", "s58_b", "s9", "s9_b")


def loads():
    """Wire loads of the macro on every phase line and on every driver output."""
    wires = read_wires()
    lines = [f"cwire_{phase} {phase} 0 {load(wires, phase):.5g}" for phase in PHASES]
    for k in range(4):
        lines += [f"cwire_{output}_{k} {output}_{k} 0 {load(wires, f'{output}_{k}'):.5g}" for output in OUTPUTS]
    return "\n".join(lines)


def drivers():
    lines = []
    for k in range(4):
        outputs = " ".join(f"{output}_{k}" for output in OUTPUTS)
        lines.append(f"xdriver{k} ph_s{k} ph_r{k} ph_d{k} ph_p{k} {outputs} vdd_driver 0 csi_nonoverlap")
    return "\n".join(lines)


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def stop_s(rotations):
    return RESET_S + rotations * ROTATION_S + MARGIN_S


def deck(env, stop, record, tolerance=1):
    phases = " ".join(PHASES)
    probes = "v(clk) v(rst_n) " + " ".join(f"v({phase})" for phase in PHASES) + " i(vsupply)"
    return f"""bacsint sequencer alone, extracted transistors, {ns(stop)} from power-up into the loads of the macro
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

xsequencer clk rst_n comp_en {phases} vdd 0 csi_sequencer

* the drivers have a supply of their own, so that vsupply carries the sequencer's current alone
vdriver vdd_driver 0 pwl(0 0 {ns(RAMP_S)} {{vdd}})
{drivers()}

* wire loads of the macro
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


def tolerance_lines(tolerance):
    """The truncation tolerance of a run: 1 where a current is measured, EDGE_TOLERANCE where edges are."""
    if tolerance not in (1, EDGE_TOLERANCE):
        raise MeasurementError(f"a truncation tolerance of {tolerance} has no A/B record")
    return f".options trtol={tolerance}"


def simulate(env, stop, name, tolerance=1):
    record = f"{name}.dat"
    run(deck(env, stop, record, tolerance), name, env["folder"], [record])
    raw = read_table(os.path.join(env["folder"], record), ["v(clk)", "v(rst_n)", "i(vsupply)"] +
                     [f"v({phase})" for phase in PHASES])
    table = {"time": raw["time"], "clk": raw["v(clk)"], "rst_n": raw["v(rst_n)"], "i(vsupply)": raw["i(vsupply)"]}
    table.update({phase: raw[f"v({phase})"] for phase in PHASES})
    return table


def rotation_current(table, rotation):
    start = RESET_S + rotation * ROTATION_S
    return supply_current(table, "i(vsupply)", start, start + ROTATION_S)


def alone_current(env):
    """The extracted sequencer's own supply current, in amperes, over one rotation from ARMED_S, when every
    integrator is armed as in the last rotation of the function bench; env is that of benches.spice.environment."""
    table = simulate(env, ARMED_S + ROTATION_S + MARGIN_S, "sequencer_alone")
    return supply_current(table, "i(vsupply)", ARMED_S, ARMED_S + ROTATION_S)


def reference(folder, edges):
    """The RTL's phase edges under the deck's stimulus, from Icarus."""
    image = os.path.join(folder, "rtl_edges.vvp")
    top = "csi_sequencer_edges"
    settings = {"FIRST_EDGE_PS": FIRST_EDGE_S, "PERIOD_PS": PERIOD_S, "RELEASE_PS": RELEASE_S,
                "COMP_EN_PS": COMP_EN_S}
    command = ["iverilog", "-g2012", "-o", image, f"-P{top}.EDGES={edges}"]
    command += [f"-P{top}.{name}={round(value * 1e12)}" for name, value in settings.items()]
    try:
        compiled = subprocess.run(command + [TESTBENCH, RTL], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog failed on the RTL: {compiled.stderr.strip()[:400]}")
        simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise MeasurementError(f"cannot run Icarus: {error}") from error
    path = os.path.join(folder, "rtl_edges.txt")
    with open(path, "w") as handle:
        handle.write(simulated.stdout)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise MeasurementError(f"vvp exited with {simulated.returncode} on the RTL: {simulated.stderr.strip()[:400]}")
    return read_reference(path)


def main():
    env = environment()
    edges = ROTATIONS * 4 * SLOT_CYCLES
    listed = reference(env["folder"], edges)
    table = simulate(env, stop_s(ROTATIONS), "sequencer", EDGE_TOLERANCE)
    result = compare(table, listed, env["vdd"])

    start, end = result["window_s"]
    print(f"window from {start * 1e9:.2f} to {end * 1e9:.2f} ns, {result['clock_edges']} clock edges", file=sys.stderr)
    for line in result["wrong"]:
        print(f"wrong edge: {line}", file=sys.stderr)

    print(f"wrong_edges = {result['wrong_edges']}")
    print(f"skew_ns = {result['skew_s'] * 1e9:.4f}")
    print(f"delay_ns = {result['delay_s'] * 1e9:.4f}")
    print(f"delay_rise_ns = {result['delay_rise_s'] * 1e9:.4f}")
    print(f"delay_fall_ns = {result['delay_fall_s'] * 1e9:.4f}")
    print(f"edges = {result['edges']}")
    print(f"idd_ma = {rotation_current(table, 0) * 1e3:.5f}")
    print(f"idd_last_ma = {rotation_current(table, ROTATIONS - 1) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
