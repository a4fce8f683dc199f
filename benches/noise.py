import os
import sys

from benches.spice import environment, run
from benches.stability import (INVERTING, OUTPUT, UNIT_CURRENT, bench_options, check_nets, integrating_capacitor,
                               spice_current)
from measure.noise import check_operating_point, combine, integrated_rms
from measure.waveform import MeasurementError, read_table, read_values

VREF = 0.5
SAMPLE_LEVEL = 0.9
WINDOW_S = 195e-9
SWITCHES = ("s1", "s23", "s4", "s58", "s9")


def integrator(name, closed, bias, vdd):
    lines = []
    for switch in SWITCHES:
        on = switch in closed
        lines.append(f"v{name}_{switch} {name}_{switch} 0 {vdd if on else 0}")
        lines.append(f"v{name}_{switch}_b {name}_{switch}_b 0 {0 if on else vdd}")
    pins = " ".join(f"{name}_{switch} {name}_{switch}_b" for switch in SWITCHES)
    lines.append(f"x{name} vin vref {name}_vout {bias} {pins} trim_high trim_high trim_low vdd 0 csi_integrator")
    lines.append(f"x{name}_adc {name}_vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31")
    return "\n".join(lines)


def deck(env, plates):
    vdd = env["vdd"]
    current = spice_current(env.get("unit_current", UNIT_CURRENT))
    return f"""bacsint noise of the charge on C, Precharge-stored and Sample-window, from .noise
.include {env['header']}
.include {env['netlist']}

vsupply vdd 0 {vdd}
vlogic logic_hi 0 {vdd}
vreference vref_source 0 dc {VREF} ac 1
rreference vref_source vref 10
rinput vref_source vin 100
ireference 0 iref {current}
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100

* precharge: op-amp, R5 and R6 in closed loop, C from out to the reference
{integrator("precharge", ("s58",), "ib0", vdd)}

* sample: C in feedback and Ri on, the fixture holds out at {SAMPLE_LEVEL} V
{integrator("sample", ("s1", "s23"), "ib1", vdd)}
lfixture xsample.{OUTPUT} fixture_mid 1G
vfixture fixture_mid xsample.{INVERTING} dc {SAMPLE_LEVEL - VREF}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(xprecharge.{OUTPUT}) v(xsample.{OUTPUT}) v(xsample.{INVERTING}) > operating_point.txt
noise v(xprecharge.{plates[0]}, xprecharge.{plates[1]}) vreference dec 40 1k 10G
setplot noise1
wrdata precharge_noise.dat onoise_spectrum
noise v(xsample.{plates[0]}, xsample.{plates[1]}) vreference dec 40 1k 10G
setplot noise3
wrdata sample_noise.dat onoise_spectrum
.endc
.end
"""


def main(arguments):
    options = bench_options("noise", arguments)
    env = environment()
    env["unit_current"] = options.unit_current
    with open(env["netlist"]) as handle:
        text = handle.read()
    check_nets(text)
    plates = integrating_capacitor(text)
    run(deck(env, plates), "noise", env["folder"],
        ["operating_point.txt", "precharge_noise.dat", "sample_noise.dat"])

    point = read_values(os.path.join(env["folder"], "operating_point.txt"),
                        [f"v(xprecharge.{OUTPUT})", f"v(xsample.{OUTPUT})"])
    check_operating_point("sample out", point[f"v(xsample.{OUTPUT})"], SAMPLE_LEVEL)
    check_operating_point("precharge out", point[f"v(xprecharge.{OUTPUT})"], VREF, tolerance=0.05)

    stored = read_table(os.path.join(env["folder"], "precharge_noise.dat"), ["frequency", "onoise_spectrum"])
    window = read_table(os.path.join(env["folder"], "sample_noise.dat"), ["frequency", "onoise_spectrum"])
    stored_rms = integrated_rms(stored["frequency"], stored["onoise_spectrum"])
    window_rms = integrated_rms(window["frequency"], window["onoise_spectrum"], window_s=WINDOW_S)
    print(f"stored_uv = {stored_rms * 1e6:.2f}")
    print(f"window_uv = {window_rms * 1e6:.2f}")
    print(f"noise_uv = {combine(stored_rms, window_rms) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
