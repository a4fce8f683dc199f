#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
CORNERS = ["slow", "fast"]
CORNER_REPORT = "6_corner_slack.rpt"
CELL_NETLIST = "6_final_cells.v"

# each routed block has its own configuration and work folder, since a run empties its folder first
Design = namedtuple("Design", "config work gates")
DESIGNS = {
    "csi_sequencer": Design(PROJECT / "flow" / "config.mk", PROJECT / "build" / "flow",
                            PROJECT / "build" / "csi_sequencer.spice"),
    "csi_sequencer_2r": Design(PROJECT / "flow" / "csi_sequencer_2r" / "config.mk", PROJECT / "build" / "flow_2r",
                               PROJECT / "build" / "csi_sequencer_2r.spice"),
}
DEFAULT_DESIGN = "csi_sequencer"


def stage(design):
    return Path("sky130hd") / design / "base"


STAGE = stage(DEFAULT_DESIGN)

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# The stock final report gives only the worst slack over all corners, so this
# hook, run by the finish step after extraction, writes it for each corner. It also
# writes the netlist with the tap and fill cells, which the stock 6_final.v leaves out.
CORNER_HOOK = """\
write_verilog $::env(RESULTS_DIR)/%s
set report [open $::env(REPORTS_DIR)/%s w]
foreach scene $::env(CORNERS) {
  puts $report "corner $scene"
  foreach delay {max min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $scene -sort_by_slack] 0]
    puts $report "worst slack $delay [sta::format_time [$path slack] 4]"
  }
}
close $report
""" % (CELL_NETLIST, CORNER_REPORT)


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"cannot parse {text!r} in {where}") from None
    if not math.isfinite(value):
        raise ReportError(f"non-finite {text!r} in {where}")
    return value


def parse_corner_slack(text, corners=CORNERS):
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in slacks:
                raise ReportError(f"corner {corner} reported twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if match is None or corner is None:
            raise ReportError(f"unexpected line {line!r} in corner slack report")
        delay, value = match.groups()
        if delay in slacks[corner]:
            raise ReportError(f"worst slack {delay} of {corner} reported twice")
        slacks[corner][delay] = to_number(value, f"corner {corner}")

    for name in corners:
        for delay in ("max", "min"):
            if delay not in slacks.get(name, {}):
                raise ReportError(f"no worst slack {delay} for corner {name}")
    return {name: slacks[name] for name in corners}


def worst_slack(slacks, delay):
    return min(values[delay] for values in slacks.values())


def parse_finish_setup(text):
    values = re.findall(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack max' line in the final report, found {len(values)}")
    return to_number(values[0], "final report")


def parse_route_drc(text):
    values = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text, re.MULTILINE)
    if not values:
        raise ReportError("no violation count from detailed routing in the route log")
    return int(to_number(values[-1], "route log"))


def parse_antenna(text):
    values = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", text, re.MULTILINE)
    if not values:
        raise ReportError("no antenna check in the route log")
    return int(to_number(values[-1], "route log"))


def count_drc_markers(text):
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def collect(work, stage=STAGE):
    reports = work / "reports" / stage
    logs = work / "logs" / stage

    slacks = parse_corner_slack(read_report(reports / CORNER_REPORT))
    setup = worst_slack(slacks, "max")
    hold = worst_slack(slacks, "min")

    # corner hook against stock report
    stock_setup = parse_finish_setup(read_report(reports / "6_finish.rpt"))
    if abs(stock_setup - setup) > 0.006:
        raise ReportError(f"corner setup slack {setup} disagrees with the final report {stock_setup}")

    route_log = read_report(logs / "5_2_route.log")
    drc = parse_route_drc(route_log)
    markers = count_drc_markers(read_report(reports / "5_route_drc.rpt"))
    if markers != drc:
        raise ReportError(f"route log counts {drc} violations, the DRC report lists {markers}")
    antenna = parse_antenna(route_log)
    return setup, hold, drc + antenna


def routed_cells(text):
    """Instance name and kit cell of every cell in the flow's netlist."""
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", text, re.MULTILINE)
    if not cells:
        raise ReportError("the routed netlist holds no kit cell")
    return sorted((name.lstrip("\\"), kind) for kind, name in cells)


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def check_simulated(work, simulated, gates=DESIGNS[DEFAULT_DESIGN].gates, top=DEFAULT_DESIGN):
    """The gate netlist must be the block that this flow run routed, and the simulated netlist must hold its devices."""
    sys.path.insert(0, str(PROJECT))
    from benches.gates import check_same_block, subcircuits
    from measure.waveform import MeasurementError

    routed = routed_cells(read_report(work / "results" / stage(top) / CELL_NETLIST))
    gate_text = read_report(gates)
    instances = subcircuits(gate_text).get(top, {}).get("instances", [])
    kinds = sorted([word for word in words if "=" not in word][-1] for words in instances)
    if sorted(kind for _, kind in routed) != kinds:
        raise ReportError(f"the gate netlist has {len(instances)} cells, the routed block {len(routed)}, "
                          "or their kinds differ: run make build")
    try:
        return check_same_block(gate_text, read_report(simulated), read_report(kit_cells()), top)
    except MeasurementError as error:
        raise ReportError(str(error)) from error


def run_flow(work, config=DESIGNS[DEFAULT_DESIGN].config):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise ReportError("FLOW_HOME and PDK_ROOT must be set")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    hook = work / "corner_slack.tcl"
    hook.write_text(CORNER_HOOK)

    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={config}",
        f"WORK_HOME={work}",
        f"POST_FINAL_REPORT_TCL={hook}",
        "finish",
    ]

    # Point HOME and XDG_RUNTIME_DIR into the work folder, because KLayout, Yosys
    # and Qt keep state there. PYENV_ROOT is pinned since the python3 shims find
    # it through HOME, and yosys-abc needs TMPDIR on /tmp.
    home = work / "home"
    runtime = work / "runtime"
    home.mkdir()
    runtime.mkdir(mode=0o700)
    environment = dict(os.environ, TMPDIR="/tmp", HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
    environment.setdefault("PYENV_ROOT", str(Path.home() / ".pyenv"))
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    print(f"flow run time {elapsed:.0f} s, log {work / 'flow.log'}", file=sys.stderr)
    if result.returncode != 0:
        raise ReportError(f"flow failed with exit code {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stock flow on a sequencer, with its slacks and violations")
    parser.add_argument("--design", choices=sorted(DESIGNS), default=DEFAULT_DESIGN)
    name = parser.parse_args(argv).design
    design = DESIGNS[name]

    # under signoff the figures come from the flow run of make build, whose routed
    # netlist the benches simulate, so the flow is not run a second time
    try:
        if os.environ.get("SIGNOFF_DIR"):
            if not os.environ.get("SIGNOFF_NETLIST"):
                raise ReportError("SIGNOFF_NETLIST is unset, so the simulated sequencer cannot be compared")
            check_simulated(design.work, os.environ["SIGNOFF_NETLIST"], design.gates, name)
        else:
            run_flow(design.work, design.config)
        setup, hold, violations = collect(design.work, stage(name))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
