import os
import sys

from benches import trim
from benches.spice import environment, run
from measure.waveform import MeasurementError

INTEGRATOR = 1
ENDS = (0, 7)
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Magic's sky130A tech orders the MIM plane after metal4, so it counts metal4 over metal3 across
# every MIM unit (43.9 fF on a 22.21 um unit extracted alone), which the top plate shields in silicon
OVERCOUNT_F_PER_UM2 = 43.9e-15 / 22.21**2


def joined_lines(netlist_text):
    """Every line of a netlist as words, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    return lines


def plain_words(words):
    return [word for word in words[1:] if "=" not in word] or [""]


def size(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return float(value)
    raise MeasurementError(f"the MIM unit {words[0]} has no {name}")


def silicon_capacitance(netlist_text):
    """The netlist with Magic's metal4-over-metal3 count taken off the extracted capacitor across each
    pair of MIM terminals inside csi_integrator, and the capacitance taken off each pair.

    Fails unless every pair has exactly one extracted capacitor, larger than the count it loses.
    """
    lines = joined_lines(netlist_text)
    inside = False
    overcount = {}
    capacitors = {}
    for index, words in enumerate(lines):
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "csi_integrator"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and plain_words(words)[-1].lower() == MIM:
            pair = frozenset(word.lower() for word in plain_words(words)[:2])
            try:
                area = size(words, "w") * size(words, "l")
            except ValueError as error:
                raise MeasurementError(f"cannot read the size of the MIM unit {words[0]}") from error
            overcount[pair] = overcount.get(pair, 0.0) + OVERCOUNT_F_PER_UM2 * area
        elif inside and keyword.startswith("c") and len(words) >= 4:
            capacitors.setdefault(frozenset(word.lower() for word in words[1:3]), []).append(index)
    if not overcount:
        raise MeasurementError("csi_integrator holds no MIM unit")
    for pair, count in overcount.items():
        found = capacitors.get(pair, [])
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} extracted capacitors lie across the MIM units on "
                                   f"{' and '.join(sorted(pair))}, expected one (is the netlist extracted?)")
        words = lines[found[0]]
        try:
            value = float(words[3])
        except ValueError as error:
            raise MeasurementError(f"cannot read the value of {words[0]}") from error
        if value <= count:
            raise MeasurementError(f"{words[0]} holds {value:.4g} F, less than the {count:.4g} F to take off")
        words[3] = f"{value - count:.6g}"
    text = "\n".join(" ".join(words) for words in lines) + "\n"
    return text, {" ".join(sorted(pair)): count for pair, count in overcount.items()}


def code_for_nominal(gains):
    """The code at which the gain would be 4, from the gains at both ends, with 1/G linear in the code."""
    low, high = 1 / gains[ENDS[0]], 1 / gains[ENDS[1]]
    if high <= low:
        raise MeasurementError("the gain does not fall from code 0 to code 7")
    return ENDS[0] + (ENDS[1] - ENDS[0]) * (1 / trim.NOMINAL_GAIN - low) / (high - low)


def deck(env, netlist):
    control = []
    for code in ENDS:
        control.append(f"set code = {code}")
        control += trim.gain_run((INTEGRATOR,), "code")
    return f"""bacsint gain of one integrator at both ends of its trim range, 27 C and 1.8 V
.include {env['header']}
.include {netlist}

{trim.circuit((INTEGRATOR,))}

.control
set num_threads=1
save v(vout)
{chr(10).join(control)}
.endc
.end
"""


def main():
    env = environment()
    netlist = env["netlist"]
    # a corner with silicon_mim = 1 runs the part as on silicon
    if float(os.environ.get("SIGNOFF_SILICON_MIM", os.environ.get("SIGNOFF_silicon_mim", "0"))):
        with open(netlist) as handle:
            text, removed = silicon_capacitance(handle.read())
        netlist = os.path.join(env["folder"], "silicon_netlist.spice")
        with open(netlist, "w") as handle:
            handle.write(text)
        for pair, count in sorted(removed.items()):
            print(f"taken off across {pair}: {count * 1e15:.1f} fF", file=sys.stderr)
        print(f"overcount_removed_ff = {sum(removed.values()) * 1e15:.1f}")
    gains = trim.parse_gains(run(deck(env, netlist), "trim_range", env["folder"], []), 1)
    if sorted(gains) != list(ENDS):
        raise MeasurementError(f"the run echoed codes {sorted(gains)}, expected {list(ENDS)}")
    for code in ENDS:
        print(f"gain_code{code} = {gains[code][0]:.4f}")
    print(f"code_for_gain4 = {code_for_nominal({code: values[0] for code, values in gains.items()}):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
