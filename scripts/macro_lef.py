#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "bacsint.spice"
LIMITS = ROOT / "signoff" / "bacsint.limits.toml"
TECHNOLOGY = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
STUB_DEPTH = 1.0
TOLERANCE = 1e-6

HEADER_KEYWORDS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE"}
MACRO_KEYWORDS = {"CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "SOURCE"}
PIN_KEYWORDS = {"SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
                "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMODEL", "ANTENNAMAXAREACAR",
                "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR", "TAPERRULE", "NETEXPR", "MUSTJOIN",
                "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "PROPERTY"}


class LefError(Exception):
    pass


@dataclass
class Layer:
    name: str
    width: float
    spacing: float
    current_density: float | None


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple | None = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read {path}: {error}") from error


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"{where}: '{word}' is no number") from None


def statement(words, count, where):
    """The words of one ';'-terminated statement of exactly count values."""
    if len(words) != count + 2 or words[-1] != ";":
        raise LefError(f"{where}: expected '{words[0]}' with {count} value(s) and ';'")
    return words[1:-1]


def read_technology(path):
    """The routing layers of a technology LEF: minimum width, largest spacing and DC current density."""
    layers = {}
    current = None
    in_table = False
    for raw in read_text(path).splitlines():
        line = raw.split("#", 1)[0].replace(";", " ; ")
        words = line.split()
        if not words:
            continue
        if current is None:
            if words[0] == "LAYER" and len(words) == 2:
                current = {"name": words[1], "type": "", "width": None, "spacing": [], "density": None}
            continue
        if words[0] == "END" and words[1:] == [current["name"]]:
            if current["type"] == "ROUTING":
                if current["width"] is None or not current["spacing"]:
                    raise LefError(f"{path}: routing layer {current['name']} has no WIDTH or SPACING")
                layers[current["name"]] = Layer(current["name"], current["width"], max(current["spacing"]),
                                                 current["density"])
            current = None
            in_table = False
            continue
        where = f"{path}, layer {current['name']}"
        if in_table:
            if words[0] == "WIDTH":
                values = [word for word in words[1:] if word != ";"]
                current["spacing"].extend(number(word, where) for word in values[1:])
            in_table = words[-1] != ";"
        elif words[0] == "TYPE":
            current["type"] = words[1]
        elif words[0] == "WIDTH" and current["width"] is None:
            current["width"] = number(statement(words, 1, where)[0], where)
        elif words[0] == "SPACING":
            current["spacing"].append(number(words[1], where))
        elif words[0] == "SPACINGTABLE":
            in_table = True
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            current["density"] = number(words[2], where)
    if not layers:
        raise LefError(f"{path} holds no routing layer")
    return layers


def read_rect(words, where):
    values = [word for word in words[1:] if word != ";"]
    if words[-1] != ";":
        raise LefError(f"{where}: RECT without ';'")
    if values[:1] == ["MASK"]:
        values = values[2:]
    if len(values) != 4:
        raise LefError(f"{where}: RECT with {len(values)} coordinates")
    x1, y1, x2, y2 = (number(value, where) for value in values)
    if x1 == x2 or y1 == y2:
        raise LefError(f"{where}: RECT of no area")
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def read_lef(path, name=None):
    """The macro of a LEF abstract, its pins and obstructions; the only macro unless name is given."""
    macros = {}
    state = "top"
    macro = pin = layer = None
    for index, raw in enumerate(read_text(path).splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path} line {index}"
        keyword = words[0]
        closes = keyword == "END"

        if state == "top":
            if keyword == "MACRO" and len(words) == 2:
                macro = Macro(words[1])
                state = "macro"
            elif closes and words[1:] == ["LIBRARY"]:
                state = "library end"
            elif keyword in HEADER_KEYWORDS and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: cannot read '{raw.strip()}'")

        elif state == "macro":
            if keyword == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise LefError(f"{where}: second PIN {words[1]}")
                pin = Pin(words[1])
                state = "pin"
            elif keyword == "OBS" and len(words) == 1:
                layer = None
                state = "obs"
            elif keyword == "SIZE":
                width, by, height = statement(words, 3, where)
                if by != "BY":
                    raise LefError(f"{where}: expected 'SIZE width BY height ;'")
                macro.size = (number(width, where), number(height, where))
                if min(macro.size) <= 0:
                    raise LefError(f"{where}: SIZE of no area")
            elif closes and words[1:] == [macro.name]:
                if macro.size is None:
                    raise LefError(f"{where}: MACRO {macro.name} has no SIZE")
                macros[macro.name] = macro
                state = "top"
            elif keyword in MACRO_KEYWORDS and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: cannot read '{raw.strip()}' in MACRO {macro.name}")

        elif state == "pin":
            if keyword == "PORT" and len(words) == 1:
                layer = None
                state = "port"
            elif keyword == "DIRECTION":
                pin.direction = " ".join(statement(words, len(words) - 2, where))
            elif keyword == "USE":
                pin.use = statement(words, 1, where)[0]
            elif closes and words[1:] == [pin.name]:
                macro.pins[pin.name] = pin
                state = "macro"
            elif keyword in PIN_KEYWORDS and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: cannot read '{raw.strip()}' in PIN {pin.name}")

        elif state in ("port", "obs"):
            if keyword == "LAYER" and len(words) >= 3 and words[-1] == ";":
                layer = words[1]
            elif keyword == "RECT":
                if layer is None:
                    raise LefError(f"{where}: RECT before any LAYER")
                shape = (layer, *read_rect(words, where))
                (pin.shapes if state == "port" else macro.obstructions).append(shape)
            elif closes and len(words) == 1:
                state = "pin" if state == "port" else "macro"
            elif state == "port" and keyword == "CLASS" and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: cannot read '{raw.strip()}' in {'PORT' if state == 'port' else 'OBS'}")

        else:
            raise LefError(f"{where}: '{raw.strip()}' after END LIBRARY")

    if state not in ("top", "library end"):
        raise LefError(f"{path} ends inside a {state.upper()} section")
    if not macros:
        raise LefError(f"{path} holds no MACRO")
    if name is None:
        if len(macros) > 1:
            raise LefError(f"{path} holds {len(macros)} macros; name one")
        return next(iter(macros.values()))
    if name not in macros:
        raise LefError(f"{path} holds no MACRO {name}")
    return macros[name]


def schematic_ports(path, cell="bacsint"):
    words = []
    collecting = False
    for line in read_text(path).splitlines():
        if collecting and line.startswith("+"):
            words.extend(line[1:].split())
            continue
        if collecting:
            break
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            words = fields[2:]
            collecting = True
    ports = [word for word in words if "=" not in word]
    if not ports:
        raise LefError(f"{path} has no subcircuit {cell} with ports")
    return ports


def supply_limit(path):
    """The specification's supply current limit in mA."""
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"cannot read {path}: {error}") from error
    for row in limits.get("spec", []):
        if row.get("name") == "supply_current":
            if row.get("unit") != "mA" or not isinstance(row.get("max"), (int, float)):
                raise LefError(f"{path}: supply_current has no maximum in mA")
            return float(row["max"])
    raise LefError(f"{path} has no supply_current row")


def narrow_side(shape):
    _, x1, y1, x2, y2 = shape
    return min(x2 - x1, y2 - y1)


def edges(shape, size):
    """Each boundary edge that the shape meets, with the shape's depth into the macro from it."""
    _, x1, y1, x2, y2 = shape
    width, height = size
    found = {}
    if x1 <= TOLERANCE:
        found["left"] = x2
    if x2 >= width - TOLERANCE:
        found["right"] = width - x1
    if y1 <= TOLERANCE:
        found["bottom"] = y2
    if y2 >= height - TOLERANCE:
        found["top"] = height - y1
    return found


def uncovered(size, rectangles):
    """Area of the macro that no rectangle covers, and one point of it."""
    width, height = size
    xs = sorted({0.0, width, *(min(max(x, 0.0), width) for r in rectangles for x in (r[0], r[2]))})
    ys = sorted({0.0, height, *(min(max(y, 0.0), height) for r in rectangles for y in (r[1], r[3]))})
    area = 0.0
    first = None
    for left, right in zip(xs, xs[1:]):
        x = (left + right) / 2
        column = [r for r in rectangles if r[0] <= x <= r[2]]
        for bottom, top in zip(ys, ys[1:]):
            y = (bottom + top) / 2
            if not any(r[1] <= y <= r[3] for r in column):
                area += (right - left) * (top - bottom)
                if first is None:
                    first = (x, y)
    return area, first


def check(macro, layers, ports, supply_ma):
    """Every fault of the abstract, one line each."""
    faults = []
    width, height = macro.size

    for name in ports:
        if name not in macro.pins:
            faults.append(f"{name}: no PIN")
    for name in macro.pins:
        if name not in ports:
            faults.append(f"{name}: PIN of no port of the schematic")

    for name, pin in macro.pins.items():
        if not pin.shapes:
            faults.append(f"{name}: PIN without a shape")
            continue
        for shape in pin.shapes:
            layer, x1, y1, x2, y2 = shape
            where = f"{name}: {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
            if layer not in layers:
                faults.append(f"{where} is on no routing layer of the kit")
                continue
            if narrow_side(shape) < layers[layer].width - TOLERANCE:
                faults.append(f"{where} is {narrow_side(shape):.3f} um wide, under the minimum "
                              f"{layers[layer].width} um")
            if x1 < -TOLERANCE or y1 < -TOLERANCE or x2 > width + TOLERANCE or y2 > height + TOLERANCE:
                faults.append(f"{where} lies outside the macro")

        on_edge = [shape for shape in pin.shapes if edges(shape, macro.size)]
        if name in SUPPLIES:
            if pin.use != SUPPLIES[name]:
                faults.append(f"{name}: USE {pin.use or 'missing'}, expected USE {SUPPLIES[name]}")
            if not on_edge:
                faults.append(f"{name}: no shape reaches the boundary")
            for shape in pin.shapes:
                layer = layers.get(shape[0])
                if layer is None:
                    continue
                if layer.current_density is None:
                    faults.append(f"{name}: the kit gives no current density for {layer.name}")
                    continue
                needed = supply_ma / layer.current_density
                if narrow_side(shape) < needed - TOLERANCE:
                    faults.append(f"{name}: {layer.name} {shape[1]:.3f} {shape[2]:.3f} is "
                                  f"{narrow_side(shape):.3f} um wide, {needed:.3f} um carry {supply_ma:g} mA")
        else:
            if not on_edge:
                faults.append(f"{name}: no shape on the boundary")
            elif max(max(edges(shape, macro.size).values()) for shape in on_edge) < STUB_DEPTH - TOLERANCE:
                faults.append(f"{name}: the boundary shape reaches less than {STUB_DEPTH} um into the macro")

    for layer in layers.values():
        cover = [shape[1:] for shape in macro.obstructions if shape[0] == layer.name]
        for pin in macro.pins.values():
            cover += [(x1 - layer.spacing, y1 - layer.spacing, x2 + layer.spacing, y2 + layer.spacing)
                      for name, x1, y1, x2, y2 in pin.shapes if name == layer.name]
        area, point = uncovered(macro.size, cover)
        if area > TOLERANCE:
            faults.append(f"{layer.name}: {area:.3f} um2 neither obstructed nor pin, "
                          f"one point at {point[0]:.3f} {point[1]:.3f}")
    return faults


def describe(shape, size):
    """Layer, edges met, width along the edge and depth into the macro of one shape."""
    layer, x1, y1, x2, y2 = shape
    found = edges(shape, size)
    if not found:
        return layer, "inside", narrow_side(shape), 0.0
    side = max(found, key=found.get)
    width = y2 - y1 if side in ("left", "right") else x2 - x1
    return layer, " ".join([side] + [edge for edge in found if edge != side]), width, found[side]


def pin_table(macro, ports, layers, supply_ma):
    lines = ["| pin | direction | use | layer | edge | at (um) | width (um) | depth (um) |",
             "|---|---|---|---|---|---|---|---|"]
    order = [name for name in ports if name in macro.pins] + [name for name in macro.pins if name not in ports]
    for name in order:
        pin = macro.pins[name]
        direction = pin.direction.lower() or "-"
        use = pin.use.lower() or "-"
        if not pin.shapes:
            lines.append(f"| {name} | {direction} | {use} | - | - | - | - | - |")
        elif name in SUPPLIES:
            layer_names = ", ".join(sorted({shape[0] for shape in pin.shapes}))
            sides = sorted({edge for shape in pin.shapes for edge in edges(shape, macro.size)})
            widths = [narrow_side(shape) for shape in pin.shapes]
            lines.append(f"| {name} | {direction} | {use} | {layer_names} | {' '.join(sides) or 'inside'} | "
                         f"{len(pin.shapes)} shapes | {min(widths):.3f} to {max(widths):.3f} | - |")
        else:
            shape = max(pin.shapes, key=lambda shape: max(edges(shape, macro.size).values(), default=-1.0))
            layer, edge, width, depth = describe(shape, macro.size)
            _, x1, y1, x2, y2 = shape
            at = f"x {(x1 + x2) / 2:.3f}" if edge.startswith(("bottom", "top")) else f"y {(y1 + y2) / 2:.3f}"
            lines.append(f"| {name} | {direction} | {use} | {layer} | {edge} | {at} | {width:.3f} | {depth:.3f} |")

    lines += ["", f"Supply shapes, each to carry {supply_ma:g} mA:", "",
              "| pin | layer | rectangle (um) | width (um) | edge | needed (um) |", "|---|---|---|---|---|---|"]
    for name in SUPPLIES:
        for shape in macro.pins.get(name, Pin(name)).shapes:
            layer, edge, _, _ = describe(shape, macro.size)
            width = narrow_side(shape)
            density = layers[layer].current_density if layer in layers else None
            needed = f"{supply_ma / density:.3f}" if density else "-"
            rectangle = " ".join(f"{value:.3f}" for value in shape[1:])
            lines.append(f"| {name} | {layer} | {rectangle} | {width:.3f} | {edge} | {needed} |")
    return "\n".join(lines)


def default_technology():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root) / TECHNOLOGY


def main(arguments):
    parser = argparse.ArgumentParser(description="Check the LEF abstract of the bacsint macro")
    parser.add_argument("lef", help="LEF abstract, build/layout/bacsint.lef")
    parser.add_argument("--macro", help="macro to check, when the file holds several")
    parser.add_argument("--technology", help="technology LEF, by default the kit's sky130_fd_sc_hd nominal one")
    parser.add_argument("--netlist", default=str(NETLIST), help="schematic whose subcircuit gives the ports")
    parser.add_argument("--cell", default="bacsint")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits holding supply_current")
    options = parser.parse_args(arguments)

    try:
        layers = read_technology(options.technology or default_technology())
        ports = schematic_ports(options.netlist, options.cell)
        supply_ma = supply_limit(options.limits)
        macro = read_lef(options.lef, options.macro)
    except LefError as error:
        print(error, file=sys.stderr)
        return 1

    print(pin_table(macro, ports, layers, supply_ma))
    faults = check(macro, layers, ports, supply_ma)
    for fault in faults:
        print(fault, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
