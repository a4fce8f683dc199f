import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import trim
from benches.model import INTEGRATOR, OFFSET_CUT, probed_cells
from benches.rotation import VREF, read_instant
from benches.spice import run
from benches.stability import CUT, INVERTING
from measure.waveform import MeasurementError, read_values
from model.integrator import ModelError, offset_output, small_signal_gain
from model.records import load, run_name

OFFSETS_V = (-4e-3, 0.0, 4e-3)


def deck(record, cells):
    name = f"xintegrator_{INTEGRATOR}"
    control = [f"alterparam trim_code = {record['code']}"]
    for comp in (1, 0):
        for index, offset in enumerate(OFFSETS_V):
            control += [f"alterparam supply = {record['vdd']}",
                        f"alterparam level_first = {VREF}",
                        f"alterparam level_second = {VREF}",
                        f"alterparam comp = {comp}",
                        f"alterparam offset = {offset}",
                        "reset",
                        f"option temp = {record['temp']}",
                        f"tran 1n {read_instant(INTEGRATOR, 1) + 10e-9:.6g} 0 5n",
                        f"meas tran vout_read find v(vout) at={read_instant(INTEGRATOR, 1):.6g}",
                        f"meas tran vref_read find v(vref) at={read_instant(INTEGRATOR, 1):.6g}",
                        "let residual = vout_read - vref_read",
                        f"echo \"residual_{comp}_{index} = $&residual\" >> residuals.txt"]
    return f"""bacsint Read offset of one integrator against a bench offset at the op-amp's non-inverting input
.include {record['header']}
.include {cells}

{trim.circuit((INTEGRATOR,))}

.param offset=0
v{name}_tian {name}.{CUT} {name}.{INVERTING} dc 0
v{name}_offset {name}.{OFFSET_CUT} vref dc {{offset}}

.control
set num_threads=1
option numdgt=9
save v(vout) v(vref)
{chr(10).join(control)}
.endc
.end
"""


def transistor_points(record, folder):
    os.makedirs(folder, exist_ok=True)
    cells = probed_cells(record["netlist"], folder)
    residuals = os.path.join(folder, "residuals.txt")
    if os.path.exists(residuals):
        os.remove(residuals)
    run(deck(record, cells), "offset_points", folder, ["residuals.txt"])
    names = [f"residual_{comp}_{index}" for comp in (1, 0) for index in range(len(OFFSETS_V))]
    values = read_values(residuals, names)
    return {comp: np.array([values[f"residual_{comp}_{index}"] for index in range(len(OFFSETS_V))])
            for comp in (1, 0)}


def main(parameters, output):
    part, record = load(parameters)
    points = transistor_points(record, os.path.abspath(os.path.join("build", "model_offset_plot", record["corner"])))
    gain = small_signal_gain(part)
    sweep = np.linspace(-5e-3, 5e-3, 11)
    figure, axis = plt.subplots(figsize=(6, 4))
    for comp, colour, label, slope in ((1, "tab:blue", "compensated", gain - part.ratio),
                                       (0, "tab:red", "not compensated", 1 + gain)):
        model = [offset_output(part, part.offset_v + offset, bool(comp), gain) + part.injection_v
                 for offset in sweep]
        axis.plot(sweep * 1e3, np.array(model) * 1e3, color=colour,
                  label=f"model, {label} (slope {slope:.3f})")
        axis.plot(np.array(OFFSETS_V) * 1e3, points[comp] * 1e3, "o", color=colour,
                  label=f"extracted integrator, {label}")
    axis.set_xlabel("bench offset at the op-amp input (mV)")
    axis.set_ylabel("Read output - VREF (mV)")
    axis.set_title(f"Residual offset at {record['corner']}, code {record['code']}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, run_name([record]) + " Points: extracted integrator with its driver.",
                fontsize=5, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=100)
    for comp, label, slope in ((1, "compensated", gain - part.ratio), (0, "not compensated", 1 + gain)):
        measured = np.polyfit(OFFSETS_V, points[comp], 1)[0]
        print(f"{label}: model slope {slope:.4f}, extracted slope {measured:.4f}, "
              f"points {' '.join(f'{value * 1e3:.3f}' for value in points[comp])} mV")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m scripts.model_offset_plot PARAMETERS.json OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, ModelError) as error:
        print(f"model offset plot: {error}", file=sys.stderr)
        sys.exit(1)
