import numpy as np

from measure.waveform import MeasurementError


def tian_loop_gain(tv, ti):
    """Loop gain from a voltage-injection ratio tv and a current-injection ratio ti (Middlebrook, Tian)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Worst phase margin in degrees, and its frequency, over every crossing of the loop gain down through one.

    A loop whose gain rises through one at low frequency (an integrator behind a resistor) is judged at
    the crossings where it falls again.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.shape != gain.shape:
        raise MeasurementError("the loop-gain record is empty or its columns differ in length")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasurementError("the loop gain holds a value that is zero or not finite")
    down = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if down.size == 0:
        raise MeasurementError("the loop gain never falls through one")
    phase = np.unwrap(np.angle(gain))
    phase = phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    margins = []
    for index in down:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossing_freq = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
        margins.append((float(180.0 + np.degrees(crossing_phase)), float(crossing_freq)))
    return min(margins)
