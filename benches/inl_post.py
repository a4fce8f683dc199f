import os
import sys

from measure.readout import check_spacing, line_fit, read_outputs, worst
from measure.waveform import MeasurementError, read_table

LEVELS = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    raw = read_table(os.path.join(folder, "inl.dat"), ["v(vout)", "v(vsrc)", "v(vref)", "v(ph_r1)"])
    table = {"time": raw["time"], "vout": raw["v(vout)"], "vsrc": raw["v(vsrc)"],
             "vref": raw["v(vref)"], "ph_r1": raw["v(ph_r1)"]}
    reads = read_outputs(table, {1: "ph_r1"}, vdd)
    if len(reads) != LEVELS:
        raise MeasurementError(f"{len(reads)} armed Reads in the record, expected {LEVELS}")
    check_spacing(reads, 800e-9)
    slope, intercept, residual = line_fit(reads)
    with open(os.path.join(folder, "inl.txt"), "w") as report:
        report.write("level vin_V vout_V residual_mV\n")
        for level, (read, error) in enumerate(zip(reads, residual)):
            report.write(f"{level:2d} {read['vin']:.5f} {read['vout']:.5f} {error * 1e3:7.3f}\n")
    print(f"gain = {slope:.4f}")
    print(f"inl_mv = {worst(residual) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
