import numpy as np

from measure.waveform import MeasurementError, crossings, mean_between, value_at

NOMINAL_GAIN = 4.0


def read_outputs(table, read_phases, vdd, slot_s=200e-9, delay_s=150e-9):
    """Every armed Read in the record: the output delay_s into the slot and the level sampled in the slot before.

    read_phases maps an integrator index to its ph_r column. A Read slot begins where ph_r rises through
    vdd/2; the input is averaged over the middle of the Sample slot that precedes it.
    """
    time = table["time"]
    reads = []
    for integrator, column in read_phases.items():
        if column not in table:
            raise MeasurementError(f"the record lacks {column}")
        for start in crossings(time, table[column], vdd / 2, +1):
            instant = start + delay_s
            if instant > time[-1]:
                continue
            sample_from = start - slot_s + 20e-9
            if sample_from < time[0]:
                raise MeasurementError(f"the Read at {start:.4g} s has no Sample slot in the record")
            reads.append({
                "integrator": integrator,
                "start": start,
                "vout": value_at(time, table["vout"], instant),
                "vref": value_at(time, table["vref"], instant),
                "vin": mean_between(time, table["vsrc"], sample_from, start - 20e-9),
            })
    reads.sort(key=lambda read: read["start"])
    return reads


def ideal_errors(reads, gain=NOMINAL_GAIN):
    """Each Read output against VREF + G (VREF - VIN), in volts."""
    return np.array([read["vout"] - (read["vref"] + gain * (read["vref"] - read["vin"])) for read in reads])


def line_fit(reads):
    """Least-squares line of the output against VREF - VIN: slope, intercept and each residual, in volts."""
    if len(reads) < 3:
        raise MeasurementError("a line fit needs at least three Reads")
    drive = np.array([read["vref"] - read["vin"] for read in reads])
    output = np.array([read["vout"] - read["vref"] for read in reads])
    if np.ptp(drive) <= 0:
        raise MeasurementError("the Reads span no input range")
    slope, intercept = np.polyfit(drive, output, 1)
    return slope, intercept, output - (slope * drive + intercept)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("there is nothing to judge")
    return float(np.max(np.abs(values)))


def spread(values):
    """Maximum minus minimum."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("a spread needs at least two values")
    return float(np.max(values) - np.min(values))


def supply_current(table, column, start, stop):
    """Mean current drawn from a supply source over [start, stop], positive when the source delivers it."""
    current = -mean_between(table["time"], table[column], start, stop)
    if current <= 0:
        raise MeasurementError(f"the supply delivers no current ({current:.3g} A)")
    return current


def check_spacing(reads, spacing_s, tolerance_s=2e-9):
    """Fail unless successive Reads start spacing_s apart, which a slot of seven or nine cycles would break."""
    starts = [read["start"] for read in reads]
    for earlier, later in zip(starts, starts[1:]):
        if abs(later - earlier - spacing_s) > tolerance_s:
            raise MeasurementError(f"Reads at {earlier * 1e6:.4f} and {later * 1e6:.4f} us are not {spacing_s * 1e9:.0f} ns apart")
    return len(starts)


def settling_errors(table, reads, late_s=195e-9):
    """Each Read output at the ADC's instant less the output late_s into the same Read slot, in volts.

    The late level stands in for the settled one, because SW4 and the mux open only at the end of the slot."""
    time = table["time"]
    errors = []
    for read in reads:
        late = read["start"] + late_s
        if late > time[-1]:
            raise MeasurementError(f"the Read at {read['start'] * 1e6:.4f} us ends after the record")
        errors.append(read["vout"] - value_at(time, table["vout"], late))
    return np.array(errors)


def largest_moves(reads):
    """The index of the Read after the largest rising and after the largest falling move of the output
    between consecutive Reads, with the size of each move in volts."""
    if len(reads) < 3:
        raise MeasurementError("moves between Reads need at least three Reads")
    moves = np.diff([read["vout"] for read in reads])
    found = {}
    for name, sign in (("rise", +1), ("fall", -1)):
        index = int(np.argmax(sign * moves))
        if sign * moves[index] <= 0:
            raise MeasurementError(f"no Read follows a {name} of the output")
        found[name] = (index + 1, float(moves[index]))
    return found


def settling_figures(table, reads, late_s=195e-9):
    """The settling error at the ADC's instant of the Read after each largest move, in mV, the moves in V, and
    the worst of both errors."""
    errors = settling_errors(table, reads, late_s)
    figures = {}
    for name, (index, move) in largest_moves(reads).items():
        figures[f"move_{name}_v"] = move
        figures[f"settle_{name}_mv"] = float(errors[index]) * 1e3
    figures["settle_mv"] = max(abs(figures["settle_rise_mv"]), abs(figures["settle_fall_mv"]))
    return figures
