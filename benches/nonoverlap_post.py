import os
import sys

from measure.gaps import precharge_gaps
from measure.waveform import MeasurementError, read_table

SWITCHES = ("s58", "s58_b", "s23", "s23_b", "s1", "s1_b")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = [f"v(xdut.{switch}_{k})" for k in range(4) for switch in SWITCHES]
    raw = read_table(os.path.join(folder, "nonoverlap.dat"), columns)
    table = {"time": raw["time"]}
    for k in range(4):
        for switch in SWITCHES:
            table[f"{k}.{switch}"] = raw[f"v(xdut.{switch}_{k})"]

    for k in range(4):
        # integrator 1 precharges twice in the record, the others once
        for gap, settle in precharge_gaps(table, f"{k}.", vdd):
            print(f"gap_ns = {gap * 1e9:.3f}")
            print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"nonoverlap: {error}", file=sys.stderr)
        sys.exit(1)
