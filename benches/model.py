import json
import math
import os
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

from benches import trim
from benches.rotation import SLOT_S, VREF, precharge_slot, read_instant, sample_slot, slot_start
from benches.spice import analysis_temperatures, environment, run
from benches.stability import CUT, INVERTING, OUTPUT, check_nets, cut_inverting_input, integrator_lines, nets_of
from measure.readout import check_spacing, line_fit, read_outputs
from measure.waveform import MeasurementError, crossings, read_table, read_values
from model.integrator import (Integrator, ModelError, OpAmp, line_residual, read_output, small_signal_gain,
                              total_noise, worst_difference)

INTEGRATOR = 1
LEVELS = 6
FULL_SCALE = 0.2
STAIRCASE_PROBES = f"v(vout) v(vsrc) v(vref) v(ph_r_{INTEGRATOR})"
SWITCH_PROBES = f"v(vout) v(vsrc) v(vref) v(ph_r_{INTEGRATOR}) v(s1_{INTEGRATOR})"

OFFSET_CUT = "offset_gate"
RI_NODE = "ri"
OPAMP_LEVELS = (0.5, 0.9, 1.3)
SAMPLE_INPUT = VREF - 0.1
PRECHARGE_OFFSET = 0.01
INPUT_LEVELS = (0.46, 0.42, 0.38, 0.34, 0.30)
SWITCH_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
SWITCH_CURRENT = 2e-6
CAP_FREQUENCY = 1e5
UNITY_BAND = (2e5, 2e6)
LOOP_BAND = (2e5, 2e7)
LOOP_FIT_ERROR = 0.1
LOOP_LIMIT_HZ = 1e9
NOISE_FREQUENCY = 1e6
PAIR_SPAN = 0.1
PAIR_STEP = 0.005
PAIR_TERMS = 4
PAIR_FIT_ERROR = 2e-3
PAIR_REFERENCE = 0.025
SWITCHES = ("s1", "s23", "s4", "s58", "s9")
SWITCH_ROTATIONS = 3
CODES = range(8)


# cells with probes at both op-amp inputs

def cut_noninverting_input(netlist_text):
    """Copy the cells with the op-amp's non-inverting input cut from VREF, for a bench offset source.

    The cut is the inp pin of a csi_opamp instance in the schematic, or every FET gate on vref after
    extraction, where only the input pair's units have their gates there.
    """
    places = []
    for first, span, words, nodes, model in integrator_lines(netlist_text):
        opamp_pin = model == "csi_opamp" and len(nodes) == 6 and nodes[0].lower() == "vref"
        gate_pin = "fet" in model and len(nodes) == 4 and nodes[1].lower() == "vref"
        if opamp_pin or gate_pin:
            position = [i for i, word in enumerate(words) if i > 0 and "=" not in word][0 if opamp_pin else 1]
            places.append((first, span, words, position, model))
    kinds = {model for *_, model in places}
    if len(kinds) != 1:
        raise MeasurementError(f"the non-inverting input of csi_integrator is cut at {len(places)} gates "
                               f"of {len(kinds)} kinds, expected one kind")
    lines = netlist_text.splitlines()
    for first, span, words, position, _ in places:
        words = list(words)
        words[position] = OFFSET_CUT
        lines[first] = " ".join(words)
        for extra in range(first + 1, first + span):
            lines[extra] = "*"
    return "\n".join(lines) + "\n"


def first_stage_node(netlist_text):
    """The op-amp's first-stage output inside csi_integrator: xop_n1 after extraction, xop.n1 in the schematic."""
    if "xop_n1" in nets_of(netlist_text):
        return "xop_n1"
    if any(model == "csi_opamp" and words[0].lower() == "xop" for _, _, words, _, model in integrator_lines(netlist_text)):
        return "xop.n1"
    raise MeasurementError("csi_integrator has no first-stage output of its op-amp, xop_n1 or xop.n1")


def probed_cells(netlist_path, folder):
    with open(netlist_path) as handle:
        text = handle.read()
    check_nets(text)
    path = os.path.join(folder, "cells_probed.spice")
    with open(path, "w") as handle:
        handle.write(cut_noninverting_input(cut_inverting_input(text)))
    return path


# block deck

def static_integrator(name, closed, vdd, vin, vref, offset=0.0):
    """One integrator with static switch states, its own mirror on the deck's unit current, and 0 V probes at
    both inputs."""
    lines = [f"ireference_{name} 0 iref_{name} {{unit_current}}",
             f"xbias_{name} iref_{name} ib_{name} idle1_{name} idle2_{name} idle3_{name} vdd 0 csi_bias"]
    lines += [f"ridle{k}_{name} vdd idle{k}_{name} 60k" for k in (1, 2, 3)]
    for switch in SWITCHES:
        on = switch in closed
        lines.append(f"v{name}_{switch} {name}_{switch} 0 {vdd if on else 0}")
        lines.append(f"v{name}_{switch}_b {name}_{switch}_b 0 {0 if on else vdd}")
    pins = " ".join(f"{name}_{switch} {name}_{switch}_b" for switch in SWITCHES)
    lines += [f"rreference_{name} {vref} vref_{name} 10",
              f"rinput_{name} {vin} vin_{name} 100",
              f"x{name} vin_{name} vref_{name} vout_{name} ib_{name} {pins} trim_bit0 trim_bit1 trim_bit2 vdd 0 "
              f"csi_integrator",
              f"x{name}_adc vout_{name} 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
              f"v{name}_offset x{name}.{OFFSET_CUT} vref_{name} dc {offset}"]
    return lines


def swept_code_integrator(name, closed, vdd, vin, vref):
    """As static_integrator, with trim pins of its own that follow the level of the source vcode_NAME,
    so that a DC sweep of that source steps the code."""
    lines = static_integrator(name, closed, vdd, vin, vref)
    lines = [line.replace("trim_bit0 trim_bit1 trim_bit2", f"trim0_{name} trim1_{name} trim2_{name}")
             for line in lines]
    lines.append(f"vcode_{name} code_{name} 0 0")
    for bit in range(3):
        lines.append(f"btrim{bit}_{name} trim{bit}_{name} 0 v = {vdd}*(floor(v(code_{name})/{2 ** bit} + 0.01)"
                     f" - 2*floor(v(code_{name})/{2 ** (bit + 1)} + 0.01))")
    return lines


def fixture(name, level):
    return [f"lfixture_{name} x{name}.{OUTPUT} fixture_{name} 1G",
            f"vfixture_{name} fixture_{name} x{name}.{INVERTING} dc {level - VREF}"]


def supplies(env, code):
    return [f"vsupply vdd 0 {env['vdd']}",
            f"vreference vref_source 0 {VREF}",
            f"vsample sample_source 0 {SAMPLE_INPUT}",
            f".param supply={env['vdd']} trim_code={code} unit_current={trim.unit_current(env):g}",
            trim.code_parameters().split("\n", 1)[1]]


def precharge(name, vdd, offset):
    lines = [f"* Precharge with {offset * 1e3:g} mV at the non-inverting input"]
    lines += static_integrator(name, ("s58",), vdd, "vref_source", "vref_source", offset)
    lines.append(f"v{name}_tian x{name}.{CUT} x{name}.{INVERTING} dc 0")
    return lines


def operating_point_deck(env, cells, code):
    """Ri + RSW1 + Rs at every code, and R6/R5 and the op-amp's own offset from Precharge."""
    vdd = env["vdd"]
    lines = supplies(env, code)
    lines += ["* Ri + RSW1 + Rs at every code, out held at 0.9 V"]
    lines += swept_code_integrator("code", ("s1", "s23"), vdd, "meter_code", "vref_source")
    lines += fixture("code", 0.9)
    lines += ["vmeter_code sample_source meter_code 0",
              f"vcode_tian xcode.{CUT} xcode.{INVERTING} dc 0"]
    lines += precharge("precharge0", vdd, 0.0) + precharge("precharge1", vdd, PRECHARGE_OFFSET)
    points = " ".join([f"v(xprecharge{k}.{OUTPUT}) v(xprecharge{k}.{INVERTING}) v(vref_precharge{k})"
                       for k in (0, 1)] + ["v(sample_source)"])
    return f"""bacsint model parameters: Ri at every code, R6/R5 and the op-amp's offset of one integrator at the corner
.include {env['header']}
.include {cells}

{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print {points} > operating_point.txt
dc vcode_code 0 {len(CODES) - 0.5} 1
wrdata codes.dat i(vmeter_code) v(xcode.{INVERTING})
.endc
.end
"""


def sweep_deck(env, cells, code, first_stage):
    """Ri + RSW1 + Rs over the input range, SW2 and SW3 over the output range, at the code in use, and the
    first stage's current over the op-amp's input."""
    vdd = env["vdd"]
    lines = supplies(env, code)

    # Ri + RSW1 + Rs over the input range at the code in use, swept
    lines += ["* Ri + RSW1 + Rs over the input range"]
    lines += static_integrator("input", ("s1", "s23"), vdd, "meter_input", "vref_source")
    lines += fixture("input", 0.9)
    lines += [f"vsource_input source_input 0 {SAMPLE_INPUT}",
              "vmeter_input source_input meter_input 0",
              f"vinput_tian xinput.{CUT} xinput.{INVERTING} dc 0"]

    # SW2 and SW3 over the output range, each carrying a bench current into out or X, swept by the fixture
    lines += ["* SW2 and SW3 over the output range"]
    lines += static_integrator("switch", ("s1", "s23"), vdd, "vref_source", "vref_source")
    lines += fixture("switch", SWITCH_LEVELS[0])
    lines += [f"vswitch_tian xswitch.{CUT} xswitch.{INVERTING} dc 0",
              f"iswitch_b 0 xswitch.b {SWITCH_CURRENT}",
              f"iswitch_a 0 xswitch.a {SWITCH_CURRENT}"]

    # first-stage current over the inverting input, out and the first stage's output held where the loop
    # leaves them with out at 0.9 V, so that the current is the pair's and the mirror's alone
    lines += ["* first stage at 0.9 V out, in the loop"]
    lines += static_integrator("stage", ("s23",), vdd, "vref_source", "vref_source")
    lines += fixture("stage", 0.9)
    lines += [f"vstage_tian xstage.{CUT} xstage.{INVERTING} dc 0"]
    lines += ["* first-stage current over the inverting input"]
    lines += static_integrator("pair", ("s23",), vdd, "vref_source", "vref_source")
    lines += [f"vpair_gate xpair.{CUT} vref_pair dc 0",
              f"vpair_x xpair.{INVERTING} vref_pair dc 0",
              f"vpair_out xpair.{OUTPUT} 0 dc 0.9",
              f"vpair_stage xpair.{first_stage} 0 dc 0"]

    first, last = INPUT_LEVELS[-1], INPUT_LEVELS[0]
    step = (last - first) / (len(INPUT_LEVELS) - 1)
    low, high = SWITCH_LEVELS[0] - VREF, SWITCH_LEVELS[-1] - VREF
    switch_step = (high - low) / (len(SWITCH_LEVELS) - 1)
    return f"""bacsint model parameters: Ri over the input range, SW2 and SW3 over the output range
.include {env['header']}
.include {cells}

{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(xstage.{first_stage}) v(xstage.{OUTPUT}) > stage.txt
let stage_level = v(xstage.{first_stage})
set stage_level = "$&stage_level"
alter vpair_stage dc = $stage_level
dc vpair_gate {-PAIR_SPAN:.4f} {PAIR_SPAN + PAIR_STEP / 2:.4f} {PAIR_STEP:.4f}
wrdata pair.dat i(vpair_stage)
dc vsource_input {first:.4f} {last + step / 2:.4f} {step:.4f}
wrdata input.dat i(vmeter_input) v(xinput.{INVERTING})
dc vfixture_switch {low:.4f} {high + switch_step / 2:.4f} {switch_step:.4f}
wrdata switch.dat v(xswitch.a) v(xswitch.b) v(xswitch.{INVERTING}) v(xswitch.{OUTPUT})
.endc
.end
"""


def small_signal_deck(env, cells, code):
    """Op-amp gain with the Sample load, feedback capacitance, and the input noise in Precharge."""
    vdd = env["vdd"]
    lines = supplies(env, code)

    # op-amp gain -out/X with the Sample load, from a current into X, out held at DC by the fixture. The gate
    # stays on X, so that the gain holds what C carries from X to out as well as what the op-amp drives.
    lines += ["* op-amp gain with the Sample load"]
    lines += static_integrator("gain", ("s1", "s23"), vdd, "sample_source", "vref_source")
    lines += fixture("gain", OPAMP_LEVELS[0])
    lines += [f"vgain_tian xgain.{CUT} xgain.{INVERTING} dc 0",
              f"igain_x 0 xgain.{INVERTING} dc 0 ac 1"]

    # feedback capacitance between the x and out sides in Sample
    lines += ["* X held at VREF and out driven, Sample switches closed"]
    lines += static_integrator("cap", ("s1", "s23"), vdd, "vref_source", "vref_source")
    lines += [f"vcap_gate xcap.{CUT} 0 {VREF}",
              f"vcap_x xcap.{INVERTING} 0 {VREF}",
              f"vcap_out xcap.{OUTPUT} 0 dc 0.9 ac 1"]

    # capacitance on the input side of SW1 that stands at Vin, with SW1 open, the ri node driven, and X and
    # out held, because nothing else sets them while SW1 is open
    lines += ["* ri driven, SW1 open"]
    lines += static_integrator("side", ("s23",), vdd, "vref_source", "vref_source")
    lines += [f"vside_tian xside.{CUT} xside.{INVERTING} dc 0",
              f"vside_ri xside.{RI_NODE} 0 dc {VREF} ac 1",
              f"vside_x xside.{INVERTING} 0 dc {VREF}",
              f"vside_out xside.{OUTPUT} 0 dc 0.9"]

    # capacitance of X to AC ground, the input pair working, with X driven, out held and SW1 open
    lines += ["* X driven and out held, SW1 open"]
    lines += static_integrator("open", ("s23",), vdd, "vref_source", "vref_source")
    lines += [f"vopen_tian xopen.{CUT} xopen.{INVERTING} dc 0",
              f"vopen_x xopen.{INVERTING} 0 dc {VREF} ac 1",
              f"vopen_out xopen.{OUTPUT} 0 dc 0.9"]

    # the offset source of the Precharge copy is the noise input
    lines += precharge("precharge0", vdd, 0.0)
    lines[-2] += " ac 1"

    control = []
    for index, level in enumerate(OPAMP_LEVELS):
        control += [f"alter vfixture_gain dc = {level - VREF}",
                    "op",
                    f"print v(xgain.{OUTPUT}) > level{index}.txt",
                    "ac dec 20 100 100Meg",
                    f"let gain_re = real(-v(xgain.{OUTPUT})/v(xgain.{INVERTING}))",
                    f"let gain_im = imag(-v(xgain.{OUTPUT})/v(xgain.{INVERTING}))",
                    "let cap_im = imag(i(vcap_x))",
                    "let side_im = imag(i(vside_ri))",
                    "let open_im = imag(i(vopen_x))",
                    f"wrdata opamp_gain{index}.dat gain_re gain_im cap_im side_im open_im"]
    return f"""bacsint model parameters: op-amp gain, C and input noise of one integrator at the corner
.include {env['header']}
.include {cells}

{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(xprecharge0.{OUTPUT}, vref_precharge0) vprecharge0_offset dec 10 100k 10Meg
setplot noise1
wrdata precharge_noise.dat inoise_spectrum
{chr(10).join(control)}
.endc
.end
"""


def second_pole_from(frequency, gains, a0, unity):
    """p2 and the zero time constants t1, t2 of A(s) = A0 (1 + s t1) (1 + s t2) / ((1 + s A0/wu) (1 + s/p2)),
    one set for every level, least squares on log A over the loop's band with A0 and wu of each level.

    One set serves every level, because a pole and a zero that nearly cancel can fit each level alone in more
    than one way, and values of different fits would not interpolate. p2 is held between wu and LOOP_LIMIT_HZ
    and both zeros beyond wu on either side, because a pole or zero far beyond the band is not seen by the fit
    and only makes the window's equations stiff.
    """
    band = (frequency >= LOOP_BAND[0]) & (frequency <= LOOP_BAND[1])
    if band.sum() < 10:
        raise MeasurementError("the gain record has too few points in the loop's band")
    s = 2j * np.pi * frequency[band]
    reference = min(unity)
    dominant = [gain / (1 + s * gain / rate) for gain, rate in zip(a0, unity)]

    def shapes(values):
        log_pole, first, second = values
        shape = (1 + s * first / reference) * (1 + s * second / reference) / (1 + s / np.exp(log_pole))
        return [part * shape for part in dominant]

    def residual(values):
        ratios = [np.log(model / gain[band]) for model, gain in zip(shapes(values), gains)]
        return np.concatenate([part for ratio in ratios for part in (ratio.real, ratio.imag)])

    bounds = ([np.log(reference), -1.0, -1.0], [np.log(2 * np.pi * LOOP_LIMIT_HZ), 1.0, 1.0])
    fit = least_squares(residual, [np.log(3 * reference), -0.3, 0.3], bounds=bounds)
    worst = max(float(np.max(np.abs(model / gain[band] - 1))) for model, gain in zip(shapes(fit.x), gains))
    if not fit.success or worst > LOOP_FIT_ERROR:
        raise MeasurementError(f"A(s) with two poles and two zeros misses the gain record by {worst * 100:.1f} %")
    return float(np.exp(fit.x[0])), (float(fit.x[1] / reference), float(fit.x[2] / reference))


def opamp_from(tables):
    """A0 at the lowest frequency and wu = w / Im(1/A) over a band above the dominant pole at each level, and
    the second pole and zeros over the loop's band."""
    a0, unity, gains = [], [], []
    for level, table in zip(OPAMP_LEVELS, tables):
        omega = 2 * np.pi * table["frequency"]
        band = (table["frequency"] >= UNITY_BAND[0]) & (table["frequency"] <= UNITY_BAND[1])
        if not band.any():
            raise MeasurementError("the gain record has no point in the band of wu")
        gain = table["gain_re"] + 1j * table["gain_im"]
        if abs(gain[0]) < 10 or gain[0].real <= 0:
            raise MeasurementError(f"the op-amp gain at {level} V is {abs(gain[0]):.3g}, not an amplifier")
        if gains and not np.array_equal(table["frequency"], tables[0]["frequency"]):
            raise MeasurementError("the gain records of the levels have different frequencies")
        a0.append(float(abs(gain[0])))
        unity.append(float(np.median(omega[band] / np.imag(1 / gain[band]))))
        gains.append(gain)
    pole, zeros = second_pole_from(tables[0]["frequency"], gains, a0, unity)
    return OpAmp(tuple(OPAMP_LEVELS), tuple(a0), tuple(unity), pole, zeros)


def caps_from(table):
    """Feedback capacitance from out to X, the capacitance of X to AC ground with SW1 open, and the
    capacitance of the ri node with Vin held, from the currents at CAP_FREQUENCY."""
    frequency = table["frequency"]
    index = int(np.argmin(np.abs(frequency - CAP_FREQUENCY)))
    omega = 2 * np.pi * frequency[index]
    cap = abs(table["cap_im"][index]) / omega
    node = abs(table["open_im"][index]) / omega - cap
    through_sw1 = abs(table["side_im"][index]) / omega
    if not 0.5e-12 < cap < 10e-12:
        raise MeasurementError(f"the feedback capacitance reads {cap * 1e12:.3g} pF")
    if not 0 <= node < 10e-12 or not 0 <= through_sw1 < 1e-12:
        raise MeasurementError(f"the capacitance of X reads {node * 1e12:.3g} pF, "
                               f"and {through_sw1 * 1e15:.3g} fF through SW1")
    return cap, node, through_sw1


def resistances_from(table, source):
    """Ri + RSW1 + Rs at every code of the sweep."""
    codes = np.rint(table["v-sweep"]).astype(int)
    if list(codes) != list(CODES):
        raise MeasurementError(f"the code sweep ran codes {list(codes)}")
    current = table["i(vmeter_code)"]
    if np.any(current == 0):
        raise MeasurementError("a code carries no current through Ri")
    values = (source - table[f"v(xcode.{INVERTING})"]) / current
    if np.any(values < 5e3) or np.any(values > 100e3) or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"Ri + RSW1 + Rs over the codes reads {np.round(values)} ohm, not rising")
    return {int(code): float(value) for code, value in zip(codes, values)}


def ratio_from(point):
    """R6/R5 from the Precharge gain on a bench offset, and the op-amp's own offset from the run without."""
    out = point[f"v(xprecharge1.{OUTPUT})"]
    x = point[f"v(xprecharge1.{INVERTING})"]
    vref = point["v(vref_precharge1)"]
    if abs(x - vref) < PRECHARGE_OFFSET / 2:
        raise MeasurementError(f"X moved {abs(x - vref) * 1e3:.3f} mV under a {PRECHARGE_OFFSET * 1e3:g} mV offset")
    ratio = (out - x) / (x - vref)
    offset = (point[f"v(xprecharge0.{OUTPUT})"] - point["v(vref_precharge0)"]) / (1 + ratio)
    return ratio, offset


def noise_from(table):
    index = int(np.argmin(np.abs(table["frequency"] - NOISE_FREQUENCY)))
    return float(table["inoise_spectrum"][index])


def input_resistances_from(table):
    """Ri + RSW1 + Rs at each input level of the sweep."""
    levels = table["v-sweep"]
    current = table["i(vmeter_input)"]
    if levels.size != len(INPUT_LEVELS) or np.any(current == 0):
        raise MeasurementError("the input sweep is short or carries no current")
    values = (levels - table[f"v(xinput.{INVERTING})"]) / current
    if np.any(values < 5e3) or np.any(values > 100e3):
        raise MeasurementError(f"Ri + RSW1 + Rs over the input reads {values.min():.4g} to {values.max():.4g} ohm")
    return levels, values


def switches_from(table):
    """SW2 plus SW3 at each output level of the sweep, from the drops of the bench currents."""
    out = table[f"v(xswitch.{OUTPUT})"]
    if out.size != len(SWITCH_LEVELS) or np.any(np.abs(out - np.array(SWITCH_LEVELS)) > 0.02):
        raise MeasurementError(f"the switch sweep held out at {np.round(out, 3)} V, not {SWITCH_LEVELS}")
    drop = (table["v(xswitch.b)"] - out) + (table["v(xswitch.a)"] - table[f"v(xswitch.{INVERTING})"])
    values = drop / SWITCH_CURRENT
    if np.any(values <= 0):
        raise MeasurementError("a switch drop is not positive")
    return out, values


def input_pair_from(table, stage_point):
    """Terms c2, c3, ... of the linear-equivalent input u(x) = x + c2 x^2 + ... of the first stage, from its
    current over the inverting input, normalised to the small-signal slope at zero."""
    if abs(stage_point[f"v(xstage.{OUTPUT})"] - 0.9) > 0.02:
        raise MeasurementError(f"the first stage's loop left out at {stage_point[f'v(xstage.{OUTPUT})']:.4f} V")
    level = table["v-sweep"]
    current = table["i(vpair_stage)"]
    points = int(round(2 * PAIR_SPAN / PAIR_STEP)) + 1
    if level.size != points or abs(level[0] + PAIR_SPAN) > 1e-6 or abs(level[-1] - PAIR_SPAN) > 1e-6:
        raise MeasurementError(f"the input pair's sweep holds {level.size} points, not {points} over "
                               f"+-{PAIR_SPAN * 1e3:g} mV")
    centre = int(np.argmin(np.abs(level)))
    slope = (current[centre + 1] - current[centre - 1]) / (level[centre + 1] - level[centre - 1])
    if slope == 0 or not np.all(np.isfinite(current)):
        raise MeasurementError("the first stage's current does not follow its input")
    linear = (current - current[centre]) / slope
    if np.any(np.diff(linear) <= 0):
        raise MeasurementError("the first stage's current does not rise steadily with its input")
    powers = np.arange(1, PAIR_TERMS + 2)
    terms = np.linalg.lstsq(level[:, None] ** powers, linear, rcond=None)[0]
    miss = float(np.max(np.abs((level[:, None] ** powers) @ terms - linear)) / PAIR_SPAN)
    if miss > PAIR_FIT_ERROR:
        raise MeasurementError(f"the input pair's polynomial misses its sweep by {miss * 100:.2f} % of the span")
    return tuple(float(term / terms[0]) for term in terms[1:])


# transistor runs through the driver

def staircase():
    """Steps below the trim source, one level a rotation, 12 ns into the integrator's Precharge slot."""
    points = ["0 0"]
    for level in range(1, LEVELS):
        edge = slot_start(precharge_slot(INTEGRATOR, level)) + 12e-9
        before = -FULL_SCALE * (level - 1) / (LEVELS - 1)
        after = -FULL_SCALE * level / (LEVELS - 1)
        points.append(f"{edge:.6g} {{{before:.6f}*staircase_on}} {edge + 1e-9:.6g} {{{after:.6f}*staircase_on}}")
    return "vstaircase vsrc trim_level pwl(" + "\n+ ".join(points) + ")"


def corner_run(env, rotations, probes, output):
    stop = read_instant(INTEGRATOR, rotations - 1) + 10e-9
    return [f"alterparam supply = {env['vdd']}",
            f"alterparam level_first = {VREF}",
            f"alterparam level_second = {VREF}",
            "reset",
            f"option temp = {env['temp']}",
            f"tran 1n {stop:.6g} 0 5n",
            f"wrdata {output} {probes}"]


def staircase_deck(env):
    control = trim.search((INTEGRATOR,)) + ["alterparam staircase_on = 1"]
    control += corner_run(env, LEVELS, STAIRCASE_PROBES, "staircase.dat")
    return f"""bacsint staircase of one integrator at its 27 C trim code, for the model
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
save {STAIRCASE_PROBES}
{chr(10).join(control)}
.endc
.end
"""


def switch_deck(env, code):
    control = [f"alterparam trim_code = {code}"] + corner_run(env, SWITCH_ROTATIONS, SWITCH_PROBES, "switch.dat")
    return f"""bacsint one integrator through its driver at zero input, for SW1's window and the injection step
.include {env['header']}
.include {env['netlist']}

{trim.circuit((INTEGRATOR,), unit_current=trim.unit_current(env))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {SWITCH_PROBES}
{chr(10).join(control)}
.endc
.end
"""


def reads_from(path, probes, vdd):
    raw = read_table(path, probes.split())
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"], "vref": raw["v(vref)"],
             "ph_r": raw[f"v(ph_r_{INTEGRATOR})"]}
    reads = read_outputs(table, {INTEGRATOR: "ph_r"}, vdd)
    check_spacing(reads, 4 * SLOT_S)
    return raw, reads


def settled_reads(reads):
    """The Reads after the first. The first Read after the supply ramp moves the ADC bus from its power-up
    level and is not settled at 150 ns, so it would bias the injection step."""
    if len(reads) != SWITCH_ROTATIONS:
        raise MeasurementError(f"{len(reads)} Reads at zero input, expected {SWITCH_ROTATIONS}")
    return reads[1:]


def window_from(raw, vdd):
    """SW1's on-time in the first Sample slot, between the edges of s1 at VDD/2."""
    start = slot_start(sample_slot(INTEGRATOR))
    rising = [t for t in crossings(raw["time"], raw[f"v(s1_{INTEGRATOR})"], vdd / 2, +1) if t > start - 1e-9]
    falling = [t for t in crossings(raw["time"], raw[f"v(s1_{INTEGRATOR})"], vdd / 2, -1) if t > start]
    if not rising or not falling or falling[0] < rising[0]:
        raise MeasurementError("SW1 does not open and close in the first Sample slot")
    window = falling[0] - rising[0]
    if not 0.8 * SLOT_S < window < SLOT_S:
        raise MeasurementError(f"SW1 is on for {window * 1e9:.2f} ns")
    return window


def parameters_record(part, code, trim_gains, env):
    return {
        "corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "code": code,
        "header": env["header"], "netlist": env["netlist"],
        "window_s": part.window_s, "cap_f": part.cap_f, "node_cap_f": part.node_cap_f,
        "input_cap_f": part.input_cap_f,
        "series_levels_v": list(part.series_levels_v), "series_ohm": list(part.series_ohm),
        "input_levels_v": list(part.input_levels_v), "input_shape": list(part.input_shape),
        "resistance_ohm": part.resistance_ohm,
        "ratio": part.ratio, "injection_v": part.injection_v, "offset_v": part.offset_v,
        "noise_v_rthz": part.noise_v_rthz, "temperature_c": part.temperature_c,
        "resistance_by_code": {str(k): v for k, v in part.resistance_by_code.items()},
        "opamp": {"levels_v": list(part.opamp.levels_v), "a0": list(part.opamp.a0),
                  "unity_rad_s": list(part.opamp.unity_rad_s), "pole_rad_s": part.opamp.pole_rad_s,
                  "zeros_s": list(part.opamp.zeros_s), "input_terms": list(part.opamp.input_terms),
                  "input_span_v": part.opamp.input_span_v},
        "trim_gains": {str(k): trim.mean(v) for k, v in trim_gains.items()},
    }


def extract(env, folder, code):
    """The model's integrator at this corner and trim code, from the block runs, with its small-signal gain
    and the figures that the model bench prints."""
    cells = probed_cells(env["netlist"], folder)
    run(operating_point_deck(env, cells, code), "resistors", folder, ["operating_point.txt", "codes.dat"])
    point = read_values(os.path.join(folder, "operating_point.txt"),
                        [f"v(xprecharge1.{OUTPUT})", f"v(xprecharge1.{INVERTING})", "v(vref_precharge1)",
                         f"v(xprecharge0.{OUTPUT})", "v(vref_precharge0)", "v(sample_source)"])
    resistances = resistances_from(read_table(os.path.join(folder, "codes.dat"),
                                              ["v-sweep", "i(vmeter_code)", f"v(xcode.{INVERTING})"]),
                                   point["v(sample_source)"])
    ratio, offset = ratio_from(point)

    with open(cells) as handle:
        first_stage = first_stage_node(handle.read())
    run(sweep_deck(env, cells, code, first_stage), "sweeps", folder, ["input.dat", "switch.dat", "pair.dat",
                                                                      "stage.txt"])
    pair_terms = input_pair_from(read_table(os.path.join(folder, "pair.dat"), ["v-sweep", "i(vpair_stage)"]),
                                 read_values(os.path.join(folder, "stage.txt"),
                                             [f"v(xstage.{first_stage})", f"v(xstage.{OUTPUT})"]))
    input_levels, input_resistances = input_resistances_from(
        read_table(os.path.join(folder, "input.dat"), ["v-sweep", "i(vmeter_input)", f"v(xinput.{INVERTING})"]))
    switch_levels, switch_resistances = switches_from(
        read_table(os.path.join(folder, "switch.dat"),
                   ["v(xswitch.a)", "v(xswitch.b)", f"v(xswitch.{INVERTING})", f"v(xswitch.{OUTPUT})"]))

    gain_files = [f"opamp_gain{k}.dat" for k in range(len(OPAMP_LEVELS))]
    level_files = [f"level{k}.txt" for k in range(len(OPAMP_LEVELS))]
    run(small_signal_deck(env, cells, code), "opamp", folder, gain_files + level_files + ["precharge_noise.dat"])
    columns = ["frequency", "gain_re", "gain_im", "cap_im", "side_im", "open_im"]
    tables = [read_table(os.path.join(folder, name), columns) for name in gain_files]
    for level, name in zip(OPAMP_LEVELS, level_files):
        out = read_values(os.path.join(folder, name), [f"v(xgain.{OUTPUT})"])[f"v(xgain.{OUTPUT})"]
        if abs(out - level) > 0.02:
            raise MeasurementError(f"the fixture left out at {out:.4f} V, not {level} V")
    noise = noise_from(read_table(os.path.join(folder, "precharge_noise.dat"), ["frequency", "inoise_spectrum"]))

    # window and injection from the switch run at zero input
    switch_log = run(switch_deck(env, code), "switch", folder, ["switch.dat"])
    if analysis_temperatures(switch_log) != [env["temp"]]:
        raise MeasurementError("the switch run was not at the corner's temperature")
    raw, zero_reads = reads_from(os.path.join(folder, "switch.dat"), SWITCH_PROBES, env["vdd"])
    window = window_from(raw, env["vdd"])
    cap, node_cap, input_cap = caps_from(tables[OPAMP_LEVELS.index(0.9)])
    part = Integrator(window_s=window, cap_f=cap, node_cap_f=node_cap, input_cap_f=input_cap,
                      resistance_ohm=resistances[code],
                      ratio=ratio, opamp=replace(opamp_from(tables), input_terms=pair_terms, input_span_v=PAIR_SPAN),
                      offset_v=offset, noise_v_rthz=noise,
                      input_levels_v=tuple(input_levels),
                      input_shape=tuple(np.asarray(input_resistances) / resistances[code]),
                      series_levels_v=tuple(switch_levels), series_ohm=tuple(switch_resistances),
                      temperature_c=env["temp"], resistance_by_code=resistances)
    gain = small_signal_gain(part)
    zero = np.mean([read["vout"] - read["vref"] for read in settled_reads(zero_reads)])
    part = replace(part, injection_v=float(zero - offset * (gain - ratio)))

    return {"part": part, "gain": gain, "resistances": resistances, "ratio": ratio, "offset": offset,
            "window": window}


def main():
    env = environment()
    folder = env["folder"]

    # transistor staircase at the code of the 27 C trim step
    log = run(staircase_deck(env), "staircase", folder, ["staircase.dat"])
    trim_gains, code = trim.parse(log, 1)
    trim.check_temperatures(log, trim_gains, env["temp"], 1)
    _, reads = reads_from(os.path.join(folder, "staircase.dat"), STAIRCASE_PROBES, env["vdd"])
    if len(reads) != LEVELS:
        raise MeasurementError(f"{len(reads)} armed Reads in the staircase, expected {LEVELS}")

    # block runs at the same code
    extracted = extract(env, folder, code)
    part, gain, window = extracted["part"], extracted["gain"], extracted["window"]
    resistances, ratio, offset = extracted["resistances"], extracted["ratio"], extracted["offset"]

    # model against the staircase
    model = [read_output(part, read["vin"], read["vref"], gain=gain) for read in reads]
    measured = [read["vout"] for read in reads]
    error = worst_difference(model, measured)
    model_line = line_residual([read["vref"] - read["vin"] for read in reads],
                               [value - read["vref"] for value, read in zip(model, reads)])[0]
    kelvin = env["temp"] + 273.15
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(parameters_record(part, code, trim_gains, env), handle, indent=1)
    with open(os.path.join(folder, "model_reads.txt"), "w") as report:
        report.write(f"trim code {code}, model gain {gain:.5f}\n")
        report.write("level vin_V transistor_V model_V difference_mV\n")
        for level, (read, value) in enumerate(zip(reads, model)):
            report.write(f"{level:2d} {read['vin']:.5f} {read['vout']:.5f} {value:.5f} "
                         f"{(value - read['vout']) * 1e3:7.3f}\n")

    print(f"code = {code}")
    print(f"gain = {gain:.4f}")
    print(f"model_line_gain = {model_line:.4f}")
    print(f"transistor_gain = {line_fit(reads)[0]:.4f}")
    print(f"t_ns = {window * 1e9:.3f}")
    print(f"gbw_mhz = {part.opamp.unity(0.9) / (2 * math.pi) / 1e6:.3f}")
    print(f"a0_db = {20 * math.log10(part.opamp.gain(0.9)):.2f}")
    print(f"p2_mhz = {part.opamp.pole_rad_s / (2 * math.pi) / 1e6:.2f}")
    for number, constant in enumerate(part.opamp.zeros_s, 1):
        print(f"t{number}_ns = {constant * 1e9:.4f}")
    print(f"pair_compression_pct = {(1 - part.opamp.linear_input(-PAIR_REFERENCE)[0] / -PAIR_REFERENCE) * 100:.3f}")
    print(f"r_total_kohm = {resistances[code] / 1e3:.4f}")
    print(f"c_pf = {part.cap_f * 1e12:.4f}")
    print(f"cx_pf = {part.node_cap_f * 1e12:.4f}")
    print(f"cin_ff = {part.input_cap_f * 1e15:.2f}")
    print(f"ri_span_pct = {(max(part.input_shape) - min(part.input_shape)) * 100:.3f}")
    print(f"sw23_max_kohm = {max(part.series_ohm) / 1e3:.3f}")
    print(f"r6_r5 = {ratio:.4f}")
    print(f"opamp_offset_mv = {offset * 1e3:.4f}")
    print(f"injection_mv = {part.injection_v * 1e3:.3f}")
    print(f"noise_uv = {total_noise(part, kelvin) * 1e6:.1f}")
    print(f"error_mv = {error * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
