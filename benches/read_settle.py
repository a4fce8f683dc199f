import os
import sys

import numpy as np

from benches.spice import environment, run
from benches.stability import INVERTING, OUTPUT, VREF, bench_options, check_nets, spice_current
from measure.noise import check_operating_point
from measure.waveform import MeasurementError, read_table

SWITCHES = ("s1", "s23", "s4", "s58", "s9")
READ = ("s23", "s4")
TOLERANCE_V = 0.1e-3
CLOSE_S = 10e-9
STOP_S = 260e-9
FLAT_S = 20e-9

# held output of each integrator, and the level at which its ADC capacitor starts
CASES = {"rise": (1.3, 0.5), "fall": (0.5, 1.3)}


def integrator(name, bias, held, vdd):
    lines = []
    for switch in SWITCHES:
        on = switch in READ
        lines.append(f"v{name}_{switch} {name}_{switch} 0 {vdd if on else 0}")
        lines.append(f"v{name}_{switch}_b {name}_{switch}_b 0 {0 if on else vdd}")
    pins = " ".join(f"{name}_{switch} {name}_{switch}_b" for switch in SWITCHES)
    lines += [
        f"x{name} vin vref {name}_bus {bias} {pins} trim_high trim_high trim_low vdd 0 csi_integrator",
        f"l{name}_fixture x{name}.{OUTPUT} {name}_fixture 1G",
        f"v{name}_fixture {name}_fixture x{name}.{INVERTING} dc {held - VREF}",
        f"x{name}_gate_n {name}_bus mux {name}_adc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"x{name}_gate_p {name}_bus mux_b {name}_adc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 "
        "ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"x{name}_adc {name}_adc 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
    ]
    return "\n".join(lines)


def deck(env):
    vdd = env["vdd"]
    edge = 0.2e-9
    blocks = [integrator(name, f"ib{number}", held, vdd) for number, (name, (held, _)) in enumerate(CASES.items())]
    starts = " ".join(f"v({name}_adc)={start}" for name, (_, start) in CASES.items())
    saved = " ".join(f"{name}_adc x{name}.{OUTPUT}" for name in CASES)
    return f"""bacsint Read settling into 2 pF through SW4 and a transmission gate of the size of SW4
.include {env['header']}
.include {env['netlist']}
* a 0.1 mV band on a 0.8 V step needs a tighter tolerance than the default
.options reltol=1e-5

vsupply vdd 0 {vdd}
vlogic logic_hi 0 {vdd}
vreference vref_source 0 {VREF}
rreference vref_source vref 10
rinput vref_source vin 100
ireference 0 iref {spice_current(env['unit_current'])}
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100

* both integrators in Read, each output held by its fixture, each ADC capacitor 0.8 V away until the gate closes
{chr(10).join(blocks)}
vmux mux 0 pulse(0 {vdd} {CLOSE_S} {edge} {edge} 1 2)
vmux_b mux_b 0 pulse({vdd} 0 {CLOSE_S} {edge} {edge} 1 2)
.ic {starts}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saved}
tran 20p {STOP_S} 0 50p
wrdata settle.dat {' '.join(columns())}
.endc
.end
"""


def settling_time(time, values, start, tolerance, flat_s):
    """Time from start until values last leave a band of +-tolerance about their final level.

    The final level is the mean of the last flat_s of the record, which must lie within half the band.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasurementError("the settling record is empty or its columns differ in length")
    if not time[0] <= start < time[-1] - flat_s:
        raise MeasurementError(f"the start {start:.4g} s leaves no settled stretch in the record")
    tail = time >= time[-1] - flat_s
    final = float(np.mean(values[tail]))
    if np.max(np.abs(values[tail] - final)) > tolerance / 2:
        raise MeasurementError("the output is not settled by the end of the record")
    after = time >= start
    span, deviation = time[after], np.abs(values[after] - final)
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        raise MeasurementError("the output never leaves the band, no step to judge")
    last = outside[-1]
    share = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    return float(span[last] + share * (span[last + 1] - span[last]) - start), final


def columns():
    return [f"v({name}_adc)" for name in CASES] + [f"v(x{name}.{OUTPUT})" for name in CASES]


def settle_figures(table):
    """Settling time in ns of each case and the slower of the two, and the shift of each final level in mV
    from the output held before the gate closed."""
    missing = [column for column in ["time"] + columns() if column not in table]
    if missing:
        raise MeasurementError(f"the settling record lacks {', '.join(missing)}")
    time = table["time"]
    figures = {}
    for name, (held, start) in CASES.items():
        before = float(np.interp(CLOSE_S, time, table[f"v(x{name}.{OUTPUT})"]))
        check_operating_point(f"{name} out", before, held)
        check_operating_point(f"{name} adc", float(table[f"v({name}_adc)"][0]), start, tolerance=0.01)
        settle, final = settling_time(time, table[f"v({name}_adc)"], CLOSE_S, TOLERANCE_V, FLAT_S)
        figures[f"settle_{name}_ns"] = settle * 1e9
        figures[f"final_shift_{name}_mv"] = (final - before) * 1e3
    figures["settle_ns"] = max(figures[f"settle_{name}_ns"] for name in CASES)
    return figures


def main(arguments):
    options = bench_options("read_settle", arguments)
    env = environment()
    env["unit_current"] = options.unit_current
    with open(env["netlist"]) as handle:
        check_nets(handle.read())
    run(deck(env), "settle", env["folder"], ["settle.dat"])

    table = read_table(os.path.join(env["folder"], "settle.dat"), ["time"] + columns())
    for name, value in settle_figures(table).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"read_settle: {error}", file=sys.stderr)
        sys.exit(1)
