import sys

from benches import trim
from benches.spice import environment, run
from measure.waveform import MeasurementError

INTEGRATOR = 1
ENDS = (0, 7)


def deck(env):
    control = []
    for code in ENDS:
        control.append(f"set code = {code}")
        control += trim.gain_run((INTEGRATOR,), "code")
    return f"""bacsint gain of one integrator at both ends of its trim range, 27 C and 1.8 V
.include {env['header']}
.include {env['netlist']}

{trim.circuit((INTEGRATOR,))}

.control
set num_threads=1
save v(vout)
{chr(10).join(control)}
.endc
.end
"""


def main():
    env = environment()
    gains = trim.parse_gains(run(deck(env), "trim_range", env["folder"], []), 1)
    if sorted(gains) != list(ENDS):
        raise MeasurementError(f"the run echoed codes {sorted(gains)}, expected {list(ENDS)}")
    for code in ENDS:
        print(f"gain_code{code} = {gains[code][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
