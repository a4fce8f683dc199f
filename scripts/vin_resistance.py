#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

LIMIT_OHM = 4.0
NUMBER = r"[-+]?\d+(?:\.\d+)?"


class WireError(Exception):
    pass


def read_wires(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"missing wire list {path}")
    wires = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7:
            raise WireError(f"{path}:{number}: expected 7 fields, got {len(fields)}")
        name, layer = fields[:2]
        try:
            x1, y1, x2, y2, width = (float(field) for field in fields[2:])
        except ValueError:
            raise WireError(f"{path}:{number}: unparsed numbers in {line.strip()!r}") from None
        if name in wires:
            raise WireError(f"{path}:{number}: {name} listed twice")
        wires[name] = (layer, x1, y1, x2, y2, width)
    if not wires:
        raise WireError(f"{path} lists no wire")
    return wires


def sheet_resistance(tech_path, layer):
    """Ohm per square of a metal from the first extraction style of a Magic tech file."""
    tech_path = Path(tech_path)
    if not tech_path.is_file():
        raise WireError(f"missing tech file {tech_path}")
    short = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5"}.get(layer)
    if short is None:
        raise WireError(f"no sheet resistance for layer {layer}")
    pattern = re.compile(rf"^\s*resist\s+\(all{short}\)/{layer}\s+({NUMBER})\s*$")
    for line in tech_path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1)) * 1e-3
    raise WireError(f"{tech_path} gives no resistance for {layer}")


def resistances(wires, tech_path, net="vin"):
    """Resistance of the bus from the pin to each tap, in the order of the tap index."""
    for part in ("bus", "pin"):
        if f"{net}_{part}" not in wires:
            raise WireError(f"the wire list has no {net}_{part}")
    layer, x1, y1, x2, y2, width = wires[f"{net}_bus"]
    if width <= 0:
        raise WireError(f"{net}_bus has no width")
    if x1 != x2 and y1 != y2:
        raise WireError(f"{net}_bus is not straight")
    vertical = x1 == x2
    axis, low, high = (x1, min(y1, y2), max(y1, y2)) if vertical else (y1, min(x1, x2), max(x1, x2))

    def along(name):
        _, px, py, _, _, _ = wires[name]
        across, position = (px, py) if vertical else (py, px)
        if abs(across - axis) > width / 2 or not low <= position <= high:
            raise WireError(f"{name} at ({px}, {py}) lies off {net}_bus")
        return position

    pin = along(f"{net}_pin")
    taps = sorted((int(name[len(net) + 4:]), name) for name in wires if re.fullmatch(rf"{net}_tap\d+", name))
    if len(taps) < 2:
        raise WireError(f"the wire list has {len(taps)} {net} taps, two at least are needed")
    ohm_per_um = sheet_resistance(tech_path, layer) / width
    return [ohm_per_um * abs(along(name) - pin) for _, name in taps]


def printed(log_path):
    """The figures that layout/bacsint.tcl printed: each integrator's resistance and the worst difference."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise WireError(f"missing layout log {log_path}")
    pattern = re.compile(rf"vin bus {NUMBER} um wide, ((?:{NUMBER} )+)ohm from the pin .*worst difference ({NUMBER}) ohm")
    for line in log_path.read_text(errors="replace").splitlines():
        match = pattern.search(line)
        if match:
            return [float(value) for value in match.group(1).split()], float(match.group(2))
    raise WireError(f"{log_path} prints no vin estimate")


def main(argv=None):
    parser = argparse.ArgumentParser(description="vin's resistance from its pin to each integrator, from the macro's wire list")
    parser.add_argument("wires", help="bacsint_wires.txt, written by layout/bacsint.tcl")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.tech"))
    parser.add_argument("--limit", type=float, default=LIMIT_OHM, help="largest difference between integrators, ohm")
    args = parser.parse_args(argv)
    try:
        ohms = resistances(read_wires(args.wires), args.tech)
    except WireError as error:
        print(f"vin_resistance: {error}", file=sys.stderr)
        return 1
    spread = max(ohms) - min(ohms)
    for index, ohm in enumerate(ohms):
        print(f"integrator {index}: {ohm:.3f} ohm")
    print(f"worst difference {spread:.3f} ohm, limit {args.limit:g} ohm")
    return 0 if spread <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
