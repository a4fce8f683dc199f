import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "routed_pins.py"
spec = importlib.util.spec_from_file_location("routed_pins", SCRIPT)
routed_pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(routed_pins)


def test_names_follow_the_gate_netlist():
    assert routed_pins.spice_name("ph_s[0]") == "ph_s0"
    assert routed_pins.spice_name("ph_p[3]") == "ph_p3"
    assert routed_pins.spice_name("VDD") == "vdd"
    assert routed_pins.spice_name("clk") == "clk"


def block(path, labels):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("csi_sequencer")
    pin = layout.layer(69, 16)
    text = layout.layer(69, 5)
    for i, label in enumerate(labels):
        cell.shapes(pin).insert(klayout.db.Box(1000 * i, 0, 1000 * i + 140, 480))
        cell.shapes(text).insert(klayout.db.Text(label, 1000 * i + 70, 240))
    layout.write(str(path))


def test_pins_are_renamed_and_drawn_on_metal(tmp_path):
    block(tmp_path / "routed.gds", ["ph_s[0]", "VSS", "clk"])
    assert routed_pins.rename(str(tmp_path / "routed.gds"), str(tmp_path / "out.gds"), "csi_sequencer") == 2
    layout = klayout.db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    cell = layout.cell("csi_sequencer")
    names = sorted(shape.text_string for shape in cell.shapes(layout.find_layer(69, 5)).each())
    assert names == ["clk", "ph_s0", "vss"]
    assert cell.shapes(layout.find_layer(69, 20)).size() == 3


def test_a_block_without_pins_fails(tmp_path):
    block(tmp_path / "routed.gds", ["clk"])
    with pytest.raises(ValueError):
        routed_pins.rename(str(tmp_path / "routed.gds"), str(tmp_path / "out.gds"), "csi_sequencer")
    with pytest.raises(ValueError):
        routed_pins.rename(str(tmp_path / "routed.gds"), str(tmp_path / "out.gds"), "other")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds"), str(tmp_path / "out.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
