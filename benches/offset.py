import os
import sys

from benches.spice import ROOT, environment, run
from measure.readout import check_spacing, read_outputs, spread
from measure.waveform import MeasurementError, read_table

CODE = 3
RUN_S = 1.48e-6


def deck(env):
    vdd = env["vdd"]
    trim = " ".join(["trim_high trim_high trim_low"] * 4)
    probes = "v(vout) v(vsrc) v(vref) " + " ".join(f"v(xdut.ph_r{k})" for k in range(4))
    return f"""bacsint output offset of the four integrators, compensated and not, one mismatch draw
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/netlist/bacsint.spice
.param comp_level={vdd}

* supply ramp, reset held until 300 ns
* with reset released at 100 ns the bias had not settled for the first Precharge, which moved that Read by 1 mV
vsupply vdd 0 pwl(0 0 100n {vdd})
vlogic logic_hi 0 pwl(0 0 100n {vdd})
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 100
vcomp comp_source 0 pwl(0 0 100n {{comp_level}})
rcomp comp_source comp_en 100
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
rclock clock_source clk 100
vreference vref_source 0 0.5
rreference vref_source vref 10
ireference 0 iref 10u
vinput vsrc 0 0.5
rinput vsrc vin 100
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100
xdut vin vref vout iref clk rst_n comp_en {trim} vdd 0 bacsint
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* a counter flop toggled twice on one clock edge at the default truncation tolerance
.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {probes}
tran 1n {RUN_S} 0 5n
wrdata compensated.dat {probes}
alterparam comp_level=0
reset
tran 1n {RUN_S} 0 5n
wrdata uncompensated.dat {probes}
.endc
.end
"""


def offsets(path, vdd):
    columns = ["v(vout)", "v(vsrc)", "v(vref)"] + [f"v(xdut.ph_r{k})" for k in range(4)]
    raw = read_table(path, columns)
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"], "vref": raw["v(vref)"]}
    table.update({f"ph_r{k}": raw[f"v(xdut.ph_r{k})"] for k in range(4)})
    reads = read_outputs(table, {k: f"ph_r{k}" for k in range(4)}, vdd)
    check_spacing(reads, 200e-9)
    integrators = sorted(read["integrator"] for read in reads)
    if integrators != [0, 1, 2, 3]:
        raise MeasurementError(f"{path}: Reads of integrators {integrators}, expected one of each")
    return {read["integrator"]: read["vout"] - read["vref"] for read in reads}


def main():
    env = environment()
    run(deck(env), "offset", env["folder"], ["compensated.dat", "uncompensated.dat"])
    compensated = offsets(os.path.join(env["folder"], "compensated.dat"), env["vdd"])
    uncompensated = offsets(os.path.join(env["folder"], "uncompensated.dat"), env["vdd"])
    with open(os.path.join(env["folder"], "offsets.txt"), "w") as report:
        report.write("integrator compensated_mV uncompensated_mV\n")
        for k in range(4):
            report.write(f"{k} {compensated[k] * 1e3:.3f} {uncompensated[k] * 1e3:.3f}\n")
    print(f"spread_mv = {spread(list(compensated.values())) * 1e3:.3f}")
    print(f"spread_uncomp_mv = {spread(list(uncompensated.values())) * 1e3:.3f}")
    print(f"code = {CODE}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
