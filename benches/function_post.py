import os
import sys

from measure.readout import check_spacing, ideal_errors, line_fit, read_outputs, supply_current, worst
from measure.waveform import MeasurementError, read_table

LEVELS = 16
ROTATION_S = 800e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = ["v(vout)", "v(vsrc)", "v(vref)"] + [f"v(xdut.ph_r{k})" for k in range(4)] + ["i(vsupply)"]
    table = read_table(os.path.join(folder, "function.dat"), columns)
    table = {"time": table["time"], "vout": table["v(vout)"], "vsrc": table["v(vsrc)"],
             "vref": table["v(vref)"], "i(vsupply)": table["i(vsupply)"],
             **{f"ph_r{k}": table[f"v(xdut.ph_r{k})"] for k in range(4)}}

    reads = read_outputs(table, {k: f"ph_r{k}" for k in range(4)}, vdd)
    if len(reads) != LEVELS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {LEVELS}")
    check_spacing(reads, 200e-9)

    errors = ideal_errors(reads)
    slope, intercept, residual = line_fit(reads)
    end = table["time"][-1]
    current = supply_current(table, "i(vsupply)", end - ROTATION_S, end)

    with open(os.path.join(folder, "reads.txt"), "w") as report:
        report.write("read integrator start_us vin_V vout_V expected_V error_mV\n")
        for number, (read, error) in enumerate(zip(reads, errors)):
            expected = read["vout"] - error
            report.write(f"{number:4d} {read['integrator']:10d} {read['start'] * 1e6:8.4f} "
                         f"{read['vin']:.5f} {read['vout']:.5f} {expected:.5f} {error * 1e3:8.2f}\n")

    print(f"reads = {len(reads)}")
    print(f"gain = {slope:.4f}")
    print(f"error_mv = {worst(errors) * 1e3:.3f}")
    print(f"fit_error_mv = {worst(residual) * 1e3:.3f}")
    print(f"idd_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
