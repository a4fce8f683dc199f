import os
import sys

import numpy as np

from benches.spice import ROOT, environment, run
from benches.stability import bench_options, spice_current
from measure.loop import phase_margin
from measure.noise import check_operating_point
from measure.waveform import MeasurementError, crossings, read_table, read_values

VREF = 0.5
OPAMP = os.path.join(ROOT, "netlist", "csi_opamp.spice")

# output levels of benches/opamp.sp
LEVELS = (0.45, 0.7, 0.9, 1.1, 1.3, 1.45, 1.55)
A0_FREQUENCY = 100.0

# the slew deck steps its input down by 0.8 V and back, which moves out from VREF to 1.3 V and back
STEP_HIGH, STEP_LOW = 0.9, 0.1
RISE_S, FALL_S, STOP_S = 20e-9, 270e-9, 520e-9


def supply_and_bias(env):
    return f"""vsupply vdd 0 {env['vdd']}
* the op-amp alone on its own supply source
vamp vdd amp_vdd 0
ireference 0 iref {spice_current(env['unit_current'])}
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle1 vdd ib1 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k"""


def open_loop_deck(env):
    steps = []
    for number, level in enumerate(LEVELS):
        steps += [f"alterparam level = {level}",
                  "reset",
                  "op",
                  f"print v(out) i(vamp) > operating_point_{number}.txt",
                  "ac dec 40 100 1G",
                  "let gain = v(out)/(v(inp) - v(inm))",
                  "let gain_re = real(gain)",
                  "let gain_im = imag(gain)",
                  f"wrdata open_loop_{number}.dat gain_re gain_im"]
    return f"""bacsint op-amp open loop and supply current over the output range, 2 pF load
.include {env['header']}
.include {env['netlist']}
.include {OPAMP}

{supply_and_bias(env)}

* the input stands at the reference, and the fixture sets out through 1 GH
.param level=0.9
vreference inp 0 dc {VREF} ac 1
xamp inp inm out ib0 amp_vdd 0 csi_opamp
lfixture out fixture_mid 1G
vfixture fixture_mid inm dc {{level - {VREF}}}
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save out inp inm vamp#branch
{chr(10).join(steps)}
.endc
.end
"""


def slew_deck(env):
    edge = 0.1e-9
    return f"""bacsint op-amp slew into 2 pF, inverting by 1 pF over 1 pF with the inputs at the reference
.include {env['header']}
.include {env['netlist']}
.include {OPAMP}

{supply_and_bias(env)}

vreference inp 0 {VREF}
vstep step 0 pwl(0 {STEP_HIGH} {RISE_S} {STEP_HIGH} {RISE_S + edge} {STEP_LOW}
+ {FALL_S} {STEP_LOW} {FALL_S + edge} {STEP_HIGH})
xinput step inm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xfeedback inm out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 1 Gohm sets out at the reference and drifts it by under 0.3 mV over a step
rfeedback out inm 1G
xamp inp inm out ib0 amp_vdd 0 csi_opamp
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save out
tran 20p {STOP_S} 0 20p
wrdata slew.dat v(out)
.endc
.end
"""


def open_loop_figures(freq, gain):
    """A0 in dB at the first frequency, which must be 100 Hz, and the unity-gain frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or abs(freq[0] - A0_FREQUENCY) > 1e-6 * A0_FREQUENCY:
        raise MeasurementError(f"the open-loop record does not start at {A0_FREQUENCY:g} Hz")
    _, unity = phase_margin(freq, gain)
    return float(20 * np.log10(abs(gain[0]))), unity


def slew_rate(time, values, start, stop):
    """Mean slope in V/s between the 20 % and 80 % points of the one edge between start and stop.

    The edge runs from the value at start to the value at stop, and its sign is ignored.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasurementError("the slew record is empty or its columns differ in length")
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError(f"the edge window {start:.4g} to {stop:.4g} s lies outside the record")
    before, after = np.interp([start, stop], time, values)
    swing = after - before
    if abs(swing) < 0.1:
        raise MeasurementError(f"the output moves by {swing * 1e3:.1f} mV only, no edge to judge")
    direction = 1 if swing > 0 else -1
    inside = (time >= start) & (time <= stop)
    points = []
    for share in (0.2, 0.8):
        found = crossings(time[inside], values[inside], before + share * swing, direction)
        if not found:
            raise MeasurementError(f"the output never crosses {share:.0%} of its edge")
        points.append(found[0])
    if not points[1] > points[0]:
        raise MeasurementError("the edge reaches 80 % before 20 %")
    return float(0.6 * abs(swing) / (points[1] - points[0]))


def slew_figures(time, values):
    """Rising and falling slew of the slew deck's output in V/s, and the slower of the two."""
    rise = slew_rate(time, values, RISE_S, FALL_S)
    fall = slew_rate(time, values, FALL_S, STOP_S)
    return {"slew_rise_v_per_us": rise, "slew_fall_v_per_us": fall, "slew_v_per_us": min(rise, fall)}


def main(arguments):
    options = bench_options("opamp", arguments)
    env = environment()
    env["unit_current"] = options.unit_current
    folder = env["folder"]

    outputs = [f"{kind}_{number}.{suffix}" for number in range(len(LEVELS))
               for kind, suffix in (("operating_point", "txt"), ("open_loop", "dat"))]
    run(open_loop_deck(env), "open_loop", folder, outputs)
    for number, level in enumerate(LEVELS):
        point = read_values(os.path.join(folder, f"operating_point_{number}.txt"), ["v(out)", "i(vamp)"])
        check_operating_point(f"out at level {level}", point["v(out)"], level)
        table = read_table(os.path.join(folder, f"open_loop_{number}.dat"), ["frequency", "gain_re", "gain_im"])
        a0_db, unity = open_loop_figures(table["frequency"], table["gain_re"] + 1j * table["gain_im"])
        print(f"out at {point['v(out)']:.4f} V", file=sys.stderr)
        print(f"a0_db = {a0_db:.2f}")
        print(f"gbw_mhz = {unity / 1e6:.2f}")
        print(f"idd_ua = {point['i(vamp)'] * 1e6:.1f}")

    run(slew_deck(env), "slew", folder, ["slew.dat"])
    table = read_table(os.path.join(folder, "slew.dat"), ["time", "v(out)"])
    for name, value in slew_figures(table["time"], table["v(out)"]).items():
        print(f"{name} = {value / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"opamp: {error}", file=sys.stderr)
        sys.exit(1)
