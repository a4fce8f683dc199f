import os
import re
import sys

from benches import trim
from benches.spice import ROOT, environment, run
from benches.wires import WIRES, read_wires, splice
from measure.readout import check_spacing, ideal_errors, line_fit, read_outputs, supply_current, worst
from measure.waveform import MeasurementError, read_table

LEVELS = 16
ROTATION_S = 800e-9
TYPICAL_CORNER = "tt"
DECK = os.path.join(ROOT, "benches", "function.sp")
COLUMNS = ["v(vout)", "v(vsrc)", "v(vref)"] + [f"v(xdut.ph_r{k})" for k in range(4)] + ["i(vsupply)"]


def trim_deck(env):
    """The four integrators with their drivers and bias, phases from bench sources, for the 27 C trim step."""
    return f"""bacsint trim step of the four integrators at 27 C and 1.8 V, no mismatch
.include {env['header']}
.include {env['netlist']}

{trim.circuit((0, 1, 2, 3))}

.control
set num_threads=1
save v(vout)
{chr(10).join(trim.search((0, 1, 2, 3)))}
.endc
.end
"""


def function_deck(env, code, wires=None):
    """The plain function deck with the kit, the cells and the trim code of this corner, and the top level's
    wire loads spliced into bacsint where the top is a schematic. Without wires the whole IP is a cell of
    signoff's netlist, extracted with its wiring."""
    with open(DECK) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    top = ""
    if wires:
        with open(os.path.join(ROOT, "netlist", "bacsint.spice")) as handle:
            subcircuit = handle.read()
        with open(wires) as handle:
            top = splice(subcircuit, handle.read())
    body, count = re.subn(r"^\.include netlist/bacsint\.spice$",
                          lambda match: f".include {env['header']}\n.include {env['netlist']}\n{top}",
                          body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} includes netlist/bacsint.spice {count} times, expected once")
    body, count = re.subn(r"^\.param trim_code=\d+$", f".param trim_code={code}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{DECK} sets trim_code {count} times, expected once")
    return f"{title}\n{body}"


def main(arguments):
    env = environment()
    wires = None if "--extracted-top" in arguments else WIRES
    if wires:
        read_wires(wires)
    if env["corner"] == TYPICAL_CORNER:
        code = trim.NOMINAL_CODE
    else:
        log = run(trim_deck(env), "trim", env["folder"], [])
        gains, code = trim.parse(log, 4)
        print(f"trim_gain = {trim.mean(gains[code]):.4f}")
    run(function_deck(env, code, wires), "function", env["folder"], ["function.dat"])

    raw = read_table(os.path.join(env["folder"], "function.dat"), COLUMNS)
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"],
             "vref": raw["v(vref)"], "i(vsupply)": raw["i(vsupply)"],
             **{f"ph_r{k}": raw[f"v(xdut.ph_r{k})"] for k in range(4)}}
    reads = read_outputs(table, {k: f"ph_r{k}" for k in range(4)}, env["vdd"])
    if len(reads) != LEVELS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {LEVELS}")
    check_spacing(reads, 200e-9)

    errors = ideal_errors(reads)
    slope, intercept, residual = line_fit(reads)
    end = table["time"][-1]
    current = supply_current(table, "i(vsupply)", end - ROTATION_S, end)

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
    print(f"idd_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
