import os
import sys

from benches import trim
from benches.rotation import VREF, read_instant
from benches.spice import environment, run
from measure.readout import check_spacing, read_outputs, spread
from measure.waveform import MeasurementError, read_table

INTEGRATORS = (0, 1, 2, 3)
PROBES = "v(vout) v(vsrc) v(vref) " + " ".join(f"v(ph_r_{k})" for k in INTEGRATORS)


def measurement(env, comp, output):
    stop = max(read_instant(k, 0) for k in INTEGRATORS) + 10e-9
    return [
        f"alterparam supply = {env['vdd']}",
        f"alterparam level_first = {VREF}",
        f"alterparam level_second = {VREF}",
        f"alterparam comp = {comp}",
        "reset",
        f"option temp = {env['temp']}",
        f"tran 1n {stop:.6g} 0 5n",
        f"wrdata {output} {PROBES}",
    ]


def deck(env):
    control = trim.search(INTEGRATORS) + measurement(env, 1, "compensated.dat") + measurement(env, 0, "uncompensated.dat")
    return f"""bacsint output offset of the four integrators after the 27 C trim, compensated and not, one mismatch draw
.include {env['header']}
.include {env['netlist']}

{trim.circuit(INTEGRATORS)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {PROBES}
{chr(10).join(control)}
.endc
.end
"""


def offsets(path, vdd):
    columns = ["v(vout)", "v(vsrc)", "v(vref)"] + [f"v(ph_r_{k})" for k in INTEGRATORS]
    raw = read_table(path, columns)
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"], "vref": raw["v(vref)"]}
    table.update({f"ph_r{k}": raw[f"v(ph_r_{k})"] for k in INTEGRATORS})
    reads = read_outputs(table, {k: f"ph_r{k}" for k in INTEGRATORS}, vdd)
    check_spacing(reads, 200e-9)
    integrators = sorted(read["integrator"] for read in reads)
    if integrators != list(INTEGRATORS):
        raise MeasurementError(f"{path}: Reads of integrators {integrators}, expected one of each")
    return {read["integrator"]: read["vout"] - read["vref"] for read in reads}


def main():
    env = environment()
    log = run(deck(env), "offset", env["folder"], ["compensated.dat", "uncompensated.dat"])
    gains, code = trim.parse(log, len(INTEGRATORS))
    trim.check_temperatures(log, gains, env["temp"], 2)

    compensated = offsets(os.path.join(env["folder"], "compensated.dat"), env["vdd"])
    uncompensated = offsets(os.path.join(env["folder"], "uncompensated.dat"), env["vdd"])
    with open(os.path.join(env["folder"], "offsets.txt"), "w") as report:
        report.write(f"trim code {code}, gains at 27 C and 1.8 V: {' '.join(f'{g:.4f}' for g in gains[code])}\n")
        report.write("integrator compensated_mV uncompensated_mV\n")
        for k in INTEGRATORS:
            report.write(f"{k} {compensated[k] * 1e3:.3f} {uncompensated[k] * 1e3:.3f}\n")
    print(f"code = {code}")
    print(f"trim_gain = {trim.mean(gains[code]):.4f}")
    print(f"gain_spread_pct = {trim.gain_spread_pct(gains[code]):.3f}")
    print(f"spread_mv = {spread(list(compensated.values())) * 1e3:.3f}")
    print(f"spread_uncomp_mv = {spread(list(uncompensated.values())) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
