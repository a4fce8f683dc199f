import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import solve_ivp

from measure.noise import integrated_rms

BOLTZMANN = 1.380649e-23
VREF = 0.5
NOMINAL_GAIN = 4.0

# Pelgrom coefficients of the kit's res_high_po and cap_mim_m3_1 (SKY130 device documentation), as fractions um
RESISTOR_MISMATCH = 0.0206
CAPACITOR_MISMATCH = 0.0047

# sigma(Vos) of the op-amp from its budget in the architecture (Budgets, op-amp row)
OFFSET_SIGMA_V = 1.5e-3


class ModelError(ValueError):
    pass


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class OpAmp:
    """Gain -out/X of the op-amp with its Sample-phase load at a few output levels,

        A(s) = A0 (1 + s t1) (1 + s t2) / ((1 + s A0/wu) (1 + s/p2)),

    with A0 and the unity-gain frequency wu of the dominant pole at each level, and one non-dominant pole p2
    (rad/s) and the time constants t1 and t2 of two zeros (s) for all levels. A negative time constant is a
    zero in the right half-plane, as the feedthrough from X to out through C gives, and a time constant of zero
    is no zero. With p2 at zero the op-amp is the dominant pole alone.

    The input pair answers a large input error with less current than its small-signal gm gives, so A(s) acts
    on the linear-equivalent input u(x) = x + c2 x^2 + c3 x^3 + ..., with input_terms (c2, c3, ...) from the
    first stage's current over the input within input_span_v either side, and u'(0) = 1. Beyond that span u
    goes on along its tangent."""
    levels_v: tuple
    a0: tuple
    unity_rad_s: tuple
    pole_rad_s: float = 0.0
    zeros_s: tuple = (0.0, 0.0)
    input_terms: tuple = ()
    input_span_v: float = 0.0

    def __post_init__(self):
        if not self.levels_v or len({len(self.levels_v), len(self.a0), len(self.unity_rad_s)}) != 1:
            raise ModelError("the op-amp needs one A0 and one wu at each output level")
        for value in (*self.a0, *self.unity_rad_s):
            positive("an op-amp gain or unity-gain frequency", value)
        if self.pole_rad_s != 0:
            positive("the op-amp's second pole", self.pole_rad_s)
        if len(self.zeros_s) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                             for value in self.zeros_s):
            raise ModelError(f"the op-amp needs two finite zero time constants, not {self.zeros_s!r}")
        if any(self.zeros_s) and not self.pole_rad_s:
            raise ModelError("the op-amp's zeros need its second pole")
        if any(later <= earlier for earlier, later in zip(self.levels_v, self.levels_v[1:])):
            raise ModelError("the op-amp's output levels must rise")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in self.input_terms):
            raise ModelError(f"the input pair's terms must be finite, not {self.input_terms!r}")
        if self.input_terms:
            positive("the input pair's span", self.input_span_v)
            span = np.linspace(-self.input_span_v, self.input_span_v, 201)
            if np.any(self.linear_input(span)[1] <= 0):
                raise ModelError("the input pair's current must rise with its input over its span")

    def linear_input(self, x):
        """u(x) and du/dx of the input pair."""
        if not self.input_terms:
            return x, np.ones_like(x) if isinstance(x, np.ndarray) else 1.0
        inside = np.clip(x, -self.input_span_v, self.input_span_v)
        value, slope = inside, np.ones_like(inside)
        for power, term in enumerate(self.input_terms, 2):
            value = value + term * inside ** power
            slope = slope + power * term * inside ** (power - 1)
        return value + slope * (x - inside), slope

    def gain(self, out_v):
        return float(np.interp(out_v, self.levels_v, self.a0))

    def unity(self, out_v):
        return float(np.interp(out_v, self.levels_v, self.unity_rad_s))

    def response(self, out_v, frequency_hz):
        """A(j 2 pi f) at one output level."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        a0, unity = self.gain(out_v), self.unity(out_v)
        value = a0 / (1 + s * a0 / unity)
        if self.pole_rad_s:
            first, second = self.zeros_s
            value = value * (1 + s * first) * (1 + s * second) / (1 + s / self.pole_rad_s)
        return value

    def states(self):
        return 2 if self.pole_rad_s else 1

    def slopes(self, state, u):
        """The op-amp's output for the linear-equivalent input u of the input error (X against VREF), as
        out = c . state - d u, with the slopes of its own states.

        The dominant pole alone has out as its state, out' = -wu (u + out/A0). With p2 the states are v and v',
        with (1 + s A0/wu) (1 + s/p2) v = -A0 u, and out = v + (t1 + t2 - t1 t2 (p1 + p2)) v'
        - t1 t2 p1 p2 v - t1 t2 wu p2 u, where p1 = wu/A0.
        """
        if not self.pole_rad_s:
            out = state[0]
            return (1.0,), 0.0, [-self.unity(VREF + out) * (u + out / self.gain(VREF + out))]
        level, rate = state
        unity, a0, pole = self.unity(VREF + level), self.gain(VREF + level), self.pole_rad_s
        first, second = self.zeros_s
        dominant = unity / a0
        acceleration = -pole * unity * u - dominant * pole * level - (dominant + pole) * rate
        product = first * second
        weights = (1 - product * dominant * pole, first + second - product * (dominant + pole))
        return weights, product * unity * pole, [rate, acceleration]


@dataclass(frozen=True)
class Integrator:
    """One integrator at one corner: T, C, Ri + RSW1 + Rs, R6/R5, the op-amp, the injection step Qinj/C,
    the op-amp's own offset and the white input noise of the op-amp in Precharge. node_cap_f is the
    capacitance from X to AC ground, the op-amp's input pair included, series_ohm the resistance of SW2
    and SW3 in series with C at each output level of series_levels_v, and input_shape the input resistance
    at each input level of input_levels_v over resistance_ohm. input_cap_f is the capacitance that X sees
    through SW1, Ri's own included, which stands at Vin until SW1 closes."""
    window_s: float
    cap_f: float
    resistance_ohm: float
    ratio: float
    opamp: OpAmp
    node_cap_f: float = 0.0
    series_levels_v: tuple = ()
    series_ohm: tuple = ()
    input_levels_v: tuple = ()
    input_shape: tuple = ()
    input_cap_f: float = 0.0
    injection_v: float = 0.0
    offset_v: float = 0.0
    noise_v_rthz: float = 0.0
    temperature_c: float = 27.0
    resistance_by_code: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("window_s", "cap_f", "resistance_ohm", "ratio"):
            positive(name, getattr(self, name))
        for name in ("injection_v", "offset_v", "noise_v_rthz", "temperature_c"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} must be finite")
        for name in ("node_cap_f", "input_cap_f"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) >= 0):
                raise ModelError(f"{name} must not be negative")
        if len(self.series_levels_v) != len(self.series_ohm):
            raise ModelError("series_ohm needs one value at each of series_levels_v")
        if self.series_ohm:
            for value in self.series_ohm:
                positive("a switch resistance", value)
            if any(later <= earlier for earlier, later in zip(self.series_levels_v, self.series_levels_v[1:])):
                raise ModelError("the switch resistance's output levels must rise")
            positive("node_cap_f, which a switch resistance in series with C needs,", self.node_cap_f)

        if len(self.input_levels_v) != len(self.input_shape):
            raise ModelError("input_shape needs one value at each of input_levels_v")
        for value in self.input_shape:
            positive("an input resistance ratio", value)
        if any(later <= earlier for earlier, later in zip(self.input_levels_v, self.input_levels_v[1:])):
            raise ModelError("the input levels must rise")
        for code, resistance in self.resistance_by_code.items():
            positive(f"the resistance at code {code}", resistance)

    def resistance(self, vin):
        if not self.input_shape:
            return self.resistance_ohm
        return self.resistance_ohm * float(np.interp(vin, self.input_levels_v, self.input_shape))

    def series(self, out_v):
        return float(np.interp(out_v, self.series_levels_v, self.series_ohm)) if self.series_ohm else 0.0


# gain

def first_order_gain(part, out_v=VREF + 0.4):
    """G = T / (C (Ri + RSW1 + Rs) + 1/wu)."""
    return part.window_s / (part.cap_f * part.resistance_ohm + 1 / part.opamp.unity(out_v))


def window_charge(part, drive_v):
    """Charge that Ri delivers into X over the window T, and X at its end, for drive_v = Vin - VREF.

    The op-amp follows A(s) = -out/X of its Sample load at the present output level, and the current
    (drive_v - X)/R charges C and the capacitance of X. Once the ramp has settled, X = -(out/A0 + out'/wu),
    which gives the first-order gain. At the start of the window X steps as SW1 shares the input side's charge
    with it, and C carries the step on to out while the loop pulls X back. The current is larger than on the
    ramp over that time, which lifts G above the first-order value, and by less as the second pole and a zero
    in the right half-plane slow the loop. The drop of the C current across SW2 and SW3 adds to out, so that
    X, and the charge lost over the window, follow the switches' resistance at the output level.
    """
    resistance = part.resistance(VREF + drive_v)
    ground_cap = part.node_cap_f + part.input_cap_f
    opamp = part.opamp
    inner = opamp.states()

    def plain(_, state):
        x = state[inner]
        u, u_slope = opamp.linear_input(x)
        weights, feedthrough, amplifier = opamp.slopes(state[:inner], u)
        current = (drive_v - x) / resistance
        x_slope = ((current + part.cap_f * np.dot(weights, amplifier))
                   / (part.cap_f * (1 + feedthrough * u_slope) + ground_cap))
        return [*amplifier, x_slope, current]

    def switched(_, state):
        x, across = state[inner], state[inner + 1]
        u, _ = opamp.linear_input(x)
        weights, feedthrough, amplifier = opamp.slopes(state[:inner], u)
        out = np.dot(weights, state[:inner]) - feedthrough * u
        current = (drive_v - x) / resistance
        flow = (x - out - across) / part.series(VREF + out)
        return [*amplifier, (current - flow) / ground_cap, flow / part.cap_f, current]

    # the input side's charge at Vin shares with X as SW1 closes
    if part.series_ohm:
        slope, start = switched, [0.0] * inner + [part.input_cap_f * drive_v / ground_cap, 0.0, 0.0]
    else:
        slope, start = plain, [0.0] * inner + [part.input_cap_f * drive_v / (part.cap_f + ground_cap), 0.0]
    # tolerances by state: volts, then the op-amp's V/s, then coulombs
    tolerance = [1e-12] * len(start)
    tolerance[-1] = 1e-18
    if inner == 2:
        tolerance[1] = 1e-4
    solution = solve_ivp(slope, (0.0, part.window_s), start, method="LSODA",
                         rtol=1e-10, atol=tolerance, max_step=part.window_s / 400)
    if not solution.success:
        raise ModelError(f"the window response failed: {solution.message}")

    # the input side leaves with SW1, holding X's voltage at the end
    return float(solution.y[-1, -1] + part.input_cap_f * (drive_v - solution.y[inner, -1]))


def held_output(part, charge):
    """Output against VREF once SW1 has opened and X has settled back to -out/A0, from the charge on X's node."""
    out = -charge / part.cap_f
    for _ in range(50):
        x = -out / part.opamp.gain(VREF + out)
        out = x - (charge - part.node_cap_f * x) / part.cap_f
    return out


def signal_output(part, vin, vref=VREF):
    return held_output(part, window_charge(part, vin - vref))


def small_signal_gain(part, step_v=1e-3):
    return signal_output(part, VREF - step_v) / step_v


def gains_over_codes(part):
    """Small-signal gain at every code whose resistance was measured."""
    if not part.resistance_by_code:
        raise ModelError("no resistance over the trim codes was given")
    return {code: small_signal_gain(replace(part, resistance_ohm=resistance))
            for code, resistance in sorted(part.resistance_by_code.items())}


# offset and output

def offset_output(part, offset_v, compensated=True, gain=None):
    """Vos (G - R6/R5) with Precharge, Vos (1 + G) without."""
    gain = small_signal_gain(part) if gain is None else gain
    return offset_v * (gain - part.ratio) if compensated else offset_v * (1 + gain)


def read_output(part, vin, vref=VREF, offset_v=None, compensated=True, gain=None):
    """Vout = VREF + G (VREF - Vin) + Vos (G - R6/R5) + Qinj/C, with the signal term from the window response."""
    offset_v = part.offset_v if offset_v is None else offset_v
    return (vref + signal_output(part, vin, vref) + offset_output(part, offset_v, compensated, gain)
            + part.injection_v)


def transfer(part, levels_v, vref=VREF):
    gain = small_signal_gain(part)
    return np.array([read_output(part, vin, vref, gain=gain) for vin in levels_v])


def line_residual(drive, output):
    """Residual of each point from the least-squares line, the INL."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.size < 3 or drive.shape != output.shape or np.ptp(drive) <= 0:
        raise ModelError("a line fit needs three or more points over a range")
    slope, intercept = np.polyfit(drive, output, 1)
    return slope, intercept, output - (slope * drive + intercept)


def worst_difference(model, measured):
    """Largest |model - measured|."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.size == 0 or model.shape != measured.shape:
        raise ModelError(f"{model.size} model values against {measured.size} measured")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("a value to compare is not finite")
    return float(np.max(np.abs(model - measured)))


# mismatch

def resistor_sigma(width_um, lengths_um):
    """Relative sigma of res_high_po units in series, each of width_um and its own length."""
    lengths = np.asarray(lengths_um, dtype=float)
    if width_um <= 0 or lengths.size == 0 or np.any(lengths <= 0):
        raise ModelError("resistor sizes must be positive")
    unit_sigma = RESISTOR_MISMATCH / np.sqrt(width_um * lengths)
    return float(np.sqrt(np.sum((lengths * unit_sigma) ** 2)) / np.sum(lengths))


def capacitor_sigma(areas_um2):
    """Relative sigma of cap_mim_m3_1 units in parallel."""
    areas = np.asarray(areas_um2, dtype=float)
    if areas.size == 0 or np.any(areas <= 0):
        raise ModelError("capacitor areas must be positive")
    return float(CAPACITOR_MISMATCH / np.sqrt(np.sum(areas)))


@dataclass(frozen=True)
class Mismatch:
    """Relative sigmas of Ri, C and R6/R5 and the sigma of the op-amp's offset in volts."""
    resistance: float
    cap: float
    ratio: float
    offset_v: float = OFFSET_SIGMA_V

    def __post_init__(self):
        for name in ("resistance", "cap", "ratio", "offset_v"):
            positive(name, getattr(self, name))


def offset_spread(part, trim_gains, mismatch, draws=1000, integrators=4, seed=1):
    """Spread (max - min) of the Read offsets of four integrators over mismatch draws, compensated and not.

    Each draw picks the one code whose mean gain at 27 C (trim_gains, code to gain of the part without
    mismatch) lies nearest 4, as the trim search does, and holds it at the corner of part. The resistance
    sigma is applied to the whole of Ri + RSW1 + Rs, which slightly overstates it.
    """
    if not trim_gains:
        raise ModelError("the spread needs the 27 C gains of the trim search")
    corner_gains = gains_over_codes(part)
    missing = [code for code in trim_gains if code not in corner_gains]
    if missing:
        raise ModelError(f"no corner resistance at trim codes {missing}")
    generator = np.random.default_rng(seed)
    resistance = 1 + mismatch.resistance * generator.standard_normal((draws, integrators))
    cap = 1 + mismatch.cap * generator.standard_normal((draws, integrators))
    ratio = part.ratio * (1 + mismatch.ratio * generator.standard_normal((draws, integrators)))
    offset = mismatch.offset_v * generator.standard_normal((draws, integrators))

    # gain of each integrator, scaled from the part by T / (C R + 1/wu)
    unity = part.opamp.unity(VREF + 0.4)
    rc = part.cap_f * part.resistance_ohm
    factor = (rc + 1 / unity) / (rc * resistance * cap + 1 / unity)

    codes = sorted(trim_gains)
    distance = np.array([np.abs(trim_gains[code] * factor.mean(axis=1) - NOMINAL_GAIN) for code in codes])
    chosen = np.array(codes)[np.argmin(distance, axis=0)]
    gain = np.array([corner_gains[code] for code in chosen])[:, None] * factor

    compensated = offset * (gain - ratio) + part.injection_v
    uncompensated = offset * (1 + gain) + part.injection_v
    return {
        "spread_v": np.ptp(compensated, axis=1),
        "spread_uncompensated_v": np.ptp(uncompensated, axis=1),
        "code": chosen,
    }


# noise

def window_noise(part, kelvin, opamp_noise_v_rthz=None):
    """Sample-window noise of Ri, Rs and the op-amp's white input noise, as the output of a continuous
    integrator gated for T (the weighting of the noise bench)."""
    en = part.noise_v_rthz if opamp_noise_v_rthz is None else opamp_noise_v_rthz
    freq = np.logspace(3, 10, 2801)
    current = np.sqrt(4 * BOLTZMANN * kelvin / part.resistance_ohm + (en / part.resistance_ohm) ** 2)
    density = current / (2 * np.pi * freq * part.cap_f)
    return integrated_rms(freq, density, window_s=part.window_s)


def stored_noise(part, kelvin, opamp_noise_v_rthz=None):
    """Precharge-stored noise: the op-amp's input noise at 1 + R6/R5 over the closed-loop noise bandwidth,
    and kT/C of the opening switches."""
    en = part.noise_v_rthz if opamp_noise_v_rthz is None else opamp_noise_v_rthz
    closed_gain = 1 + part.ratio
    bandwidth_hz = part.opamp.unity(VREF) / (2 * np.pi) / closed_gain * np.pi / 2
    return float(np.sqrt((en * closed_gain) ** 2 * bandwidth_hz + BOLTZMANN * kelvin / part.cap_f))


def total_noise(part, kelvin):
    return float(np.hypot(window_noise(part, kelvin), stored_noise(part, kelvin)))
