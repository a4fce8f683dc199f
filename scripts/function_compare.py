#!/usr/bin/env python3
import argparse
import sys

from measure.pairing import CompareError, pair

HEADER = "read integrator start_us vin_V vout_V expected_V error_mV".split()


def read_reads(path):
    """The trim code and every Read of a function bench's reads.txt."""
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
    if lines[1].split() != HEADER:
        raise CompareError(f"{path} line 2: expected the column names '{' '.join(HEADER)}'")

    reads = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise CompareError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            read = {"read": int(fields[0]), "integrator": int(fields[1]), "start_us": float(fields[2]),
                    "vout": float(fields[4])}
        except ValueError as error:
            raise CompareError(f"{path} line {number}: cannot read '{line.strip()}'") from error
        if read["read"] != len(reads):
            raise CompareError(f"{path} line {number}: Read {read['read']} where Read {len(reads)} belongs")
        reads.append(read)
    return int(title[2]), reads


def main(arguments):
    parser = argparse.ArgumentParser(description="Compare the Reads of the co-simulated and the transistor "
                                                 "function runs")
    parser.add_argument("cosimulated", help="reads.txt of the function bench")
    parser.add_argument("transistor", help="reads.txt of the function bench with the transistor sequencer")
    options = parser.parse_args(arguments)

    cosimulated = read_reads(options.cosimulated)
    transistor = read_reads(options.transistor)
    differences = pair(cosimulated, transistor)

    print("read integrator start_us cosim_V transistor_V difference_mV")
    for one, two, difference in zip(cosimulated[1], transistor[1], differences):
        print(f"{one['read']:4d} {one['integrator']:10d} {one['start_us']:8.4f} "
              f"{one['vout']:.5f} {two['vout']:.5f} {difference * 1e3:8.2f}")
    largest = max(differences, key=abs)
    print(f"largest_mv = {largest * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CompareError as error:
        print(f"function_compare: {error}", file=sys.stderr)
        sys.exit(1)
