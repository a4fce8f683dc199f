import json
import re
import subprocess
import sys

import numpy as np

from model.integrator import (VREF, Integrator, Mismatch, ModelError, OpAmp, capacitor_sigma, gains_over_codes,
                              line_residual, offset_spread, resistor_sigma, transfer)

LEVELS = 256
FULL_SCALE = 0.2
DRAWS = 1000
SEED = 1
SPREAD_LIMIT_V = 8e-3
SPREAD_STRETCH_V = 4e-3
RI_NODES = ("vin", "rt2", "rt1", "rt0", "ri")


def load(path):
    """The part and the record that the model bench wrote for one corner."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        opamp = record["opamp"]
        part = Integrator(
            window_s=record["window_s"], cap_f=record["cap_f"], resistance_ohm=record["resistance_ohm"],
            ratio=record["ratio"], opamp=OpAmp(tuple(opamp["levels_v"]), tuple(opamp["a0"]),
                                               tuple(opamp["unity_rad_s"]), float(opamp["pole_rad_s"]),
                                               tuple(opamp["zeros_s"]), tuple(opamp["input_terms"]),
                                               float(opamp["input_span_v"])),
            node_cap_f=record["node_cap_f"], input_cap_f=record["input_cap_f"], series_levels_v=tuple(record["series_levels_v"]),
            series_ohm=tuple(record["series_ohm"]), input_levels_v=tuple(record["input_levels_v"]),
            input_shape=tuple(record["input_shape"]), injection_v=record["injection_v"],
            offset_v=record["offset_v"], noise_v_rthz=record["noise_v_rthz"],
            temperature_c=record["temperature_c"],
            resistance_by_code={int(code): value for code, value in record["resistance_by_code"].items()})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read the model parameters in {path}: {error}") from error
    return part, record


def run_name(records):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    corners = ", ".join(record["corner"] for record in records)
    return (f"Figures from the Python model, with parameters from the model bench's block runs of the extracted "
            f"integrator (signoff sim signoff/bacsint.toml model) at {corners}, commit {commit}.")


def integrator_devices(netlist_path):
    """Width and length of every res_high_po and cap_mim_m3_1 inside csi_integrator, with its first two nodes."""
    with open(netlist_path) as handle:
        text = handle.read().replace("\n+", " ")
    inside = False
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "csi_integrator"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
        if not inside or words[0][0].lower() != "x":
            continue
        model = next((word.lower() for word in words[1:] if "sky130_fd_pr__" in word.lower()), "")
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        width = sizes.get("w")
        if width is None:
            match = re.search(r"_(\d+)p(\d+)$", model)
            width = f"{match.group(1)}.{match.group(2)}" if match else None
        if ("res_high_po" in model or "cap_mim_m3_1" in model) and width and "l" in sizes:
            devices.append((model, [word.lower() for word in words[1:3]], float(width), float(sizes["l"])))
    return devices


def mismatch_of(netlist_path, code):
    """Relative sigmas of Ri at the code, C and R6/R5, from the drawn sizes and the kit's coefficients."""
    devices = integrator_devices(netlist_path)
    segments = {("rt0", "ri"): None, ("rt1", "rt0"): 0, ("rt2", "rt1"): 1, ("vin", "rt2"): 2}
    ri, r5, r6, caps, width = [], [], [], [], None
    for model, nodes, w, length in devices:
        if "cap_mim" in model:
            if set(nodes) == {"a", "b"}:
                caps.append(w * length)
            continue
        pair = tuple(nodes)
        key = pair if pair in segments else pair[::-1]
        if key in segments:
            bit = segments[key]
            if bit is None or (code >> bit) & 1:
                ri.append(length)
                width = w
        elif "r5" in nodes:
            r5.append(length)
        elif not any(node in RI_NODES or node.startswith("xop") or node == "vss" for node in nodes):
            r6.append(length)
    if not ri or len(r5) != 1 or len(r6) != 4 or not caps:
        raise ModelError(f"found {len(ri)} Ri segments, {len(r5)} R5, {len(r6)} R6 units and {len(caps)} C units")
    ratio = float(np.hypot(resistor_sigma(width, r6), resistor_sigma(width, r5)))
    return Mismatch(resistance=resistor_sigma(width, ri), cap=capacitor_sigma(caps), ratio=ratio)


def transfer_record(paths, output_csv, output_text):
    parts = [load(path) for path in paths]
    levels = VREF - FULL_SCALE * np.arange(LEVELS) / (LEVELS - 1)
    columns, lines = [], [run_name([record for _, record in parts]),
                          f"{LEVELS}-level transfer of one integrator at its 27 C trim code, Read output against "
                          "VREF - Vin, INL against the least-squares line", "",
                          "corner code gain top_V inl_mV"]
    for part, record in parts:
        output = transfer(part, levels)
        slope, _, residual = line_residual(VREF - levels, output - VREF)
        columns.append((output, residual))
        lines.append(f"{record['corner']} {record['code']} {slope:.4f} {output.max():.4f} "
                     f"{np.max(np.abs(residual)) * 1e3:.3f}")
    lines += ["", "small-signal gain at each trim code, with Ri + RSW1 + Rs of that code from the block run",
              "corner " + " ".join(f"code{code}" for code in range(8))]
    for part, record in parts:
        gains = gains_over_codes(part)
        lines.append(f"{record['corner']} " + " ".join(f"{gains[code]:.4f}" for code in sorted(gains)))
    with open(output_text, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(output_csv, "w") as handle:
        handle.write("# " + run_name([record for _, record in parts]) + "\n")
        names = [record["corner"] for _, record in parts]
        handle.write("level,vin_V," + ",".join(f"vout_{n}_V,inl_{n}_mV" for n in names) + "\n")
        for index, vin in enumerate(levels):
            values = ",".join(f"{output[index]:.6f},{residual[index] * 1e3:.4f}" for output, residual in columns)
            handle.write(f"{index},{vin:.6f},{values}\n")
    print("\n".join(lines))


def spread_record(paths, output_text):
    parts = [load(path) for path in paths]
    lines = [run_name([record for _, record in parts]),
             f"Offset spread of four integrators, {DRAWS} mismatch draws (seed {SEED}), each trimmed to one code "
             "at 27 C and held at the corner.",
             "Sigmas from the drawn sizes with the kit's Pelgrom coefficients (res_high_po 2.06 % um, cap_mim_m3_1 "
             "0.47 % um) and sigma(Vos) 1.5 mV from the op-amp budget; the injection step is taken equal in the four.",
             "The specification's limit is 8 mV (4 mV stretch).", "",
             "corner sigma_ri_pct sigma_c_pct sigma_ratio_pct median_mV p99_mV worst_mV over_8mV over_4mV "
             "uncomp_median_mV uncomp_worst_mV"]
    for part, record in parts:
        mismatch = mismatch_of(record["netlist"], record["code"])
        trim_gains = {int(code): gain for code, gain in record["trim_gains"].items()}
        result = offset_spread(part, trim_gains, mismatch, draws=DRAWS, seed=SEED)
        spread = result["spread_v"]
        uncompensated = result["spread_uncompensated_v"]
        lines.append(
            f"{record['corner']} {mismatch.resistance * 100:.3f} {mismatch.cap * 100:.3f} {mismatch.ratio * 100:.3f} "
            f"{np.median(spread) * 1e3:.3f} {np.percentile(spread, 99) * 1e3:.3f} {spread.max() * 1e3:.3f} "
            f"{int(np.sum(spread > SPREAD_LIMIT_V))} {int(np.sum(spread > SPREAD_STRETCH_V))} "
            f"{np.median(uncompensated) * 1e3:.3f} {uncompensated.max() * 1e3:.3f}")
    with open(output_text, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("transfer", "spread"):
        raise ModelError("usage: python3 -m model.records transfer|spread PARAMETERS.json ...")
    if arguments[0] == "transfer":
        transfer_record(arguments[1:], "doc/model_transfer.csv", "doc/model_transfer.txt")
    else:
        spread_record(arguments[1:], "doc/model_spread.txt")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
