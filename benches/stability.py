import argparse
import math
import os
import re
import sys

import numpy as np

from benches.spice import ROOT, environment, run
from measure.loop import phase_margin
from measure.noise import check_operating_point
from measure.waveform import MeasurementError, read_table, read_values

VREF = 0.5
UNIT_CURRENT = 7.5e-6
CODE_PINS = "trim_high trim_high trim_low"

# closed switches of each phase, and the output levels that the fixture sets
PHASES = [
    ("precharge", ("s58",), [None]),
    ("sample", ("s1", "s23"), [0.5, 0.9, 1.3]),
    ("read", ("s23", "s4"), [0.5, 0.9, 1.3]),
]
SWITCHES = ("s1", "s23", "s4", "s58", "s9")


INVERTING = "x"
OUTPUT = "out"
PLATES = ("a", "b")
CUT = "tian_gate"


def integrator_lines(netlist_text):
    """Line number, words and plain nodes of every instance inside csi_integrator, continuation lines joined.

    The schematic holds the op-amp as an instance; the extracted netlist is flat, with unit devices in its place.
    """
    lines = netlist_text.splitlines()
    inside = False
    found = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        first = index
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            words += lines[index][1:].split()
        index += 1
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "csi_integrator"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                found.append((first, index - first, words, plain[:-1], plain[-1].lower()))
    return found


def nets_of(netlist_text):
    return {node.lower() for _, _, _, nodes, _ in integrator_lines(netlist_text) for node in nodes}


def cut_inverting_input(netlist_text):
    """Copy the cells with the op-amp's inverting input cut from X, so that a probe can be placed between them.

    The cut is every gate on X: the inm pin of a csi_opamp instance in the schematic, or the gates of the
    input device's units after extraction. Both together, devices of two kinds, or none at all fail.
    """
    places = []
    for first, span, words, nodes, model in integrator_lines(netlist_text):
        gate_pin = (model == "csi_opamp" and len(nodes) == 6) or ("fet" in model and len(nodes) == 4)
        if gate_pin and nodes[1].lower() == INVERTING:
            position = [i for i, word in enumerate(words) if i > 0 and "=" not in word][1]
            places.append((first, span, words, position, model))
    kinds = {model for *_, model in places}
    if len(kinds) != 1:
        raise MeasurementError(f"the inverting input of csi_integrator is cut at {len(places)} gates "
                               f"of {len(kinds)} kinds ({', '.join(sorted(kinds)) or 'none'}), expected one kind")
    lines = netlist_text.splitlines()
    for first, span, words, position, _ in places:
        words = list(words)
        words[position] = CUT
        lines[first] = " ".join(words)
        for extra in range(first + 1, first + span):
            lines[extra] = "*"
    return "\n".join(lines) + "\n"


def integrating_capacitor(netlist_text):
    """The plates A and B of the integrating capacitor, in the order of its units' terminals."""
    units = [nodes for _, _, _, nodes, model in integrator_lines(netlist_text)
             if model == "sky130_fd_pr__cap_mim_m3_1" and {node.lower() for node in nodes[:2]} == set(PLATES)]
    if not units:
        raise MeasurementError("csi_integrator holds no MIM unit between the plates a and b")
    orders = {tuple(node.lower() for node in nodes[:2]) for nodes in units}
    if len(orders) != 1:
        raise MeasurementError("the MIM units of the integrating capacitor face both ways")
    return list(orders.pop())


def check_nets(netlist_text):
    missing = [net for net in (INVERTING, OUTPUT, *PLATES) if net not in nets_of(netlist_text)]
    if missing:
        raise MeasurementError(f"csi_integrator has no net {', '.join(missing)}")


def spice_current(amps):
    """A bias unit current as the deck writes it (10e-6 gives 10u), refused outside 1 to 50 uA."""
    if not (isinstance(amps, (int, float)) and math.isfinite(amps) and 1e-6 <= amps <= 50e-6):
        raise MeasurementError(f"a bias unit current of {amps} A lies outside 1 to 50 uA")
    return f"{round(amps * 1e6, 4):g}u"


def bench_options(name, arguments, bench_bias=False):
    parser = argparse.ArgumentParser(prog=f"benches.{name}")
    parser.add_argument("--unit-current", type=float, default=UNIT_CURRENT)
    if bench_bias:
        parser.add_argument("--bench-bias", action="store_true")
    options = parser.parse_args(arguments)
    spice_current(options.unit_current)
    return options


def bias_lines(source, unit_current=UNIT_CURRENT):
    """The op-amp's unit current from the IP's mirror, or from the bench when the integrator is judged alone."""
    current = spice_current(unit_current)
    if source == "bench":
        return f"* the integrator alone takes its bias from the bench\nireference ib0 0 {current}"
    if source != "mirror":
        raise MeasurementError(f"unknown bias source {source}")
    return f"""ireference 0 iref {current}
xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias
rbias_idle1 vdd ib1 60k
rbias_idle2 vdd ib2 60k
rbias_idle3 vdd ib3 60k"""


def deck(env, cells, closed, level):
    vdd = env["vdd"]
    controls = []
    for switch in SWITCHES:
        on = switch in closed
        controls.append(f"v{switch} {switch} 0 {vdd if on else 0}")
        controls.append(f"v{switch}_b {switch}_b 0 {0 if on else vdd}")
    fixture = ""
    if level is not None:
        fixture = (f"* bench fixture: 1 GH and a DC source set the output, resonating with C near 4 Hz\n"
                   f"lfixture xdut.{OUTPUT} fixture_mid 1G\n"
                   f"vfixture fixture_mid xdut.{INVERTING} dc {level - VREF}\n")
    probes = f"v(xdut.{OUTPUT}) v(xdut.{INVERTING})"
    return f"""bacsint loop gain at the op-amp's inverting input by Tian's method
.include {env['header']}
.include {cells}

vsupply vdd 0 {vdd}
vlogic logic_hi 0 {vdd}
vreference vref_source 0 {VREF}
rreference vref_source vref 10
rinput vref_source vin 100
{bias_lines(env.get("bias", "mirror"), env.get("unit_current", UNIT_CURRENT))}
rtrim_high logic_hi trim_high 100
rtrim_low trim_low 0 100
{chr(10).join(controls)}
xdut vin vref vout ib0 s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b {CODE_PINS} vdd 0 csi_integrator
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
{fixture}
* probe: series voltage from X to the cut gate, shunt current into X
vtian xdut.{CUT} xdut.{INVERTING} dc 0 ac 1
itian 0 xdut.{INVERTING} dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print {probes} > operating_point.txt
ac dec 40 100 10G
let tv = -v(xdut.{INVERTING})/v(xdut.{CUT})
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


def main(arguments):
    options = bench_options("stability", arguments, bench_bias=True)
    env = environment()
    env["bias"] = "bench" if options.bench_bias else "mirror"
    env["unit_current"] = options.unit_current
    with open(env["netlist"]) as handle:
        text = handle.read()
    check_nets(text)
    text = cut_inverting_input(text)
    cells = os.path.join(env["folder"], "cells_tian.spice")
    with open(cells, "w") as handle:
        handle.write(text)

    for name, closed, levels in PHASES:
        for level in levels:
            label = name if level is None else f"{name}_{level:.1f}"
            folder = os.path.join(env["folder"], label)
            os.makedirs(folder, exist_ok=True)
            run(deck(env, cells, closed, level), "loop", folder, ["loop.dat", "operating_point.txt"])
            point = read_values(os.path.join(folder, "operating_point.txt"),
                                [f"v(xdut.{OUTPUT})", f"v(xdut.{INVERTING})"])
            out = point[f"v(xdut.{OUTPUT})"]
            if level is not None:
                check_operating_point(f"{label} out", out, level)
            pm, crossing = margin(folder)
            print(f"{label}: out {out:.4f} V, x {point[f'v(xdut.{INVERTING})']:.4f} V, "
                  f"unity {crossing / 1e6:.2f} MHz", file=sys.stderr)
            print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
