import os
import re

from benches.spice import ROOT
from measure.waveform import MeasurementError

WIRES = os.path.join(ROOT, "benches", "bacsint_wires.spice")
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def capacitance(text, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([fpa]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the capacitance {text!r} in {where}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_wires(path=WIRES):
    """Wire capacitance of every top-level net of bacsint, in farads, from the bench include."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing wire-load include {path}")
    loads = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            where = f"{path} line {number}"
            if len(words) != 4 or not words[0].lower().startswith("cwire_") or words[2] != "vss":
                raise MeasurementError(f"cannot read {line.strip()!r} in {where}")
            if words[1] in loads:
                raise MeasurementError(f"{words[1]} loaded twice in {path}")
            loads[words[1]] = capacitance(words[3], where)
    if not loads:
        raise MeasurementError(f"no wire load in {path}")
    return loads


def load(loads, net):
    """The capacitance of one net, failing on a net the include does not name."""
    if net not in loads:
        raise MeasurementError(f"no wire load for {net} in the bench include")
    return loads[net]


def splice(subcircuit_text, include_text, name="bacsint"):
    """The subcircuit with the include's lines placed before its .ends."""
    pattern = re.compile(rf"^\.ends(?:\s+{name})?\s*$", re.MULTILINE | re.IGNORECASE)
    ends = list(pattern.finditer(subcircuit_text))
    if len(ends) != 1 or not re.search(rf"^\.subckt\s+{name}\s", subcircuit_text, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"expected one .subckt {name} with one .ends")
    at = ends[0].start()
    return subcircuit_text[:at] + include_text.rstrip() + "\n" + subcircuit_text[at:]
