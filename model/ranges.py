from model.integrator import VREF, read_output, small_signal_gain

COARSE = "coarse"
FINE = "fine"
FINE_GAIN = 16.0
THRESHOLD = 1.25


def fine_input(vin, vref=VREF, amplification=FINE_GAIN):
    """The external amplifier's output, VREF - 16 (VREF - vin), clipped at ground."""
    return max(0.0, vref - amplification * (vref - vin))


def two_range_read(part, vin, vin_f, vth=THRESHOLD, vref=VREF, gain=None, comparator_offset_v=0.0,
                   overload_residue_v=0.0, overloaded=False):
    """The range and the Read output of one slot. The fine Read decides the range against vth, and the coarse Read
    stands in once it passes. A fine integrator whose previous Sample was in overload reads its usual output
    plus overload_residue_v: Discharge shorts C through the follower and Precharge stores a fresh offset, so the
    residue is zero when both settle within their slots. A fine output linear estimate beyond the supply is taken
    as past the threshold without evaluating the window response there."""
    gain = small_signal_gain(part) if gain is None else gain
    if vref + gain * (vref - vin_f) > 2 * vth:
        return COARSE, read_output(part, vin, vref, gain=gain)
    fine = read_output(part, vin_f, vref, gain=gain) + (overload_residue_v if overloaded else 0.0)
    if fine > vth + comparator_offset_v:
        return COARSE, read_output(part, vin, vref, gain=gain)
    return FINE, fine


def staircase(part, reads, vth=THRESHOLD, gain=None):
    """The model's range and output for each Read of a two-range record, in order. A Read is overloaded when the
    same integrator's Read before it was in the coarse range."""
    gain = small_signal_gain(part) if gain is None else gain
    previous = {}
    found = []
    for read in reads:
        overloaded = previous.get(read["integrator"]) == COARSE
        chosen, value = two_range_read(part, read["vin"], read["vin_f"], vth, read["vref"], gain,
                                       overloaded=overloaded)
        found.append((chosen, value))
        previous[read["integrator"]] = chosen
    return found
