import os
import re
import sys

import numpy as np

from benches.rotation import EDGE_S, SOURCE_OHMS
from benches.spice import environment, run
from measure.waveform import MeasurementError, crossings, mean_between, read_table

THRESHOLD_V = 1.25
# the fine bus is an op-amp behind a closed SW4, loaded by four SW4, the mux and its wire,
# while vth comes from a bench source as stiff as that of vin
BUS_OHMS = 1.5e3
BUS_FARADS = 100e-15
THRESHOLD_OHMS = 100
WIRE_FARADS = 5e-15
SEARCH_V = 0.08
TRIALS = 14
RESOLUTION_V = 2 * SEARCH_V / 2 ** TRIALS
OVERDRIVE_V = 1e-3
PRESET_V = 0.2
FIRST_STROBE_S = 5e-9
STROBE_PERIOD_S = 50e-9
STROBE_HIGH_S = 25e-9
STEP_S = 40e-9
STOP_S = 120e-9
SETTLE_V = 0.1e-3
RESET_MARGIN_S = 1e-9
HELD_AFTER_S = 15e-9
RESET_AFTER_S = 20e-9
RAIL_SHARE = 0.1
TRIAL_PATTERN = re.compile(r"^trial\b(.*)$", re.MULTILINE)
DECISIONS = {"rise": +1, "fall": -1}
PROBES = "v(clk) v(inp) v(q) v(qb) i(vsupply)"
REGISTER = "sky130_fd_sc_hd__dfrtp_1"


def kit_cell(name, netlist_text):
    """The kit's subcircuit of a standard cell, unless the netlist already holds it."""
    if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read the kit's cells: {error}") from error
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"the kit holds no {name}")
    return found.group(0)


def strobe_edges():
    """Rising and falling instants of the two strobes, at the source."""
    rises = [FIRST_STROBE_S, FIRST_STROBE_S + STROBE_PERIOD_S]
    return [(rise, rise + STROBE_HIGH_S) for rise in rises]


def circuit(vdd):
    step_end = STEP_S + EDGE_S
    strobes = " ".join(f"{rise:.6g} 0 {rise + EDGE_S:.6g} {{supply}} {fall:.6g} {{supply}} {fall + EDGE_S:.6g} 0"
                       for rise, fall in strobe_edges())
    return f"""
.param supply={vdd} trial=0 preset={-PRESET_V}

vsupply vdd 0 {{supply}}

* inp is the fine bus, an op-amp output through a closed SW4; the preset level holds until the step
vinp inp_source 0 pwl(0 {{{THRESHOLD_V}+preset}} {STEP_S:.6g} {{{THRESHOLD_V}+preset}} {step_end:.6g} {{{THRESHOLD_V}+trial}})
rinp inp_source inp {BUS_OHMS:.6g}
cbus inp 0 {BUS_FARADS:.6g}

vinn inn_source 0 {THRESHOLD_V}
rinn inn_source inn {THRESHOLD_OHMS}

* strobe as a kit flip-flop drives it, one for the preset and one for the trial
vclk clk_source 0 pwl(0 0 {strobes})
rclk clk_source clk {SOURCE_OHMS:.6g}
cwire_clk clk 0 {WIRE_FARADS:.6g}

xcomparator inp inn clk q qb vdd 0 csi_comparator

* the sequencer's decision register on q, and its twin on qb for an equal load, on their own supply
vregister register_vdd 0 {{supply}}
xregister_q 0 q register_vdd 0 0 register_vdd register_vdd registered_q {REGISTER}
xregister_qb 0 qb register_vdd 0 0 register_vdd register_vdd registered_qb {REGISTER}
"""


def control(vdd):
    (_, preset_fall), (_, trial_fall) = strobe_edges()
    before_fall = trial_fall - 1e-9
    lines = [
        "setplot const",
        f"let low = {-SEARCH_V}",
        f"let high = {SEARCH_V}",
        "let count = 0",
        f"while count < {TRIALS}",
        "setplot const",
        "let middle = (low + high) / 2",
        "set middle_text = $&middle",
        "alterparam trial = $middle_text",
        f"alterparam preset = {-PRESET_V}",
        "reset",
        f"tran 0.1n {STOP_S:.6g} 0 0.1n",
        f"meas tran preset_q find v(q) at={preset_fall - 1e-9:.6g}",
        f"meas tran decided_q find v(q) at={before_fall:.6g}",
        f"meas tran held_q find v(q) at={STOP_S - 1e-9:.6g}",
        "echo trial $middle_text $&preset_q $&decided_q $&held_q",
        "set decided_text = $&decided_q",
        "setplot const",
        f"if $decided_text > {vdd / 2}",
        "let high = middle",
        "else",
        "let low = middle",
        "end",
        "let count = count + 1",
        "end",
        "setplot const",
        "let trip = (low + high) / 2",
    ]
    # decisions at 1 mV either side of the trip point just found, the held state opposite
    for name, sign in DECISIONS.items():
        lines += [
            "setplot const",
            f"let level = trip + {sign * OVERDRIVE_V}",
            f"let preset = trip - {sign * PRESET_V}",
            "set level_text = $&level",
            "set preset_text = $&preset",
            "alterparam trial = $level_text",
            "alterparam preset = $preset_text",
            "reset",
            "* edges are measured here, so the step is held to 10 ps",
            f"tran 0.01n {STOP_S:.6g} 0 0.01n",
            f"wrdata decision_{name}.dat {PROBES}",
        ]
    return lines


def deck(env):
    try:
        with open(env["netlist"]) as handle:
            register = kit_cell(REGISTER, handle.read())
    except OSError as error:
        raise MeasurementError(f"cannot read the netlist: {error}") from error
    return f"""bacsint_2r range comparator, trip point by bisection on inp and decision at 1 mV overdrive, one mismatch draw
.include {env['header']}
.include {env['netlist']}
{register}
{circuit(env['vdd'])}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {PROBES}
{chr(10).join(control(env['vdd']))}
.endc
.end
"""


def parse_trials(log_text):
    """The bisection record: trial offset of inp, q after the preset strobe, q before and after the strobe falls."""
    trials = []
    for match in TRIAL_PATTERN.finditer(log_text):
        fields = match.group(1).split()
        if len(fields) != 4:
            raise MeasurementError(f"trial line with {len(fields)} fields, expected 4: '{match.group(0).strip()}'")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"cannot read trial line '{match.group(0).strip()}': {error}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"trial line holds a value that is not finite: '{match.group(0).strip()}'")
        trials.append(values)
    if len(trials) != TRIALS:
        raise MeasurementError(f"{len(trials)} bisection trials in the log, expected {TRIALS}")
    return trials


def level(value, vdd, what):
    if value > (1 - RAIL_SHARE) * vdd:
        return 1
    if value < RAIL_SHARE * vdd:
        return 0
    raise MeasurementError(f"{what} sits at {value:.3f} V, between the rails")


def trip_point(trials, vdd, resolution=RESOLUTION_V):
    """The inp offset at which q turns high, the middle of the last bracket of the bisection."""
    lows = []
    highs = []
    for offset, preset, decided, held in trials:
        if level(preset, vdd, f"q after the preset strobe of trial {offset:+.6g} V") != 0:
            raise MeasurementError(f"the preset strobe of trial {offset:+.6g} V left q high")
        state = level(decided, vdd, f"q at trial {offset:+.6g} V")
        if level(held, vdd, f"q held after trial {offset:+.6g} V") != state:
            raise MeasurementError(f"q did not hold its decision after the strobe at trial {offset:+.6g} V")
        (highs if state else lows).append(offset)
    if not lows or not highs:
        raise MeasurementError("the trip point lies outside the search window")
    below = max(lows)
    above = min(highs)
    if above <= below:
        raise MeasurementError(f"q is high at {above:+.6g} V but low at {below:+.6g} V")
    if above - below > 1.5 * resolution:
        raise MeasurementError(f"the last bracket is {(above - below) * 1e3:.3f} mV wide")
    return (below + above) / 2


def decision(table, vdd, sign, strobe_fall_s):
    """Strobe to the later of q and qb at VDD/2, with the kickback on inp, for the second strobe of a record."""
    time = table["time"]
    half = vdd / 2
    strobes = crossings(time, table["v(clk)"], half, +1)
    falls = crossings(time, table["v(clk)"], half, -1)
    if len(strobes) != 2 or len(falls) != 2:
        raise MeasurementError(f"{len(strobes)} rising and {len(falls)} falling strobes in the record, expected 2 each")
    strobe = strobes[1]
    end = falls[1]
    if not strobe < end:
        raise MeasurementError("the strobe falls before it rises")

    ends = {}
    for node, direction in (("v(q)", sign), ("v(qb)", -sign)):
        if level(np.interp(strobe, time, table[node]), vdd, f"{node} at the strobe") != (direction < 0):
            raise MeasurementError(f"{node} does not start the strobe opposite its decision")
        found = [instant for instant in crossings(time, table[node], half, direction) if strobe < instant < end]
        if len(found) != 1:
            raise MeasurementError(f"{node} crosses VDD/2 {len(found)} times in the strobe, expected once")
        if level(table[node][-1], vdd, f"{node} at the end of the record") != (direction > 0):
            raise MeasurementError(f"{node} did not hold its decision after the strobe")
        ends[node] = found[0]
    decided = max(ends.values()) - strobe

    # kickback against the bus level just before the strobe
    reference = float(np.interp(strobe - 1e-9, time, table["v(inp)"]))
    deviation = np.abs(table["v(inp)"] - reference)
    inside = (time >= strobe) & (time <= end)
    peak = float(np.max(deviation[inside]))

    # the reset devices turn on before the falling strobe reaches VDD/2, so its window opens a margin earlier
    settle = {}
    opened = end - RESET_MARGIN_S
    for name, start, stop, origin in (("strobe", strobe, opened, strobe), ("reset", opened, time[-1], end)):
        window = (time >= start) & (time <= stop)
        outside = np.flatnonzero(window & (deviation > SETTLE_V))
        if outside.size and outside[-1] == np.flatnonzero(window)[-1]:
            raise MeasurementError(f"inp is still {deviation[outside[-1]] * 1e3:.3f} mV off at the end of the {name} window")
        settle[name] = max(time[outside[-1] + 1] - origin, 0.0) if outside.size else 0.0

    # supply current with the decision held, and in reset, where the floating tail still charges
    # through the pair in weak inversion and the current decays over tens of ns
    static = []
    for start, stop in ((strobe + HELD_AFTER_S, opened), (end + RESET_AFTER_S, time[-1])):
        if not stop - start > 1e-9:
            raise MeasurementError("the record leaves no settled window for the supply current")
        static.append(abs(mean_between(time, table["i(vsupply)"], start, stop)))

    if abs(strobe_fall_s - end) > 1e-9:
        raise MeasurementError("the strobe falls away from its source edge")
    return {"decision_s": decided, "kickback_v": peak, "settle_s": settle["strobe"], "reset_settle_s": settle["reset"],
            "level_v": reference, "held_a": static[0], "reset_a": static[1]}


def worst(values):
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values)


def report(folder, vdd, log_text):
    offset = trip_point(parse_trials(log_text), vdd)
    results = {}
    for name, sign in DECISIONS.items():
        table = read_table(os.path.join(folder, f"decision_{name}.dat"), PROBES.split())
        result = decision(table, vdd, sign, strobe_edges()[1][1])
        expected = THRESHOLD_V + offset + sign * OVERDRIVE_V
        if abs(result["level_v"] - expected) > 0.1 * OVERDRIVE_V:
            raise MeasurementError(f"inp sat at {result['level_v']:.6f} V before the {name} strobe, expected {expected:.6f} V")
        results[name] = result
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"offset_abs_mv = {abs(offset) * 1e3:.3f}")
    print(f"decision_ns = {worst(r['decision_s'] for r in results.values()) * 1e9:.3f}")
    print(f"kickback_mv = {worst(r['kickback_v'] for r in results.values()) * 1e3:.3f}")
    print(f"kickback_settle_ns = {worst(r['settle_s'] for r in results.values()) * 1e9:.3f}")
    print(f"reset_settle_ns = {worst(r['reset_settle_s'] for r in results.values()) * 1e9:.3f}")
    print(f"held_na = {worst(r['held_a'] for r in results.values()) * 1e9:.4f}")
    print(f"reset_na = {worst(r['reset_a'] for r in results.values()) * 1e9:.4f}")


def main():
    env = environment()
    log = run(deck(env), "comparator", env["folder"], [f"decision_{name}.dat" for name in DECISIONS])
    report(env["folder"], env["vdd"], log)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
