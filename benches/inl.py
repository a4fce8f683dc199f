import os
import sys

from benches import trim
from benches.rotation import SLOT_S, VREF, precharge_slot, read_instant, slot_start
from benches.spice import environment, run
from measure.readout import check_spacing, line_fit, read_outputs, worst
from measure.waveform import MeasurementError, read_table

INTEGRATOR = 1
LEVELS = 16
FULL_SCALE = 0.2
PROBES = f"v(vout) v(vsrc) v(vref) v(ph_r_{INTEGRATOR})"


def staircase():
    """Steps below the trim source, one level a rotation, each 12 ns into the integrator's Precharge slot.
    They are scaled by staircase_on, so that the trim search sees its own two levels alone."""
    points = ["0 0"]
    for level in range(1, LEVELS):
        edge = slot_start(precharge_slot(INTEGRATOR, level)) + 12e-9
        before = -FULL_SCALE * (level - 1) / (LEVELS - 1)
        after = -FULL_SCALE * level / (LEVELS - 1)
        points.append(f"{edge:.6g} {{{before:.6f}*staircase_on}} {edge + 1e-9:.6g} {{{after:.6f}*staircase_on}}")
    return "vstaircase vsrc trim_level pwl(" + "\n+ ".join(points) + ")"


def deck(env):
    stop = read_instant(INTEGRATOR, LEVELS - 1) + 10e-9
    control = trim.search((INTEGRATOR,)) + [
        f"alterparam supply = {env['vdd']}",
        f"alterparam level_first = {VREF}",
        f"alterparam level_second = {VREF}",
        "alterparam staircase_on = 1",
        "reset",
        f"option temp = {env['temp']}",
        f"tran 1n {stop:.6g} 0 5n",
        f"wrdata inl.dat {PROBES}",
    ]
    return f"""bacsint linearity of one integrator after its 27 C trim, one level a rotation
.include {env['header']}
.include {env['netlist']}

{trim.circuit((INTEGRATOR,), input_node="trim_level")}

.param staircase_on=0
{staircase()}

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


def main():
    env = environment()
    log = run(deck(env), "inl", env["folder"], ["inl.dat"])
    gains, code = trim.parse(log, 1)
    trim.check_temperatures(log, gains, env["temp"], 1)

    raw = read_table(os.path.join(env["folder"], "inl.dat"), PROBES.split())
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"],
             "vref": raw["v(vref)"], "ph_r": raw[f"v(ph_r_{INTEGRATOR})"]}
    reads = read_outputs(table, {INTEGRATOR: "ph_r"}, env["vdd"])
    if len(reads) != LEVELS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {LEVELS}")
    check_spacing(reads, 4 * SLOT_S)
    slope, intercept, residual = line_fit(reads)
    with open(os.path.join(env["folder"], "inl.txt"), "w") as report:
        report.write(f"trim code {code}, gain at 27 C and 1.8 V {gains[code][0]:.4f}\n")
        report.write("level vin_V vout_V residual_mV\n")
        for level, (read, error) in enumerate(zip(reads, residual)):
            report.write(f"{level:2d} {read['vin']:.5f} {read['vout']:.5f} {error * 1e3:7.3f}\n")
    print(f"code = {code}")
    print(f"gain = {slope:.4f}")
    print(f"top_v = {max(read['vout'] for read in reads):.4f}")
    print(f"inl_mv = {worst(residual) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
