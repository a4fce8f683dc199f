import math

import numpy as np

from measure.waveform import MeasurementError


def gain_fit(currents, gains):
    """G_inf and a of G = G_inf (1 - a / I) by least squares in 1 / I, and the worst relative residual.

    currents are in A and a comes back in A. Fails unless there are three or more distinct, positive and finite
    currents, each with one positive and finite gain, and the gain rises with the current.
    """
    try:
        currents = np.asarray(currents, dtype=float)
        gains = np.asarray(gains, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"cannot read the currents and gains: {error}") from error
    if currents.ndim != 1 or currents.shape != gains.shape:
        raise MeasurementError("the currents and gains must be two lists of one length")
    if currents.size < 3:
        raise MeasurementError(f"a fit of two parameters needs three or more currents, not {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a current or gain is not finite")
    if np.any(currents <= 0) or np.any(gains <= 0):
        raise MeasurementError("every current and gain must be positive")
    if np.unique(currents).size != currents.size:
        raise MeasurementError("a current is listed twice")

    inverse = 1 / currents
    slope, intercept = np.polyfit(inverse, gains, 1)
    if intercept <= 0 or slope >= 0:
        raise MeasurementError("the gain does not rise with the bias current")
    gain_inf = float(intercept)
    a = float(-slope / intercept)
    fitted = gain_inf * (1 - a / currents)
    worst = float(np.max(np.abs(gains / fitted - 1)))
    if not math.isfinite(worst):
        raise MeasurementError("the fit left a residual that is not finite")
    return gain_inf, a, worst
