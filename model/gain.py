import math


def integrator_gain(window_s, cap_f, resistance_ohm, unity_gain_hz):
    """Read gain T / (C (Ri + RSW1 + Rs) + 1/wu) of one integrator."""
    if window_s <= 0 or cap_f <= 0 or resistance_ohm <= 0 or unity_gain_hz <= 0:
        raise ValueError("every argument must be positive")
    omega = 2 * math.pi * unity_gain_hz
    return window_s / (cap_f * resistance_ohm + 1 / omega)


def offset_residual(gain, ratio, offset_v):
    """Output offset left after compensation, Vos (G - R6/R5)."""
    return offset_v * (gain - ratio)


def offset_uncompensated(gain, offset_v):
    """Output offset without Precharge, Vos (1 + G)."""
    return offset_v * (1 + gain)
