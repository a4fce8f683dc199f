import numpy as np

from measure.waveform import MeasurementError

RAIL_TOLERANCE_V = 0.02


def integrated_rms(freq, density, fmin=1e3, fmax=10e9, window_s=None):
    """RMS voltage of an output noise density in V/sqrt(Hz) from fmin to fmax.

    With window_s the density is first weighted by 4 sin^2(pi f T), which turns the continuous-time
    output of an integrator into that of the same integrator gated for T.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise MeasurementError("the noise record is empty or its columns differ in length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("the noise density holds a negative or non-finite value")
    if freq[0] > fmin * 1.001 or freq[-1] < fmax * 0.999:
        raise MeasurementError(f"the record spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {fmin:.3g} to {fmax:.3g} Hz")
    inside = (freq >= fmin * 0.999) & (freq <= fmax * 1.001)
    freq = freq[inside]
    power = density[inside] ** 2
    if window_s is not None:
        power = power * 4 * np.sin(np.pi * freq * window_s) ** 2
    return float(np.sqrt(np.trapezoid(power, freq)))


def check_operating_point(name, value, target, tolerance=RAIL_TOLERANCE_V):
    """Fail when a bench fixture has not set its node, because a railed amplifier makes noise and loop gain meaningless."""
    if not np.isfinite(value) or abs(value - target) > tolerance:
        raise MeasurementError(f"{name} sits at {value:.4f} V, not within {tolerance * 1e3:.0f} mV of {target:.4f} V")
    return value


def combine(*terms):
    """Uncorrelated contributions added in power."""
    if not terms:
        raise MeasurementError("nothing to combine")
    return float(np.sqrt(sum(term ** 2 for term in terms)))
