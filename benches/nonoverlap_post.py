import os
import sys

from measure.gaps import precharge_gaps
from measure.waveform import MeasurementError, read_table

SWITCHES = ("s58", "s58_b", "s23", "s23_b", "s1", "s1_b")
EDGES = 2


def report(folder, vdd, suffix=""):
    """Print the gap and the settling time of every end of Precharge in the record of one driver."""
    raw = read_table(os.path.join(folder, "nonoverlap.dat"), [f"v({switch}{suffix})" for switch in SWITCHES])
    table = {"time": raw["time"], **{switch: raw[f"v({switch}{suffix})"] for switch in SWITCHES}}
    edges = precharge_gaps(table, "", vdd)
    if len(edges) != EDGES:
        raise MeasurementError(f"{len(edges)} ends of Precharge in the record, expected {EDGES}")
    for gap, settle in edges:
        print(f"gap_ns = {gap * 1e9:.3f}")
        print(f"settle_ns = {settle * 1e9:.3f}")


def main():
    report(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"nonoverlap: {error}", file=sys.stderr)
        sys.exit(1)
