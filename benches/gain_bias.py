import math
import re
import sys

from benches import trim
from benches.rotation import read_instant
from benches.spice import analysis_temperatures, environment, run
from measure.bias import gain_fit
from measure.waveform import MeasurementError

INTEGRATORS = (0, 1, 2, 3)
CURRENTS = (5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6)

GAIN_LINE = re.compile(r"^gain_bias current (\S+) : (.*)$")


def label(current):
    """A figure's name for a unit current: 7.5e-6 gives 7p5ua."""
    return f"{round(current * 1e6, 4):g}".replace(".", "p") + "ua"


def circuit():
    """The trim bench's four integrators, with the reference current as a parameter."""
    text, count = re.subn(r"^ireference 0 iref \S+$", "ireference 0 iref {unit_current}",
                          trim.circuit(INTEGRATORS), flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"the trim circuit holds {count} reference current sources, expected one")
    return f".param unit_current={CURRENTS[0]:g}\n{text}"


def control(env):
    """One transient at code 3 for each unit current, at the corner's supply and temperature."""
    stop = max(read_instant(k, 1) for k in INTEGRATORS) + 10e-9
    step = trim.FIRST_LEVEL - trim.SECOND_LEVEL
    lines = []
    for current in CURRENTS:
        lines += [
            f"alterparam unit_current = {current:g}",
            f"alterparam trim_code = {trim.NOMINAL_CODE}",
            f"alterparam supply = {env['vdd']:g}",
            f"alterparam level_first = {trim.FIRST_LEVEL:g}",
            f"alterparam level_second = {trim.SECOND_LEVEL:g}",
            "reset",
            f"option temp = {env['temp']:g}",
            f"tran 1n {stop:.6g} 0 5n",
        ]
        for k in INTEGRATORS:
            lines.append(f"meas tran first{k} find v(vout) at={read_instant(k, 0):.6g}")
            lines.append(f"meas tran second{k} find v(vout) at={read_instant(k, 1):.6g}")
            lines.append(f"let gain{k} = (second{k} - first{k})/{step:.6g}")
        gains = " ".join(f"$&gain{k}" for k in INTEGRATORS)
        lines.append(f"echo \"gain_bias current {current:g} : {gains}\"")
    return lines


def deck(env):
    return f"""bacsint gain at code 3 against the op-amp's unit current, four integrators
.include {env['header']}
.include {env['netlist']}

{circuit()}

.control
set num_threads=1
save v(vout)
{chr(10).join(control(env))}
.endc
.end
"""


def parse(log_text):
    """The gains of the four integrators at every unit current, from the run log.

    Fails unless every current of CURRENTS was echoed exactly once with four positive gains.
    """
    gains = {}
    for line in log_text.splitlines():
        match = GAIN_LINE.match(line.strip())
        if not match:
            continue
        try:
            current = float(match.group(1))
            values = [float(word) for word in match.group(2).split()]
        except ValueError as error:
            raise MeasurementError(f"cannot read the line '{line.strip()}'") from error
        known = [c for c in CURRENTS if math.isclose(c, current, rel_tol=1e-6)]
        if not known or len(values) != len(INTEGRATORS):
            raise MeasurementError(f"the line '{line.strip()}' needs a listed current and {len(INTEGRATORS)} gains")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"the line '{line.strip()}' holds a gain that is not positive")
        if known[0] in gains:
            raise MeasurementError(f"the unit current {current:g} A was run twice")
        gains[known[0]] = values
    missing = [f"{current:g}" for current in CURRENTS if current not in gains]
    if missing:
        raise MeasurementError(f"the run log gives no gains at {', '.join(missing)} A")
    return gains


def figures(gains):
    """Mean gain at each unit current, and the fit of G_inf and a over them."""
    means = {current: sum(values) / len(values) for current, values in gains.items()}
    result = {f"gain_{label(current)}": means[current] for current in CURRENTS}
    gain_inf, a, worst = gain_fit(list(means), list(means.values()))
    result["gain_inf"] = gain_inf
    result["a_ua"] = a * 1e6
    result["fit_error_pct"] = worst * 100
    return result


def main():
    env = environment()
    log = run(deck(env), "gain_bias", env["folder"], [])
    gains = parse(log)
    found = analysis_temperatures(log)
    if found != [env["temp"]] * len(CURRENTS):
        raise MeasurementError(f"the runs were at {found} C, expected {env['temp']:g} C each")
    for current in CURRENTS:
        print(f"{label(current)}: " + " ".join(f"{value:.4f}" for value in gains[current]), file=sys.stderr)
    for name, value in figures(gains).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gain_bias: {error}", file=sys.stderr)
        sys.exit(1)
