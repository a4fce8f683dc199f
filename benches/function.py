import os
import re
import sys

from benches import cosim, sequencer, trim
from benches.spice import ROOT, environment, run
from benches.wires import WIRES, read_wires, splice
from measure.readout import (check_spacing, ideal_errors, line_fit, read_outputs, settling_figures,
                             supply_current, worst)
from measure.waveform import MeasurementError, read_table

READS = 17
ROTATION_S = 800e-9
TYPICAL_CORNER = "tt"
DECK = os.path.join(ROOT, "benches", "function.sp")
COLUMNS = ["v(vout)", "v(vsrc)", "v(vref)"] + [f"v(xdut.ph_r{k})" for k in range(4)] + ["i(vsupply)"]
CLOCK_COLUMN = "v(clk)"
PHASE_COLUMNS = {phase: f"v(xdut.{phase})" for phase in cosim.PHASES}
RESET_RELEASE_S = 301e-9


def trim_deck(env):
    """The four integrators with their drivers and bias, phases from bench sources, for the 27 C trim step."""
    return f"""bacsint trim step of the four integrators at 27 C and 1.8 V, no mismatch
.include {env['header']}
.include {env['netlist']}

{trim.circuit((0, 1, 2, 3), unit_current=trim.unit_current(env))}

.control
set num_threads=1
save v(vout)
{chr(10).join(trim.search((0, 1, 2, 3)))}
.endc
.end
"""


def function_deck(env, code, wires=None, sequencer=None, tight=False):
    """The plain function deck with the kit, the cells and the trim code of this corner, and the top level's
    wire loads spliced into bacsint where the top is a schematic. Without wires the whole IP is a cell of
    signoff's netlist, extracted with its wiring. With a sequencer subcircuit the top instantiates it in place
    of the transistor csi_sequencer. tight sets trtol=1, which ngspice takes by itself for a co-simulated
    sequencer, so that a transistor run compared with a co-simulated one differs by its sequencer alone."""
    with open(DECK) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    top = ""
    if wires:
        with open(os.path.join(ROOT, "netlist", "bacsint.spice")) as handle:
            subcircuit = handle.read()
        with open(wires) as handle:
            top = splice(subcircuit, handle.read())
    if sequencer:
        top = cosimulated_top(top, sequencer)
        body = cosimulated_control(body)
    body, count = re.subn(r"^\.include netlist/bacsint\.spice$",
                          lambda match: f".include {env['header']}\n.include {env['netlist']}\n{top}",
                          body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} includes netlist/bacsint.spice {count} times, expected once")
    body, count = re.subn(r"^\.param trim_code=\d+$", f".param trim_code={code}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} sets trim_code {count} times, expected once")
    if tight:
        body, count = re.subn(r"^(\.options klu)$", r".options trtol=1\n\1", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{DECK} sets klu {count} times, expected once")
    return f"{title}\n{body}"


def cosimulated_top(top, sequencer):
    """The spliced top with its sequencer instance on the co-simulated subcircuit, which follows it."""
    top, count = re.subn(r"^(xsequencer\s.*\s)csi_sequencer\s*$", rf"\g<1>{cosim.NAME}", top,
                         flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasurementError(f"the top instantiates csi_sequencer as xsequencer {count} times, expected once")
    return top.rstrip() + "\n\n" + sequencer


def cosimulated_control(body):
    """The deck saving the clock and every phase as well."""
    extra = " ".join([CLOCK_COLUMN] + [column for column in PHASE_COLUMNS.values() if column not in COLUMNS])
    for command in (r"save", r"wrdata function\.dat"):
        body, count = re.subn(rf"^({command} .*)$", rf"\g<1> {extra}", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{DECK} holds {count} '{command}' lines, expected one")
    return body


def seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)([munp]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the time {text!r} in {DECK}")
    return float(match.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}[match.group(2)]


def clock_crossings(deck_text):
    """Times at which the deck's clock rises through VDD/2, up to the end of its transient."""
    pulse = re.findall(r"^vclock \S+ 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck_text, re.MULTILINE)
    stop = re.findall(r"^tran \S+ (\S+)", deck_text, re.MULTILINE)
    if len(pulse) != 1 or len(stop) != 1:
        raise MeasurementError(f"{DECK} holds {len(pulse)} clock pulses and {len(stop)} transients, expected one each")
    delay, rise, _, _, period = (seconds(field) for field in pulse[0])
    end = seconds(stop[0])
    return [delay + rise / 2 + period * k for k in range(int((end - delay) / period) + 1)
            if delay + rise / 2 + period * k < end]


def supply_figures(table, sequencer_current=None):
    """Supply current over the last rotation, in mA. The co-simulated sequencer draws nothing from vdd, so
    idd_ma then adds the extracted sequencer's own current from a run of it alone with its loads."""
    end = table["time"][-1]
    current = supply_current(table, "i(vsupply)", end - ROTATION_S, end) * 1e3
    if sequencer_current is None:
        return {"idd_ma": current}
    logic = sequencer_current * 1e3
    return {"idd_cosim_ma": current, "idd_sequencer_ma": logic, "idd_ma": current + logic}


def main(arguments):
    env = environment()
    wires = None if "--extracted-top" in arguments else WIRES
    cosimulated = wires is not None and "--transistor-sequencer" not in arguments
    if wires:
        loads = read_wires(wires)
    if env["corner"] == TYPICAL_CORNER:
        code = trim.NOMINAL_CODE
    else:
        log = run(trim_deck(env), "trim", env["folder"], [])
        gains, code = trim.parse(log, 4)
        print(f"trim_gain = {trim.mean(gains[code]):.4f}")

    subcircuit = None
    if cosimulated:
        corner = {"process": os.environ.get("SIGNOFF_PROCESS", ""), "temp": env["temp"], "vdd": env["vdd"]}
        with open(DECK) as handle:
            edges = clock_crossings(handle.read())
        subcircuit, timing = cosim.build(env["folder"], corner, loads, edges)
    tight = "--transistor-sequencer" in arguments
    log = run(function_deck(env, code, wires, subcircuit, tight), "function", env["folder"], ["function.dat"])
    if cosimulated:
        count = cosim.unknowns(log)
        print(f"unknowns = {count}")
        if count:
            raise MeasurementError(f"{count} clock cycles with an unknown phase after reset; see function.log")

    columns = COLUMNS + ([CLOCK_COLUMN] + list(PHASE_COLUMNS.values()) if cosimulated else [])
    raw = read_table(os.path.join(env["folder"], "function.dat"), columns)
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"],
             "vref": raw["v(vref)"], "i(vsupply)": raw["i(vsupply)"],
             **{f"ph_r{k}": raw[f"v(xdut.ph_r{k})"] for k in range(4)}}
    reads = read_outputs(table, {k: f"ph_r{k}" for k in range(4)}, env["vdd"])
    if len(reads) != READS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {READS}")
    check_spacing(reads, 200e-9)

    errors = ideal_errors(reads)
    slope, intercept, residual = line_fit(reads)
    # supply_current is judged at tt alone, so only there does the sequencer run alone for its current
    if cosimulated and env["corner"] == TYPICAL_CORNER:
        supply = supply_figures(table, sequencer.alone_current(env))
    elif cosimulated:
        supply = {"idd_cosim_ma": supply_figures(table)["idd_ma"]}
    else:
        supply = supply_figures(table)

    with open(os.path.join(env["folder"], "reads.txt"), "w") as report:
        report.write(f"trim code {code}\n")
        report.write("read integrator start_us vin_V vout_V expected_V error_mV\n")
        for number, (read, error) in enumerate(zip(reads, errors)):
            expected = read["vout"] - error
            report.write(f"{number:4d} {read['integrator']:10d} {read['start'] * 1e6:8.4f} "
                         f"{read['vin']:.5f} {read['vout']:.5f} {expected:.5f} {error * 1e3:8.2f}\n")

    print(f"code = {code}")
    print(f"reads = {len(reads)}")
    print(f"gain = {slope:.4f}")
    print(f"top_v = {max(read['vout'] for read in reads):.4f}")
    print(f"error_mv = {worst(errors) * 1e3:.3f}")
    print(f"fit_error_mv = {worst(residual) * 1e3:.3f}")
    for name, value in settling_figures(table, reads).items():
        print(f"{name} = {value:.4f}")
    if cosimulated:
        phases = {phase: raw[column] for phase, column in PHASE_COLUMNS.items()}
        delays = cosim.clock_to_phase({"time": raw["time"], "clk": raw[CLOCK_COLUMN], **phases}, "clk",
                                      {phase: phase for phase in phases}, env["vdd"], RESET_RELEASE_S)
        measured = [delay for edges in delays.values() for found in edges.values() for delay in found]
        print(f"clock_to_phase_min_ns = {min(measured) * 1e9:.3f}")
        print(f"clock_to_phase_max_ns = {max(measured) * 1e9:.3f}")
        print(f"clock_to_phase_error_ps = {cosim.worst_delay_error(delays, timing['edges']) * 1e12:.1f}")
    for name, value in supply.items():
        print(f"{name} = {value:.4f}")

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
