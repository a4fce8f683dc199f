import csv
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
TABLE_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gmid")
WIDTH_UM = 5.0
VDS_VALUES = (0.2, 0.9)
VGS_STEP = 0.01
VGS_MAX = 1.8

# pfet_01v8_lvt has no bin under 0.35 um
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0)),
    "sky130_fd_pr__pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0)),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}
QUANTITIES = ("id", "gm", "gds", "cgg")
COLUMNS = ("vgs", "vds", "id", "gm", "gds", "cgg")


class TableError(ValueError):
    pass


def table_path(device, length_um, folder=TABLE_DIR):
    return os.path.join(folder, f"{device}_l{length_um:g}.csv")


def write_deck(path, data_file):
    lines = ["gm/id characterization", f".lib {KIT_LIB} tt", ".option temp=27", "vg g 0 0"]
    instances = []
    index = 0
    for device, (kind, lengths) in DEVICES.items():
        for length in lengths:
            for vds in VDS_VALUES:
                name = f"x{index}"
                drain = f"d{index}"
                area = WIDTH_UM * 0.29
                perimeter = 2 * (WIDTH_UM + 0.29)
                # pmos sits at source 0 with negative gate and drain, so one sweep serves both
                gate, sign = ("g", 1) if kind == "n" else ("gneg", -1)
                lines.append(f"vd{index} {drain} 0 {sign * vds}")
                lines.append(
                    f"{name} {drain} {gate} 0 0 {device} w={WIDTH_UM} l={length} "
                    f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
                )
                instances.append((name, device, length, vds))
                index += 1
    lines.append("egate gneg 0 g 0 -1")
    vectors = []
    for name, device, _, _ in instances:
        for quantity in QUANTITIES:
            vectors.append(f"@m.{name}.m{device}[{quantity}]")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vg 0 {VGS_MAX} {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return instances


def split_tables(data_file, instances, folder=TABLE_DIR):
    raw = np.loadtxt(data_file, skiprows=1)
    vgs = raw[:, 0]
    os.makedirs(folder, exist_ok=True)
    tables = {}
    for position, (_, device, length, vds) in enumerate(instances):
        block = raw[:, 1 + position * len(QUANTITIES): 1 + (position + 1) * len(QUANTITIES)]
        rows = tables.setdefault((device, length), [])
        for k in range(len(vgs)):
            rows.append((vgs[k], vds, *np.abs(block[k])))
    for (device, length), rows in tables.items():
        with open(table_path(device, length, folder), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.6e}" for value in row])
    return sorted(tables)


def build_tables(folder=TABLE_DIR):
    os.makedirs(folder, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        deck = os.path.join(work, "gmid.spice")
        data = os.path.join(work, "gmid.dat")
        instances = write_deck(deck, data)
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(data):
            raise RuntimeError("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        return split_tables(data, instances, folder)


def read_table(path):
    if not os.path.exists(path):
        raise FileNotFoundError(f"no gm/id table at {path}; run python3 -m model.gmid")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header must be {','.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields")
            try:
                rows.append([float(field) for field in row])
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise TableError(f"{path}: too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def _branch(table, vds):
    available = np.unique(table["vds"])
    chosen = available[np.argmin(np.abs(available - vds))]
    if abs(chosen - vds) > 1e-6:
        raise TableError(f"no sweep at vds = {vds} V (have {', '.join(f'{v:g}' for v in available)})")
    mask = table["vds"] == chosen
    order = np.argsort(table["vgs"][mask])
    branch = {name: values[mask][order] for name, values in table.items()}
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = branch["gm"] / branch["id"]
    # walk down from the strongest bias and keep each new gm/id maximum, which drops the
    # leakage and binning bumps that some pfet bins show in weak inversion
    finite = np.isfinite(gm_id)
    descending = np.flatnonzero(finite)[::-1]
    keep = []
    best = -np.inf
    for k in descending:
        if gm_id[k] > best:
            keep.append(k)
            best = gm_id[k]
    keep = np.array(keep[::-1], dtype=int)
    if len(keep) < 2:
        raise TableError("too few usable points in the sweep")
    branch = {name: values[keep] for name, values in branch.items()}
    branch["gm_id"] = gm_id[keep]
    return branch


def _interpolate(table, gm_id, values, vds, logarithmic=True):
    branch = _branch(table, vds)
    x = branch["gm_id"][::-1]
    y = values(branch)[::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise TableError(f"gm/id = {gm_id} outside the table ({x[0]:.3g} to {x[-1]:.3g})")
    # density, gain and ft span decades across the sweep, so they are interpolated in log
    if logarithmic:
        if np.any(y <= 0):
            raise TableError("non-positive value where a positive one is needed")
        return float(np.exp(np.interp(gm_id, x, np.log(y))))
    return float(np.interp(gm_id, x, y))


def current_density(table, gm_id, vds, width_um=WIDTH_UM):
    """Drain current per um of width (A/um) at a given gm/id."""
    return _interpolate(table, gm_id, lambda b: b["id"] / width_um, vds)


def intrinsic_gain(table, gm_id, vds):
    return _interpolate(table, gm_id, lambda b: b["gm"] / b["gds"], vds)


def transit_frequency(table, gm_id, vds):
    return _interpolate(table, gm_id, lambda b: b["gm"] / (2 * math.pi * b["cgg"]), vds)


def gate_voltage(table, gm_id, vds):
    return _interpolate(table, gm_id, lambda b: b["vgs"], vds, logarithmic=False)


def load(device, length_um, folder=TABLE_DIR):
    return read_table(table_path(device, length_um, folder))


def main():
    built = build_tables()
    for device, length in built:
        table = load(device, length)
        summary = []
        for gm_id in (8, 12, 16):
            try:
                density = current_density(table, gm_id, 0.9)
                gain = intrinsic_gain(table, gm_id, 0.9)
                ft = transit_frequency(table, gm_id, 0.9)
                summary.append(f"gm/id {gm_id}: {density * 1e6:.3g} uA/um, gm/gds {gain:.3g}, ft {ft / 1e9:.3g} GHz")
            except TableError as error:
                summary.append(f"gm/id {gm_id}: {error}")
        print(f"{device} l={length:g}: " + "; ".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
