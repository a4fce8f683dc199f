import os
import sys

import numpy as np

from benches.rotation import EDGE_S, SOURCE_OHMS
from benches.spice import environment, run
from measure.waveform import MeasurementError, crossings, read_table

LEVELS_V = (0.5, 1.3)
PROBE_V = 1e-3
ADC_FARADS = 2e-12
WIRE_FARADS = 5e-15
LOW_V = 0.45
HIGH_V = 1.25
SETTLE_V = 0.1e-3
# select edges: f closes, both open, c closes, then c to f and f to c on one edge each
F_CLOSE_S = 10e-9
F_OPEN_S = 200e-9
C_CLOSE_S = 250e-9
C_TO_F_S = 400e-9
F_TO_C_S = 600e-9
STOP_S = 700e-9
GATES = ("gate_c", "gate_c_b", "gate_f", "gate_f_b")
PROBES = "v(vout) " + " ".join(f"v(xmux.{gate})" for gate in GATES)
PATHS = {"c": ("vdd", "0"), "f": ("0", "vdd")}


def sw4(name, source, bus):
    """SW4 of csi_integrator, closed."""
    return (f"x{name}n {source} vdd {bus} 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"x{name}p {source} 0 {bus} vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58")


def select(name, edges, vdd):
    """A select as a kit flip-flop drives it, from a list of (instant, level)."""
    points = ["0 0"]
    level = 0
    for instant, new in edges:
        points.append(f"{instant:.6g} {level * vdd}")
        points.append(f"{instant + EDGE_S:.6g} {new * vdd}")
        level = new
    return (f"v{name} {name}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_source {name} {SOURCE_OHMS:.6g}\n"
            f"cwire_{name} {name} 0 {WIRE_FARADS:.6g}")


def deck(env):
    vdd = env["vdd"]
    resistance = []
    for path, (sel_c, sel_f) in PATHS.items():
        for level in LEVELS_V:
            name = f"ron_{path}_{round(level * 1000)}mv_ohm"
            resistance += [f"alter vstatic_c dc = {level}", f"alter vstatic_f dc = {level}",
                           f"alter vprobe dc = {level + PROBE_V}",
                           f"alter vstatic_sel_c dc = {vdd if sel_c == 'vdd' else 0}",
                           f"alter vstatic_sel_f dc = {vdd if sel_f == 'vdd' else 0}",
                           "op",
                           f"let {name} = {PROBE_V} / abs(i(vprobe))",
                           f"echo {name} = $&{name}"]
    sel_c = select("sel_c", [(C_CLOSE_S, 1), (C_TO_F_S, 0), (F_TO_C_S, 1)], vdd)
    sel_f = select("sel_f", [(F_CLOSE_S, 1), (F_OPEN_S, 0), (C_TO_F_S, 1), (F_TO_C_S, 0)], vdd)
    resistance_text = "\n".join(resistance)
    return f"""bacsint_2r output mux, on-resistance of each path and break-before-make of its drivers
.include {env['header']}
.include {env['netlist']}

vsupply vdd 0 {vdd}

* on-resistance fixture, a 1 mV probe across each closed path
vstatic_c static_c 0 0
vstatic_f static_f 0 0
vprobe static_out 0 0
vstatic_sel_c static_sel_c 0 0
vstatic_sel_f static_sel_f 0 0
xstatic static_c static_f static_out static_sel_c static_sel_f vdd 0 csi_outmux

* Read fixture, each bank bus an ideal op-amp through a closed SW4
vsource_c source_c 0 {HIGH_V}
vsource_f source_f 0 {LOW_V}
{sw4("sw4_c", "source_c", "vout_c")}
{sw4("sw4_f", "source_f", "vout_f")}
{sel_c}
{sel_f}
xmux vout_c vout_f vout sel_c sel_f vdd 0 csi_outmux
cadc vout 0 {ADC_FARADS:.6g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{resistance_text}
save {PROBES}
* gate edges are measured here, so the step is held to 10 ps
tran 0.01n {STOP_S:.6g} 0 0.01n
wrdata outmux.dat {PROBES}
.endc
.end
"""


def gap(table, vdd, opening, closing, after):
    """From the later of the opening gate pair at VDD/2 to the earlier of the closing pair, after an instant."""
    half = vdd / 2

    def first(node, direction):
        found = [t for t in crossings(table["time"], table[f"v(xmux.{node})"], half, direction) if t > after]
        if not found:
            raise MeasurementError(f"{node} does not cross VDD/2 after {after * 1e9:.1f} ns")
        return found[0]

    opened = max(first(f"gate_{opening}", -1), first(f"gate_{opening}_b", +1))
    closed = min(first(f"gate_{closing}", +1), first(f"gate_{closing}_b", -1))
    return closed - opened


def settle(table, target, start, stop):
    """From start to the last instant at which vout lies more than SETTLE_V from target, within [start, stop]."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    outside = np.flatnonzero(window & (np.abs(table["v(vout)"] - target) > SETTLE_V))
    if outside.size and outside[-1] == np.flatnonzero(window)[-1]:
        raise MeasurementError(f"vout does not settle to {target} V before {stop * 1e9:.0f} ns")
    return time[outside[-1] + 1] - start if outside.size else 0.0


def main():
    env = environment()
    log = run(deck(env), "outmux", env["folder"], ["outmux.dat"])
    for path in PATHS:
        for level in LEVELS_V:
            name = f"ron_{path}_{round(level * 1000)}mv_ohm"
            found = [line for line in log.splitlines() if line.startswith(f"{name} = ")]
            if len(found) != 1:
                raise MeasurementError(f"the log holds {len(found)} lines of {name}, expected one")
            try:
                value = float(found[0].split("=")[1])
            except ValueError as error:
                raise MeasurementError(f"cannot read '{found[0]}'") from error
            print(f"{name} = {value:.1f}")

    table = read_table(os.path.join(env["folder"], "outmux.dat"), PROBES.split())
    vdd = env["vdd"]
    print(f"gap_c_to_f_ns = {gap(table, vdd, 'c', 'f', C_TO_F_S) * 1e9:.3f}")
    print(f"gap_f_to_c_ns = {gap(table, vdd, 'f', 'c', F_TO_C_S) * 1e9:.3f}")
    print(f"settle_up_ns = {settle(table, HIGH_V, C_CLOSE_S, C_TO_F_S) * 1e9:.2f}")
    print(f"settle_down_ns = {settle(table, LOW_V, C_TO_F_S, F_TO_C_S) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"outmux: {error}", file=sys.stderr)
        sys.exit(1)
