import os
import re
import sys

from benches import cosim, model, sequencer_2r, trim
from benches.function import TYPICAL_CORNER, clock_crossings, supply_figures, trim_deck
from benches.gates import to_verilog
from benches.spice import ROOT, environment, run
from benches.wires import read_wires, splice
from measure import ranges
from measure.readout import check_spacing, settling_figures, worst
from measure.waveform import MeasurementError, read_table
from model.ranges import staircase
from model.integrator import ModelError
from measure.pairing import CompareError, pair

READS = 12
UNIT_CURRENT = 7.5e-6
DECK = os.path.join(ROOT, "benches", "function_2r.sp")
TOP = os.path.join(ROOT, "netlist", "bacsint_2r.spice")
WIRES = os.path.join(ROOT, "benches", "bacsint_2r_wires.spice")
COLUMNS = {"vout": "v(vout)", "vsrc": "v(vsrc)", "vsrc_f": "v(vsrc_f)", "vref": "v(vref)", "vth": "v(vth)",
           "rng": "v(rng)", "vout_f": "v(xdut.vout_f)", "strobe": "v(xdut.strobe)", "i(vsupply)": "i(vsupply)",
           **{f"ph_r{k}": f"v(xdut.ph_r{k})" for k in range(4)}}

REPORT_HEADER = ("read integrator start_us range vin_V vin_f_V vout_f_strobe_V vout_V error_mV fit_mV "
                 "model_range model_V").split()

PHASES = cosim.PHASES
RANGE_OUTPUTS = ["strobe", "mux_c", "mux_f", "rng"]
PORTS = ["clk", "rst_n", "comp_en", "decision"] + PHASES + RANGE_OUTPUTS + ["vdd", "vss"]

# Each phase line drives the csi_nonoverlap of a coarse and of a fine integrator. The strobe drives the
# comparator's clock gates, the selects the mux's break-before-make gates, and rng the bench's load.
INPUT_F = {**{phase: {edge: 2 * value for edge, value in cosim.DRIVER_INPUT_F[phase[:-1]].items()} for phase in PHASES},
           "strobe": {"rise": 15e-15, "fall": 15e-15}, "mux_c": {"rise": 10e-15, "fall": 10e-15},
           "mux_f": {"rise": 10e-15, "fall": 10e-15}, "rng": {"rise": 10e-15, "fall": 10e-15}}

SEQUENCER = {"module": "csi_sequencer_2r", "name": "csi_sequencer_2r_cosim", "ports": PORTS,
             "inputs": PORTS[:4], "outputs": PHASES + RANGE_OUTPUTS, "input_f": INPUT_F,
             "netlist": "build/csi_sequencer_2r.spice",
             "verilog": lambda text: to_verilog(text, "csi_sequencer_2r")}


def function_deck(env, code, wires, sequencer=None):
    """The two-range function deck with the kit, the cells, the spliced top and the trim code of this corner.
    With a sequencer subcircuit the top instantiates it in place of the routed csi_sequencer_2r. Without one
    the sequencer runs as transistors under trtol=1, which ngspice takes by itself for a co-simulated
    sequencer, so that the two runs differ by their sequencer alone."""
    with open(DECK) as handle:
        title, _, body = handle.read().partition("\n")
    with open(TOP) as handle:
        top = handle.read()
    with open(wires) as handle:
        top = splice(top, handle.read(), "bacsint_2r")
    found = len(re.findall(r"^xsequencer\s.*\scsi_sequencer_2r\s*$", top, flags=re.MULTILINE | re.IGNORECASE))
    if found != 1:
        raise MeasurementError(f"the top instantiates csi_sequencer_2r as xsequencer {found} times, expected once")
    if sequencer:
        top = re.sub(r"^(xsequencer\s.*\s)csi_sequencer_2r\s*$", rf"\g<1>{SEQUENCER['name']}", top,
                     flags=re.MULTILINE | re.IGNORECASE)
        top = top.rstrip() + "\n\n" + sequencer
    else:
        body, count = re.subn(r"^(\.options klu)$", r".options trtol=1\n\1", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{DECK} sets klu {count} times, expected once")
    body, count = re.subn(r"^\.include netlist/bacsint_2r\.spice$",
                          lambda match: f".include {env['header']}\n.include {env['netlist']}\n{top}",
                          body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} includes netlist/bacsint_2r.spice {count} times, expected once")
    body, count = re.subn(r"^\.param trim_code=\d+$", f".param trim_code={code}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} sets trim_code {count} times, expected once")
    return f"{title}\n{body}"


def judge(reads):
    """The figures of the rows from the Reads of one run."""
    errors = ranges.ideal_errors(reads)
    lines, residuals = ranges.range_fits(reads)
    recovered = ranges.recoveries(reads)
    changes = ranges.range_changes(reads)
    figures = {
        "error_mv": worst(errors) * 1e3,
        "fit_error_mv": worst(residuals) * 1e3,
        "range_errors": len(ranges.range_errors(reads)),
        "recoveries": len(recovered),
        "recovery_mv": worst(residuals[recovered]) * 1e3,
        "gain_coarse": lines[ranges.COARSE][0],
        "gain_fine": lines[ranges.FINE][0],
    }
    for name, found in changes.items():
        figures[f"{name}_mv"] = worst(residuals[found]) * 1e3
    figures["range_change_mv"] = max(figures[f"{name}_mv"] for name in changes)
    return figures, errors, residuals


def model_figures(env, code, reads):
    """The model's range and Read output for each Read, from block runs at this corner and code, and its
    worst difference from the transistors."""
    extracted = model.extract(env, env["folder"], code)
    predicted = staircase(extracted["part"], reads, gain=extracted["gain"])
    wrong = sum(chosen != read["range"] for (chosen, _), read in zip(predicted, reads))
    differences = [value - read["vout"] for (_, value), read in zip(predicted, reads)]
    return {"model_gain": extracted["gain"], "model_ranges_wrong": wrong,
            "model_agreement_mv": worst(differences) * 1e3}, predicted


def main(arguments):
    env = environment()
    env["unit_current"] = UNIT_CURRENT
    if env["corner"] == TYPICAL_CORNER:
        code = trim.NOMINAL_CODE
    else:
        log = run(trim_deck(env), "trim", env["folder"], [])
        gains, code = trim.parse(log, 4)
        print(f"trim_gain = {trim.mean(gains[code]):.4f}")

    cosimulated = "--transistor-sequencer" not in arguments
    subcircuit = None
    if cosimulated:
        corner = {"process": os.environ.get("SIGNOFF_PROCESS", ""), "temp": env["temp"], "vdd": env["vdd"]}
        with open(DECK) as handle:
            edges = clock_crossings(handle.read())
        subcircuit, _ = cosim.build(env["folder"], corner, read_wires(WIRES), edges, block=SEQUENCER)
    log = run(function_deck(env, code, WIRES, subcircuit), "function_2r", env["folder"], ["function_2r.dat"])
    if cosimulated:
        count = cosim.unknowns(log)
        print(f"unknowns = {count}")
        if count:
            raise MeasurementError(f"{count} clock cycles with an unknown output after reset; see function_2r.log")

    raw = read_table(os.path.join(env["folder"], "function_2r.dat"), list(COLUMNS.values()))
    table = {"time": raw["time"], **{name: raw[column] for name, column in COLUMNS.items()}}
    reads = ranges.range_reads(table, {k: f"ph_r{k}" for k in range(4)}, env["vdd"])
    if len(reads) != READS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {READS}")
    check_spacing(reads, 200e-9)
    figures, errors, residuals = judge(reads)
    figures.update(settling_figures(table, reads))
    modelled, predicted = model_figures(env, code, reads)
    figures.update(modelled)
    # supply_current is judged at tt alone, so only there does the sequencer run alone for its current
    if not cosimulated:
        supply = supply_figures(table)
    elif env["corner"] == TYPICAL_CORNER:
        supply = supply_figures(table, sequencer_2r.alone_current(env))
    else:
        supply = {"idd_cosim_ma": supply_figures(table)["idd_ma"]}

    with open(os.path.join(env["folder"], "reads.txt"), "w") as report:
        report.write(f"trim code {code}\n")
        report.write(" ".join(REPORT_HEADER) + "\n")
        for number, (read, error, residual, (chosen, value)) in enumerate(zip(reads, errors, residuals, predicted)):
            report.write(f"{number:4d} {read['integrator']:10d} {read['start'] * 1e6:8.4f} {read['range']:>6} "
                         f"{read['vin']:.5f} {read['vin_f']:.5f} {read['vout_f']:.5f} {read['vout']:.5f} "
                         f"{error * 1e3:8.2f} {residual * 1e3:8.2f} {chosen:>6} {value:.5f}\n")

    print(f"code = {code}")
    print(f"reads = {len(reads)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in supply.items():
        print(f"{name} = {value:.4f}")


def read_reads(path):
    """The trim code and every Read of this bench's reads.txt, with its integrator, start, range and output."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise CompareError(f"{path} holds no Read")

    title = lines[0].split()
    if len(title) != 3 or title[:2] != ["trim", "code"] or not title[2].isdigit():
        raise CompareError(f"{path} line 1: expected 'trim code N', found '{lines[0].strip()}'")
    if lines[1].split() != REPORT_HEADER:
        raise CompareError(f"{path} line 2: expected the column names '{' '.join(REPORT_HEADER)}'")

    reads = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split()
        if len(fields) != len(REPORT_HEADER) or fields[3] not in (ranges.COARSE, ranges.FINE):
            raise CompareError(f"{path} line {number}: cannot read '{line.strip()}'")
        try:
            read = {"read": int(fields[0]), "integrator": int(fields[1]), "start_us": float(fields[2]),
                    "range": fields[3], "vout": float(fields[7])}
        except ValueError as error:
            raise CompareError(f"{path} line {number}: cannot read '{line.strip()}'") from error
        if read["read"] != len(reads):
            raise CompareError(f"{path} line {number}: Read {read['read']} where Read {len(reads)} belongs")
        reads.append(read)
    return int(title[2]), reads


def compare(cosimulated_path, transistor_path):
    """Each Read of the co-simulated run against the transistor run, as printed lines."""
    cosimulated = read_reads(cosimulated_path)
    transistor = read_reads(transistor_path)
    differences = pair(cosimulated, transistor)
    lines = ["read integrator start_us cosim_range transistor_range cosim_V transistor_V difference_mV"]
    for one, two, difference in zip(cosimulated[1], transistor[1], differences):
        lines.append(f"{one['read']:4d} {one['integrator']:10d} {one['start_us']:8.4f} {one['range']:>11} "
                     f"{two['range']:>16} {one['vout']:.5f} {two['vout']:.5f} {difference * 1e3:8.2f}")
    changed = sum(one["range"] != two["range"] for one, two in zip(cosimulated[1], transistor[1]))
    lines.append(f"range_differences = {changed}")
    lines.append(f"largest_mv = {max(differences, key=abs) * 1e3:.2f}")
    return lines


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--compare"]:
            if len(sys.argv) != 4:
                raise CompareError("--compare takes the co-simulated and the transistor reads.txt")
            print("\n".join(compare(sys.argv[2], sys.argv[3])))
        else:
            main(sys.argv[1:])
    except CompareError as error:
        print(f"function_2r: {error}", file=sys.stderr)
        sys.exit(1)
    except (MeasurementError, ModelError) as error:
        print(f"function_2r: {error}", file=sys.stderr)
        sys.exit(1)
