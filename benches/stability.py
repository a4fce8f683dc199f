import os
import re
import sys

import numpy as np

from benches.spice import ROOT, environment, run
from measure.loop import phase_margin
from measure.noise import check_operating_point
from measure.waveform import MeasurementError, read_table, read_values

VREF = 0.5
CODE_PINS = "trim_high trim_high trim_low"

# closed switches of each phase, and the output levels that the fixture sets
PHASES = [
    ("precharge", ("s58",), [None]),
    ("sample", ("s1", "s23"), [0.5, 0.9, 1.3]),
    ("read", ("s23", "s4"), [0.5, 0.9, 1.3]),
]
SWITCHES = ("s1", "s23", "s4", "s58", "s9")


def instances(netlist_text, kind):
    """Line number, words and plain nodes of every instance of kind inside csi_integrator."""
    inside = False
    found = []
    for index, line in enumerate(netlist_text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "csi_integrator"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1].lower() == kind:
                found.append((index, words, plain[:-1]))
    return found


def split_opamp_output(netlist_text):
    """Copy the cells with the op-amp output of csi_integrator cut from its net, so that a probe can be placed there.

    Returns the new text and the integrator's names for the op-amp's inverting input and output nets.
    """
    found = instances(netlist_text, "csi_opamp")
    if len(found) != 1:
        raise MeasurementError(f"csi_integrator holds {len(found)} csi_opamp instances, expected one")
    index, words, nodes = found[0]
    if len(nodes) != 6:
        raise MeasurementError(f"the op-amp instance has {len(nodes)} nodes, expected six")
    lines = netlist_text.splitlines()
    words[3] = "tian_driver"
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", nodes[1], nodes[2]


def integrating_capacitor(netlist_text):
    """The two plates of the one MIM capacitor of csi_integrator, which holds the stored charge."""
    found = instances(netlist_text, "sky130_fd_pr__cap_mim_m3_1")
    if len(found) != 1:
        raise MeasurementError(f"csi_integrator holds {len(found)} MIM capacitors, expected one")
    return found[0][2][:2]


def deck(env, cells, inverting, output, closed, level):
    vdd = env["vdd"]
    controls = []
    for switch in SWITCHES:
        on = switch in closed
        controls.append(f"v{switch} {switch} 0 {vdd if on else 0}")
        controls.append(f"v{switch}_b {switch}_b 0 {0 if on else vdd}")
    fixture = ""
    if level is not None:
        fixture = (f"* bench fixture: 1 GH and a DC source set the output, resonating with C near 4 Hz\n"
                   f"lfixture xdut.{output} fixture_mid 1G\n"
                   f"vfixture fixture_mid xdut.{inverting} dc {level - VREF}\n")
    probes = f"v(xdut.{output}) v(xdut.{inverting})"
    return f"""bacsint loop gain at the op-amp output by Tian's method
.include {env['header']}
.include {cells}

vsupply vdd 0 {vdd}
vlogic logic_hi 0 {vdd}
vreference vref_source 0 {VREF}
rreference vref_source vref 10
rinput vref_source vin 100
ireference 0 iref 10u
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle1 vdd ib1 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100
{chr(10).join(controls)}
xdut vin vref vout ib0 s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b {CODE_PINS} vdd 0 csi_integrator
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
{fixture}
* probe: series voltage and shunt current injection
vtian xdut.{output} xdut.tian_driver dc 0 ac 1
itian 0 xdut.tian_driver dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print {probes} > operating_point.txt
ac dec 40 100 10G
let tv = -v(xdut.tian_driver)/v(xdut.{output})
alter itian acmag=1
alter vtian acmag=0
ac dec 40 100 10G
let injected = -i(vtian)
let ti = (1 - injected)/injected
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
.endc
.end
"""


def margin(folder):
    table = read_table(os.path.join(folder, "loop.dat"), ["frequency", "loop_re", "loop_im"])
    gain = table["loop_re"] + 1j * table["loop_im"]
    return phase_margin(table["frequency"], gain)


def main():
    env = environment()
    with open(env["netlist"]) as handle:
        text, inverting, output = split_opamp_output(handle.read())
    cells = os.path.join(env["folder"], "cells_tian.spice")
    with open(cells, "w") as handle:
        handle.write(text)

    for name, closed, levels in PHASES:
        for level in levels:
            label = name if level is None else f"{name}_{level:.1f}"
            folder = os.path.join(env["folder"], label)
            os.makedirs(folder, exist_ok=True)
            run(deck(env, cells, inverting, output, closed, level), "loop", folder, ["loop.dat", "operating_point.txt"])
            point = read_values(os.path.join(folder, "operating_point.txt"),
                                [f"v(xdut.{output})", f"v(xdut.{inverting})"])
            out = point[f"v(xdut.{output})"]
            if level is not None:
                check_operating_point(f"{label} out", out, level)
            pm, crossing = margin(folder)
            print(f"{label}: out {out:.4f} V, x {point[f'v(xdut.{inverting})']:.4f} V, "
                  f"unity {crossing / 1e6:.2f} MHz", file=sys.stderr)
            print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
