import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import namedtuple

from benches.gates import check_same_block, to_verilog
from benches.spice import ROOT
from measure.waveform import MeasurementError

BENCH = "tb/csi_sequencer_tb.sv"
RTL = "rtl/csi_sequencer.sv"
GATE_NETLIST = "build/csi_sequencer.spice"
FIGURES = ("failures", "unknowns")

# testbench, RTL sources and routed gate netlist of each sequencer
Design = namedtuple("Design", "bench rtl gates")
DESIGNS = {
    "csi_sequencer": Design(BENCH, (RTL,), GATE_NETLIST),
    "csi_sequencer_2r": Design("tb/csi_sequencer_2r_tb.sv", ("rtl/csi_sequencer_2r.sv", RTL),
                               "build/csi_sequencer_2r.spice"),
}


def kit_folder():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")


def parse(text):
    """The bench's closing figures; each must appear exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the bench printed {len(found)} '{name}' lines, expected one")
        figures[name] = int(found[0])
    return figures


def simulate(folder, label, sources, defines=()):
    image = os.path.join(folder, f"{label}.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [f"-D{define}" for define in defines] + sources
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the {label} netlist: {compiled.stderr.strip()[:400]}")
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{label}.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    figures = parse(simulated.stdout)
    if simulated.returncode != 0 and not any(figures.values()):
        raise MeasurementError(f"vvp exited with {simulated.returncode} on the {label} netlist but reported no failure")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="a sequencer's testbench on its RTL and on its routed gate netlist")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="csi_sequencer")
    top = parser.parse_args(argv).design
    design = DESIGNS[top]

    # The drawn sequencer reaches SIGNOFF_NETLIST as its extraction, so the gate
    # run takes the routed gate netlist that LVS matches to that extraction.
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    try:
        with open(os.path.join(ROOT, design.gates)) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"no gate netlist of the routed sequencer ({error}); run make build") from error
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST is unset, so there is no transistor netlist to check")
    with open(netlist) as handle:
        simulated = handle.read()

    # the kit's own port order stands in for any kit cell that the netlist does not define
    with open(os.path.join(kit_folder(), "spice", "sky130_fd_sc_hd.spice")) as handle:
        kit = handle.read()
    check_same_block(text, simulated, kit, top)
    gates = os.path.join(folder, f"{top}_gates.v")
    with open(gates, "w") as output:
        output.write(to_verilog(text + "\n" + kit, top))

    bench = os.path.join(ROOT, design.bench)
    verilog = os.path.join(kit_folder(), "verilog")
    runs = [
        simulate(folder, "rtl", [bench] + [os.path.join(ROOT, source) for source in design.rtl]),
        simulate(folder, "gates", [bench, gates,
                                   os.path.join(verilog, "primitives.v"), os.path.join(verilog, "sky130_fd_sc_hd.v")],
                 defines=("FUNCTIONAL", "UNIT_DELAY=#1")),
    ]
    for name in FIGURES:
        print(f"{name} = {sum(run[name] for run in runs)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
