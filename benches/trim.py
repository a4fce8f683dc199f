import math
import os
import re

from benches.rotation import (FIRST_SLOT_S, LOADS, SLOT_S, VREF, driven_integrator, phase_sources, read_instant,
                              sample_slot, slot_start)
from benches.spice import analysis_temperatures
from benches.wires import load
from measure.waveform import MeasurementError

NOMINAL_GAIN = 4.0
NOMINAL_CODE = 3
CODES = range(8)
UNIT_CURRENT = 7.5e-6
TRIM_VDD = 1.8
TRIM_TEMP = 27
FIRST_LEVEL = VREF - 0.02
SECOND_LEVEL = VREF - 0.18

# one code step moves 1/G by about 2.7 of the 24.2 kohm that set the gain at code 3
STEP_SHARE = 0.113

# Neighbouring codes differ by at least 0.29 in gain near 4 (the 8.4 % step from code 6 to 7), so a code
# within 0.12 of 4 is the nearest, and the search stops there without running its neighbours.
ACCEPT = 0.12

# The search starts from the code that the 27 C trim takes at each process (3, 1 and 6 at tt, ss_cold and
# ff_hot), so that it mostly runs that code and one neighbour. Any start gives the same choice.
START_CODES = {"tt": 3, "ss": 1, "ff": 6}


def code_parameters():
    """Trim pins of every integrator follow one code, through 100 ohm from logic levels."""
    return """.param trim_code=3
.param trim_level0={supply*(trim_code - 2*floor(trim_code/2))}
.param trim_level1={supply*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim_level2={supply*floor(trim_code/4)}
vtrim0 trim_source0 0 {trim_level0}
vtrim1 trim_source1 0 {trim_level1}
vtrim2 trim_source2 0 {trim_level2}
rtrim0 trim_source0 trim_bit0 100
rtrim1 trim_source1 trim_bit1 100
rtrim2 trim_source2 trim_bit2 100"""


def level_switch_s(integrators):
    """The input steps in the non-overlap gap before the first Sample of the second rotation."""
    return slot_start(min(sample_slot(k, 1) for k in integrators)) + 2e-9


def unit_current(env):
    """The bias unit current of a bench's op-amps, 7.5 uA in both tops unless the bench sets its own."""
    return env.get("unit_current", UNIT_CURRENT)


def circuit(integrators, input_node="vsrc", unit_current=None):
    """Bias, drivers with phases from bench sources, and the listed integrators on one input and one ADC bus."""
    unit_current = unit_current or UNIT_CURRENT
    switch = level_switch_s(integrators)
    lines = [
        ".param supply=1.8 comp=1 level_first=0.5 level_second=0.5",
        "",
        "* supply ramp, first slot at 310 ns",
        "vsupply vdd 0 pwl(0 0 100n {supply})",
        "",
        "* reference, bias current and input through its 100 ohm source",
        f"vreference vref_source 0 {VREF}",
        "rreference vref_source vref 10",
        f"ireference 0 iref {unit_current * 1e6:g}u",
        f"vinput {input_node} 0 pwl(0 {{level_first}} {switch:.6g} {{level_first}} {switch + 1e-9:.6g} {{level_second}})",
        "rinput vsrc vin 100",
        "",
        code_parameters(),
        "",
        "xbias iref ib0 ib1 ib2 ib3 vdd 0 csi_bias",
    ]
    for k in range(4):
        if k in integrators:
            lines.append("")
            lines.append(f"* integrator {k}")
            lines += phase_sources(k, f"_{k}")
            lines += driven_integrator(k, f"_{k}", f"ib{k}")
        else:
            lines.append(f"rbias_idle{k} vdd ib{k} 60k")
    lines += [
        "",
        "* bus wires and the 2 pF ADC sampling capacitor",
        *[f"cwire_{net} {net} 0 {load(LOADS, net):.4g}" for net in ("vin", "vref", "vout")],
        *[f"cwire_ib{k} ib{k} 0 {load(LOADS, f'ib{k}'):.4g}" for k in range(4)],
        "xadc vout 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31",
        "",
        "* at the default reltol the step control left about 1 mV of noise on the Read outputs; KLU is",
        "* the faster solver here and gives the same figures",
        ".options reltol=1e-4 klu",
    ]
    return "\n".join(lines)


def gain_run(integrators, code_variable):
    """Control lines that run one code at 27 C and 1.8 V and echo each integrator's gain from two levels."""
    stop = max(read_instant(k, 1) for k in integrators) + 10e-9
    lines = [
        f"alterparam trim_code = ${code_variable}",
        f"alterparam supply = {TRIM_VDD}",
        f"alterparam level_first = {FIRST_LEVEL}",
        f"alterparam level_second = {SECOND_LEVEL}",
        "reset",
        f"option temp = {TRIM_TEMP}",
        f"tran 1n {stop:.6g} 0 5n",
    ]
    for k in integrators:
        lines.append(f"meas tran first{k} find v(vout) at={read_instant(k, 0):.6g}")
        lines.append(f"meas tran second{k} find v(vout) at={read_instant(k, 1):.6g}")
        lines.append(f"let gain{k} = (second{k} - first{k})/{FIRST_LEVEL - SECOND_LEVEL:.6g}")
    mean = " + ".join(f"gain{k}" for k in integrators)
    lines.append(f"let mean = ({mean})/{len(integrators)}")
    lines.append(f"set mean{code_variable} = \"$&mean\"")
    gains = " ".join(f"$&gain{k}" for k in integrators)
    lines.append(f"echo \"trim_gains code ${code_variable} : {gains}\"")
    return lines


def start_code(process=None):
    """The first code of the search at a process, by default the one that signoff names for the run."""
    if process is None:
        process = os.environ.get("SIGNOFF_PROCESS", "")
    return START_CODES.get(process, NOMINAL_CODE)


def search(integrators, start=None):
    """Control lines of the trim search: the start code, then the code predicted from its mean gain, then one
    code at a time towards 4 until a code lies within ACCEPT of 4 or two neighbours straddle it. The code whose
    mean gain lies nearest 4 is left set."""
    start = start_code() if start is None else start
    scale = f"(1 + {STEP_SHARE}*({start} - {NOMINAL_CODE}))"
    lines = [f"set code = {start}"]
    lines += gain_run(integrators, "code")
    lines += [
        f"let error = abs(mean - {NOMINAL_GAIN})",
        f"set best = {start}",
        "set best_error = \"$&error\"",
        f"set last = {start}",
        f"let done = error le {ACCEPT}",
        "set done = \"$&done\"",
        f"let next = floor({NOMINAL_CODE} + (mean/{NOMINAL_GAIN}*{scale} - 1)/{STEP_SHARE} + 0.5)",
        f"let next = max({min(CODES)}, min({max(CODES)}, next))",
        f"if next eq {start}",
        f"  let next = {start} - 1 + 2*(mean gt {NOMINAL_GAIN})",
        "end",
        f"let done = done + (next lt {min(CODES)}) + (next gt {max(CODES)})",
        "set done = \"$&done\"",
        "set next = \"$&next\"",
    ]
    for _ in CODES[1:]:
        lines += ["if $done eq 0", "  set code = $next"]
        lines += ["  " + line for line in gain_run(integrators, "code")]
        lines += [
            f"  let error = abs(mean - {NOMINAL_GAIN})",
            "  if error lt $best_error",
            "    set best = $code",
            "    set best_error = \"$&error\"",
            "  end",
            f"  let toward = $code - 1 + 2*(mean gt {NOMINAL_GAIN})",
            f"  let done = (error le {ACCEPT}) + (toward lt {min(CODES)}) + (toward gt {max(CODES)})",
            f"  let done = done + (toward eq $last) + (toward eq {start})",
            "  set done = \"$&done\"",
            "  set last = $code",
            "  set next = \"$&toward\"",
            "end",
        ]
    lines += ["echo \"trim_chosen $best\"", "alterparam trim_code = $best"]
    return lines


TRIM_LINE = re.compile(r"^trim_gains code (\S+) : (.*)$")
CHOSEN_LINE = re.compile(r"^trim_chosen (\S+)\s*$")


def parse_gains(log_text, count):
    """The gains of every code that a run echoed, each code once, from its log."""
    gains = {}
    for line in log_text.splitlines():
        line = line.strip()
        match = TRIM_LINE.match(line)
        if not match:
            continue
        try:
            code = int(float(match.group(1)))
            values = [float(word) for word in match.group(2).split()]
        except ValueError as error:
            raise MeasurementError(f"cannot read the trim line '{line}'") from error
        if code not in CODES or len(values) != count:
            raise MeasurementError(f"the trim line '{line}' needs a code 0 to 7 and {count} gains")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"the trim line '{line}' holds a gain that is not positive")
        if code in gains:
            raise MeasurementError(f"trim code {code} was run twice")
        gains[code] = values
    return gains


def parse(log_text, count):
    """The gains of every code that the search ran and the code it chose, from the run log.

    Fails unless each line is whole, the chosen code was run, its mean gain is the nearest to 4 of those run, and
    check_bracket shows that no code left out is nearer.
    """
    gains = parse_gains(log_text, count)
    chosen = None
    for line in log_text.splitlines():
        match = CHOSEN_LINE.match(line.strip())
        if match:
            try:
                chosen = int(float(match.group(1)))
            except ValueError as error:
                raise MeasurementError(f"cannot read the chosen code in '{line}'") from error
    if chosen is None:
        raise MeasurementError("the run log names no chosen trim code")
    if chosen not in gains:
        raise MeasurementError(f"trim code {chosen} was chosen but never run")
    nearest = nearest_code(gains)
    if distance(gains[chosen]) > distance(gains[nearest]) + 1e-5:
        raise MeasurementError(f"the search chose code {chosen}, but code {nearest} has the mean gain nearest 4")
    check_bracket(gains, chosen)
    return gains, chosen


def check_bracket(gains, chosen):
    """Fail unless the mean gain falls with the code over the codes run, and the chosen code lies within ACCEPT
    of 4 or its neighbour towards 4 was run or lies outside the codes; only then is no other code nearer."""
    codes = sorted(gains)
    for lower, higher in zip(codes, codes[1:]):
        if mean(gains[higher]) >= mean(gains[lower]):
            raise MeasurementError(f"the mean gain rises from code {lower} to code {higher}")
    if distance(gains[chosen]) <= ACCEPT:
        return
    toward = chosen + (1 if mean(gains[chosen]) > NOMINAL_GAIN else -1)
    if toward in gains or toward not in CODES:
        return
    raise MeasurementError(f"code {chosen} lies {distance(gains[chosen]):.3f} from a gain of 4, and its neighbour "
                           f"{toward} was not run")


def mean(values):
    return sum(values) / len(values)


def distance(values):
    return abs(mean(values) - NOMINAL_GAIN)


def nearest_code(gains):
    """Of the codes run, the one whose mean gain lies nearest 4; the lower code wins a tie."""
    if not gains:
        raise MeasurementError("no trim code was run")
    return min(sorted(gains), key=lambda code: distance(gains[code]))


def gain_spread_pct(values):
    """Maximum minus minimum gain over the mean, in percent."""
    if len(values) < 2:
        raise MeasurementError("a gain spread needs at least two integrators")
    return (max(values) - min(values)) / mean(values) * 100


def check_temperatures(log_text, gains, temp, measured_runs):
    """Fail unless every trim run was at 27 C and the runs after it at the corner's own temperature."""
    found = analysis_temperatures(log_text)
    expected = [TRIM_TEMP] * len(gains) + [temp] * measured_runs
    if found != expected:
        raise MeasurementError(f"the runs were at {found} C, expected {expected} C")
