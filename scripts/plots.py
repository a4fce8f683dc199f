import argparse
import csv
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from PIL import Image

NETLIST = "extracted integrator"
VREF = 0.5
STABILITY_CASES = ["precharge", "sample_0.5", "sample_0.9", "sample_1.3", "read_0.5", "read_0.9", "read_1.3"]
OFFSET_LIMIT_MV = 8
FIGURE_SIZE = (8, 5)
DPI = 100
SIZE_LIMIT_BYTES = 100_000


class InputError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error


def numbers(fields, path, number):
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise InputError(f"{path} line {number}: {error}") from error
    if not all(np.isfinite(values)):
        raise InputError(f"{path} line {number}: a value is not finite")
    return values


def read_values(path):
    lines = read_lines(path)
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path} does not begin with the header row,where,value,unit,netlist")

    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected 5")
        row, where, value = fields[:3]
        if not where.split():
            raise InputError(f"{path} line {number}: no corner")
        rows.append({"row": row, "corner": where.split()[0], "value": numbers([value], path, number)[0]})
    if not rows:
        raise InputError(f"{path} holds no figures")
    return rows


def corners_of(values):
    corners = []
    for entry in values:
        if entry["corner"] not in corners:
            corners.append(entry["corner"])
    return corners


def figures(values, row, corner):
    found = [entry["value"] for entry in values if entry["row"] == row and entry["corner"] == corner]
    if not found:
        raise InputError(f"values.csv has no {row} figure at {corner}")
    return found


def read_table(path, columns):
    lines = read_lines(path)
    if len(lines) < 3:
        raise InputError(f"{path} holds fewer than two rows of data")
    if lines[0].split() != columns:
        raise InputError(f"{path} has columns {lines[0].split()}, expected {columns}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        rows.append(numbers(fields, path, number))
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise InputError(f"{path}: the first column does not rise")
    return {name: table[:, column] for column, name in enumerate(columns)}


def read_report(path, title_pattern, columns, count=None):
    lines = read_lines(path)
    if len(lines) < 2:
        raise InputError(f"{path} is empty or truncated")
    title = re.match(title_pattern, lines[0])
    if not title:
        raise InputError(f"{path} line 1 does not read as expected: {lines[0]!r}")
    if lines[1].split() != columns:
        raise InputError(f"{path} has columns {lines[1].split()}, expected {columns}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(columns):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        rows.append(numbers(fields, path, number))
    if count is not None and len(rows) != count:
        raise InputError(f"{path} holds {len(rows)} rows, expected {count}")
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(len(rows))):
        raise InputError(f"{path}: the rows are not numbered 0 to {len(rows) - 1}")
    return title, {name: table[:, column] for column, name in enumerate(columns)}


def bench_folder(spec, bench, corner, suffix=""):
    folder = os.path.join(spec, bench)
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise InputError(f"cannot list {folder}: {error.strerror}") from error
    found = [name for name in names if re.fullmatch(re.escape(corner) + suffix, name)]
    if not found:
        raise InputError(f"{folder} holds no run of corner {corner}")
    return [os.path.join(folder, name) for name in found]


def check_size(path):
    size = os.path.getsize(path)
    if size > SIZE_LIMIT_BYTES:
        raise InputError(f"{path} is {size} bytes, above {SIZE_LIMIT_BYTES}")


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 64-colour palette keeps each plot well under the size limit
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    check_size(path)
    print(f"wrote {path}")


def load_transfer(spec, values, corners):
    levels = {}
    for corner in corners:
        path = os.path.join(bench_folder(spec, "inl", corner)[0], "inl.txt")
        title, table = read_report(path, r"trim code (\d+), gain at 27 C and 1\.8 V ([\d.]+)$",
                                   ["level", "vin_V", "vout_V", "residual_mV"])
        worst = np.max(np.abs(table["residual_mV"]))
        recorded = figures(values, "inl", corner)[0]
        if abs(worst - recorded) > 0.01:
            raise InputError(f"{path}: worst residual {worst:.3f} mV, but values.csv gives {recorded} mV")
        levels[corner] = (int(title.group(1)), table, recorded)
    return levels


def plot_transfer(levels, run, out):
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, (code, table, recorded) in levels.items():
        transfer.plot((VREF - table["vin_V"]) * 1e3, table["vout_V"], "o-", markersize=3,
                      label=f"{corner}, code {code}")
        inl.plot(table["level"], table["residual_mV"], "o-", markersize=3, label=f"{corner}, {recorded:.2f} mV")
    transfer.set_xlabel("VREF - vin (mV)")
    transfer.set_ylabel("Read output, 150 ns into Read (V)")
    transfer.set_title("Transfer")
    inl.set_xlabel("level")
    inl.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    inl.set_ylabel("residual from least-squares line (mV)")
    inl.set_title("INL (limit 4 mV)")
    for axes in (transfer, inl):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"One integrator, 16 levels, {NETLIST}, {run}", fontsize=10)
    save(figure, os.path.join(out, "transfer_inl.png"))


def load_offset(spec, values, corners):
    spreads = {}
    for corner in corners:
        recorded = figures(values, "offset_spread", corner)
        folders = bench_folder(spec, "offset", corner, r"_sample_\d+")
        samples = sorted(int(folder.rsplit("_", 1)[1]) for folder in folders)
        if samples != list(range(1, len(recorded) + 1)):
            raise InputError(f"offset runs at {corner} are samples {samples}, "
                             f"but values.csv holds {len(recorded)} offset_spread figures")

        compensated, uncompensated = [], []
        for sample, expected in zip(samples, recorded):
            path = os.path.join(spec, "offset", f"{corner}_sample_{sample}", "offsets.txt")
            _, table = read_report(path, r"trim code (\d+), gains at 27 C and 1\.8 V:",
                                   ["integrator", "compensated_mV", "uncompensated_mV"], count=4)
            spread = np.ptp(table["compensated_mV"])
            if abs(spread - expected) > 0.005:
                raise InputError(f"{path}: compensated spread {spread:.3f} mV, but values.csv gives {expected} mV")
            compensated.append(spread)
            uncompensated.append(np.ptp(table["uncompensated_mV"]))
        spreads[corner] = (samples, compensated, uncompensated)
    return spreads


def plot_offset(spreads, run, out):
    figure, axes = plt.subplots(1, len(spreads), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    for plot, (corner, (samples, compensated, uncompensated)) in zip(axes[0], spreads.items()):
        plot.semilogy(samples, uncompensated, "s", label="uncompensated")
        plot.semilogy(samples, compensated, "o", label="compensated")
        plot.axhline(OFFSET_LIMIT_MV, color="gray", linestyle="--", linewidth=1, label="limit")
        plot.set_title(corner)
        plot.set_xlabel("seed")
        plot.set_xticks(samples)
        plot.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("offset spread among four integrators (mV)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"Offset spread after the 27 C trim, same seeds, {NETLIST}s, {run}", fontsize=10)
    save(figure, os.path.join(out, "offset_spread.png"))


def load_noise(spec, values, corners):
    records = {}
    for corner in corners:
        folders = bench_folder(spec, "noise", corner, r"(_temp_[-\d.]+)?")
        if len(folders) != 1:
            raise InputError(f"noise bench holds {len(folders)} runs at {corner}, expected one")
        records[corner] = [read_table(os.path.join(folders[0], name), ["frequency", "onoise_spectrum"])
                           for name in ("precharge_noise.dat", "sample_noise.dat")]
        for record, name in zip(records[corner], ("precharge_noise.dat", "sample_noise.dat")):
            if np.any(record["onoise_spectrum"] <= 0):
                raise InputError(f"{os.path.join(folders[0], name)} holds a density that is not positive")
        records[corner].append(figures(values, "noise", corner)[0])
    return records


def plot_noise(records, run, out):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for corner, (*record, total) in records.items():
        for plot, table in zip(axes, record):
            plot.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, label=f"{corner}, total {total:.0f} uV")
    for plot, phase in zip(axes, ("Precharge", "Sample, before the 195 ns window")):
        plot.set_title(phase)
        plot.set_xlabel("frequency (Hz)")
        plot.grid(True, which="both", alpha=0.3)
        plot.legend(fontsize=8)
    axes[0].set_ylabel("noise density across C (nV/rtHz)")
    figure.suptitle(f"Noise at 105 C, .noise estimate, {NETLIST}, {run}", fontsize=10)
    save(figure, os.path.join(out, "noise.png"))


def load_loop_gain(spec, values, corner):
    folder = bench_folder(spec, "stability", corner)[0]
    worst = min(figures(values, "phase_margin", corner))
    cases = {}
    for case in STABILITY_CASES:
        path = os.path.join(folder, case, "loop.dat")
        table = read_table(path, ["frequency", "loop_re", "loop_im"])
        gain = table["loop_re"] + 1j * table["loop_im"]
        if np.any(gain == 0):
            raise InputError(f"{path} holds a loop gain of zero")
        cases[case] = (table["frequency"], gain)
    return worst, cases


def plot_loop_gain(corner, worst, cases, run, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for case, (frequency, gain) in cases.items():
        angle = np.degrees(np.unwrap(np.angle(gain)))
        angle -= 360 * np.round(angle[0] / 360)
        label = case.replace("_", " at ") + (" V" if "_" in case else "")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, angle)
    magnitude.axhline(0, color="gray", linewidth=1)
    phase.axhline(-180, color="gray", linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for plot in (magnitude, phase):
        plot.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Loop gain at {corner}, worst phase margin {worst:.1f} deg, {NETLIST}, {run}", fontsize=10)
    save(figure, os.path.join(out, f"loop_gain_{corner}.png"))


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a signoff run folder.")
    parser.add_argument("folder", help="run folder holding spec/values.csv, e.g. build/signoff/bacsint")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of commit 7e80c50"')
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if not options.run.strip():
        raise InputError("the run name is empty")
    if not os.path.isdir(options.out):
        raise InputError(f"{options.out} is not a folder")

    spec = os.path.join(options.folder, "spec")
    values = read_values(os.path.join(spec, "values.csv"))
    corners = corners_of(values)

    levels = load_transfer(spec, values, corners)
    spreads = load_offset(spec, values, corners)
    records = load_noise(spec, values, corners)
    loops = {corner: load_loop_gain(spec, values, corner) for corner in corners}

    plot_transfer(levels, options.run, options.out)
    plot_offset(spreads, options.run, options.out)
    plot_noise(records, options.run, options.out)
    for corner, (worst, cases) in loops.items():
        plot_loop_gain(corner, worst, cases, options.run, options.out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
