import os
import re
import subprocess

from measure.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment():
    """The corner, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def analysis_temperatures(log_text):
    """The temperature of every analysis in an ngspice log, in order."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log_text)
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise MeasurementError(f"cannot read an analysis temperature: {error}") from error


def run(deck_text, name, folder, outputs):
    """Write a deck, run ngspice in batch on one thread, and fail unless it ends cleanly with its outputs."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {name}; see {log}")
    for marker in ("Error", "error:", "doAnalyses", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise MeasurementError(f"ngspice reported '{marker}' on {name}; see {log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise MeasurementError(f"ngspice wrote no {output} on {name}; see {log}")
    return text
