#!/usr/bin/env python3
import argparse
import re
import sys

import klayout.db


def spice_name(label):
    """ph_s[0] becomes ph_s0 and VDD becomes vdd, as in the gate netlist's subcircuit."""
    match = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", label)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if label in ("VDD", "VSS"):
        return label.lower()
    return label


def rename(source, target, cell_name):
    layout = klayout.db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{source} holds no cell {cell_name}")
    renamed = 0
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                name = spice_name(shape.text_string)
                if name != shape.text_string:
                    shape.text_string = name
                    renamed += 1
    if renamed == 0:
        raise ValueError(f"{cell_name} in {source} has no pin label to rename")

    # The flow draws each pin stub on the pin purpose (16) alone, which the
    # extraction does not take as metal, so every stub is drawn on metal too.
    for layer in list(layout.layer_indexes()):
        info = layout.get_info(layer)
        if info.datatype == 16 and not cell.shapes(layer).is_empty():
            drawing = layout.layer(info.layer, 20)
            cell.shapes(drawing).insert(klayout.db.Region(cell.shapes(layer)))
    layout.write(target)
    return renamed


def main(argv=None):
    parser = argparse.ArgumentParser(description="give a routed block's pins the gate netlist's names, drawn on metal")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default="csi_sequencer")
    args = parser.parse_args(argv)
    try:
        rename(args.source, args.target, args.cell)
    except (ValueError, RuntimeError) as error:
        print(f"routed_pins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
