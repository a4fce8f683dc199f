import os

from benches.sequencer import PERIOD_S, RAMP_S, RESET_S, ROTATION_S, CLOCK_DELAY_S, OUTPUTS, ns, rotation_current
from benches.spice import ROOT, run
from benches.wires import load, read_wires
from measure.waveform import read_table

WIRES = os.path.join(ROOT, "benches", "bacsint_2r_wires.spice")
PHASES = tuple(f"ph_{kind}{k}" for kind in "srdp" for k in range(4))
RANGE_OUTPUTS = ("strobe", "mux_c", "mux_f", "rng")
MARGIN_S = 5e-9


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


def deck(env, rotations, record):
    phases = " ".join(PHASES)
    probes = "v(clk) v(rst_n) v(decision) " + " ".join(f"v({net})" for net in PHASES + RANGE_OUTPUTS) + " i(vsupply)"
    stop = RESET_S + rotations * ROTATION_S + MARGIN_S
    return f"""bacsint_2r sequencer alone, routed gates as transistors, {rotations} rotations from reset into the loads of the two-range top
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
vfine fine_source 0 pulse(1.1 1.4 {ns(RESET_S + ROTATION_S)} 1n 1n {ns(ROTATION_S - 1e-9)} {ns(2 * ROTATION_S)})
rfine fine_source vout_f 1.5k
vthreshold vth_source 0 1.25
rthreshold vth_source vth 100
xcomparator vout_f vth strobe decision decision_b vdd_load 0 csi_comparator
xmux vout_c vout_f vout mux_c mux_f vdd_load 0 csi_outmux
rcoarse vout_c 0 1meg
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrng_load rng 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* estimated wire loads of the two-range top
{loads()}

.options trtol=1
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


def simulate(env, rotations, name):
    record = f"{name}.dat"
    run(deck(env, rotations, record), name, env["folder"], [record])
    columns = ["v(clk)", "v(rst_n)", "v(decision)", "i(vsupply)"] + [f"v({net})" for net in PHASES + RANGE_OUTPUTS]
    raw = read_table(os.path.join(env["folder"], record), columns)
    table = {"time": raw["time"], "i(vsupply)": raw["i(vsupply)"]}
    table.update({column[2:-1]: raw[column] for column in columns if column.startswith("v(")})
    return table


def alone_current(env):
    """The routed two-range sequencer's own supply current, in amperes, over its second rotation after reset,
    with every integrator armed and the comparator strobed and the mux switched every slot."""
    return rotation_current(simulate(env, 2, "sequencer_alone"), 1)
