import os
import sys

from benches import trim
from benches.nonoverlap_post import SWITCHES, report
from benches.spice import environment, run
from measure.waveform import MeasurementError

INTEGRATOR = 1
STOP_S = 1.35e-6


def deck(env):
    circuit = trim.circuit((INTEGRATOR,))
    supply = ".param supply=1.8 "
    if circuit.count(supply) != 1:
        raise MeasurementError("the trim circuit no longer sets its supply once")
    circuit = circuit.replace(supply, f".param supply={env['vdd']} ")
    probes = " ".join(f"v({switch}_{INTEGRATOR})" for switch in SWITCHES)
    return f"""bacsint non-overlap of one driver at its Precharge to Sample edges, its integrator and the wires of the IP as load
.include {env['header']}
.include {env['netlist']}

{circuit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {probes}
* edges are measured here, so the step is held to 0.2 ns
tran 0.2n {STOP_S:.6g} 0 0.2n
wrdata nonoverlap.dat {probes}
.endc
.end
"""


def main():
    env = environment()
    run(deck(env), "nonoverlap", env["folder"], ["nonoverlap.dat"])
    report(env["folder"], env["vdd"], f"_{INTEGRATOR}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"nonoverlap: {error}", file=sys.stderr)
        sys.exit(1)
