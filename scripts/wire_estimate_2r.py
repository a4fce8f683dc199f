#!/usr/bin/env python3
import argparse
import re
import sys

DRIVER_OUTPUTS = ("s1", "s1_b", "s23", "s23_b", "s4", "s4_b", "s58", "s58_b", "s9", "s9_b")
PHASES = tuple(f"ph_{phase}{k}" for phase in "srdp" for k in range(4))

# nets that bacsint does not have, each a run between two blocks of about 150 um of metal2 or metal3
NEW_NETS = {"strobe": 30e-15, "decision": 30e-15, "decision_b": 5e-15, "mux_c": 30e-15, "mux_f": 30e-15,
            "rng": 30e-15, "vth": 30e-15}


class EstimateError(Exception):
    pass


def read_loads(text, where):
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        match = re.fullmatch(r"(\d+(?:\.\d*)?)f", words[-1]) if len(words) == 4 else None
        if not match or words[2] != "vss" or words[0] != f"cwire_{words[1]}":
            raise EstimateError(f"cannot read line {number} of {where}: {line.strip()!r}")
        loads[words[1]] = float(match.group(1)) * 1e-15
    return loads


def estimate(loads):
    """Wire loads of bacsint_2r from those of the drawn bacsint: each bank drawn as the bacsint stack, a phase
    line reaching the drivers of both banks, vref running past both banks."""
    def take(net):
        if net not in loads:
            raise EstimateError(f"the bacsint wire list has no {net}")
        return loads[net]

    found = {}
    for k in range(4):
        for bank in "cf":
            found[f"ib_{bank}{k}"] = take(f"ib{k}")
            for output in DRIVER_OUTPUTS:
                found[f"{output}_{bank}{k}"] = take(f"{output}_{k}")
    for phase in PHASES:
        found[phase] = 2 * take(phase)
    found["vin"] = take("vin")
    found["vin_f"] = take("vin")
    found["vout_c"] = take("vout")
    found["vout_f"] = take("vout")
    found["vout"] = take("vout")
    found["vref"] = 2 * take("vref")
    found.update(NEW_NETS)
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="estimated wire loads of bacsint_2r from those of bacsint")
    parser.add_argument("source")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        with open(options.source) as handle:
            loads = read_loads(handle.read(), options.source)
        found = estimate(loads)
    except (OSError, EstimateError) as error:
        print(f"wire_estimate_2r: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as output:
        output.write("* estimated wire loads of the top level of bacsint_2r, node to vss, written by "
                     f"scripts/wire_estimate_2r.py from {options.source} (make wire-loads-2r)\n")
        output.write("* each bank is taken as drawn like the bacsint stack, a phase line as twice its bacsint load,\n")
        output.write("* vref as twice, and the nets of the comparator, mux and range block as fixed runs\n")
        for net in sorted(found):
            output.write(f"cwire_{net} {net} vss {found[net] * 1e15:.2f}f\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
