import numpy as np

from measure.readout import NOMINAL_GAIN, line_fit, read_outputs
from measure.waveform import MeasurementError, crossings, mean_between, value_at

COARSE = "coarse"
FINE = "fine"
COMPARATOR_BUDGET_V = 0.020
RECOVERIES_NEEDED = 4


def range_reads(table, read_phases, vdd, slot_s=200e-9, delay_s=150e-9):
    """Every armed Read of the two-range IP: the Read output and the coarse input as read_outputs gives them,
    the fine input averaged over the same Sample window, vout_f and vth at the strobe, and the range that rng
    names at the ADC's sampling instant."""
    for column in ("vsrc_f", "vout_f", "vth", "strobe", "rng"):
        if column not in table:
            raise MeasurementError(f"the record lacks {column}")
    time = table["time"]
    strobes = crossings(time, table["strobe"], vdd / 2, +1)
    reads = read_outputs(table, read_phases, vdd, slot_s, delay_s)
    for read in reads:
        start = read["start"]
        found = [edge for edge in strobes if start < edge < start + slot_s / 2]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} strobes in the first half of the Read at {start * 1e6:.4f} us, "
                                   "expected one")
        level = value_at(time, table["rng"], start + delay_s)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"rng is {level:.3f} V at the ADC instant of the Read at {start * 1e6:.4f} us")
        read["strobe"] = found[0]
        read["vout_f"] = value_at(time, table["vout_f"], found[0])
        read["vth"] = value_at(time, table["vth"], found[0])
        read["vin_f"] = mean_between(time, table["vsrc_f"], start - slot_s + 20e-9, start - 20e-9)
        read["range"] = COARSE if level > vdd / 2 else FINE
    return reads


def drive(read):
    """VREF less the input of the range that rng names."""
    return read["vref"] - (read["vin"] if read["range"] == COARSE else read["vin_f"])


def ideal_errors(reads, gain=NOMINAL_GAIN):
    """Each Read output against VREF + G (VREF - the input of its range), in volts."""
    return np.array([read["vout"] - (read["vref"] + gain * drive(read)) for read in reads])


def range_fits(reads):
    """The least-squares line of each range, and every Read's residual from the line of its range."""
    residuals = np.zeros(len(reads))
    lines = {}
    for name in (COARSE, FINE):
        chosen = [index for index, read in enumerate(reads) if read["range"] == name]
        if len(chosen) < 3:
            raise MeasurementError(f"{len(chosen)} Reads in the {name} range, a line needs three")
        subset = [{"vref": reads[index]["vref"], "vin": reads[index]["vref"] - drive(reads[index]),
                   "vout": reads[index]["vout"]} for index in chosen]
        slope, intercept, residual = line_fit(subset)
        lines[name] = (slope, intercept)
        residuals[chosen] = residual
    return lines, residuals


def range_errors(reads, tolerance=COMPARATOR_BUDGET_V):
    """Reads whose range disagrees with vout_f against vth at the strobe by more than the tolerance."""
    wrong = []
    for index, read in enumerate(reads):
        above = read["vout_f"] - read["vth"]
        if abs(above) > tolerance and (above > 0) != (read["range"] == COARSE):
            wrong.append(index)
    return wrong


def recoveries(reads, needed=RECOVERIES_NEEDED):
    """Each integrator's first fine Read after a Read of its own in the coarse range, so after its fine twin
    sampled in overload; at least `needed` of them."""
    found = []
    previous = {}
    for index, read in enumerate(reads):
        earlier = previous.get(read["integrator"])
        if earlier is not None and earlier["range"] == COARSE and read["range"] == FINE:
            found.append(index)
        previous[read["integrator"]] = read
    if len(found) < needed:
        raise MeasurementError(f"{len(found)} fine Reads after an own coarse-range Sample, at least {needed} needed")
    return found


def range_changes(reads):
    """Reads whose range differs from that of the Read before, by direction; both directions must occur."""
    changes = {f"{FINE}_to_{COARSE}": [], f"{COARSE}_to_{FINE}": []}
    for index in range(1, len(reads)):
        before, after = reads[index - 1]["range"], reads[index]["range"]
        if before != after:
            changes[f"{before}_to_{after}"].append(index)
    for name, found in changes.items():
        if not found:
            raise MeasurementError(f"no change of range {name.replace('_', ' ')} in the record")
    return changes
