import subprocess
import sys
from pathlib import Path

import pytest

from scripts.macro_lef import (LIMITS, LefError, Pin, check, default_technology, main, read_lef,
                               read_technology, supply_limit)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MACRO_LEF = ROOT / "build" / "layout" / "bacsint.lef"
PORTS = ["a", "b", "vdd", "vss"]


@pytest.fixture(scope="module")
def layers():
    return read_technology(default_technology())


def faults(name, layers, supply_ma=2.0):
    return check(read_lef(CASES / f"lef_{name}.lef"), layers, PORTS, supply_ma)


def test_kit_layers(layers):
    assert sorted(layers) == ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert layers["met2"].width == pytest.approx(0.14)
    assert layers["met5"].width == pytest.approx(1.6)
    assert layers["met3"].spacing == pytest.approx(0.4)
    assert layers["met4"].current_density == pytest.approx(6.8)
    assert layers["met5"].current_density == pytest.approx(10.17)


def test_supply_limit_is_the_specification_row():
    assert supply_limit(LIMITS) == pytest.approx(2.0)


def test_small_macro_is_read():
    macro = read_lef(CASES / "lef_small.lef")
    assert macro.name == "block"
    assert macro.size == (100.0, 80.0)
    assert list(macro.pins) == PORTS
    assert macro.pins["b"].shapes == [("met3", 0.0, 40.0, 1.0, 40.4)]
    assert macro.pins["vdd"].use == "POWER"
    assert macro.pins["vss"].use == "GROUND"
    assert len(macro.pins["vss"].shapes) == 2
    assert {shape[0] for shape in macro.obstructions} == {"li1", "met1", "met2", "met3", "met4", "met5"}


def test_small_macro_passes(layers):
    assert faults("small", layers) == []


@pytest.mark.parametrize("name, expected", [
    ("off_edge", "b: no shape on the boundary"),
    ("narrow", "a: met2 10.000 0.000 10.100 1.000 is 0.100 um wide, under the minimum 0.14 um"),
    ("power_off_edge", "vss: no shape reaches the boundary"),
    ("power_no_use", "vss: USE missing, expected USE GROUND"),
    ("no_pin", "b: no PIN"),
])
def test_each_bad_case_fails_for_its_reason(layers, name, expected):
    assert faults(name, layers) == [expected]


def test_open_metal5_fails_with_its_area(layers):
    # 100 x 80 um less both 2 um rails, each widened by the 1.6 um spacing
    (fault,) = faults("metal5_open", layers)
    assert fault.startswith("met5: 7280.000 um2 neither obstructed nor pin")


def test_supply_width_scales_with_current(layers):
    # 2 um of met4 carries 13.6 mA at the kit's 6.8 mA/um, and 2 um of met5 carries 20.3 mA
    assert faults("small", layers, supply_ma=13.6) == []
    narrow = faults("small", layers, supply_ma=14.0)
    assert len(narrow) == 2
    assert all("met4" in fault and "2.059 um carry 14 mA" in fault for fault in narrow)
    assert len(faults("small", layers, supply_ma=20.0)) == 2
    assert len(faults("small", layers, supply_ma=20.5)) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_deepest_boundary_shape_counts_in_either_order(layers, order):
    shapes = [("met2", 10.0, 0.0, 10.28, 0.5), ("met2", 20.0, 0.0, 20.28, 1.0)][::order]
    macro = read_lef(CASES / "lef_small.lef")
    macro.pins["a"] = Pin("a", "INPUT", "SIGNAL", shapes)
    found = check(macro, layers, PORTS, 2.0)
    assert not any("reaches less" in fault for fault in found)
    macro.pins["a"] = Pin("a", "INPUT", "SIGNAL", [("met2", 10.0, 0.0, 10.28, 0.5)])
    assert "a: the boundary shape reaches less than 1.0 um into the macro" in check(macro, layers, PORTS, 2.0)


def test_pin_off_the_kit_layers_fails(layers):
    macro = read_lef(CASES / "lef_small.lef")
    macro.pins["b"].shapes = [("met9", 0.0, 40.0, 1.0, 40.4)]
    assert "b: met9 0.000 40.000 1.000 40.400 is on no routing layer of the kit" in check(macro, layers, PORTS, 2.0)


@pytest.mark.parametrize("name, message", [
    ("garbled", "line 23: '1.O00' is no number"),
    ("no_macro", "holds no MACRO"),
    ("no_size", "MACRO block has no SIZE"),
])
def test_unreadable_abstract_fails(name, message):
    with pytest.raises(LefError, match=message):
        read_lef(CASES / f"lef_{name}.lef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="cannot read"):
        read_lef(tmp_path / "absent.lef")


def test_truncated_abstract_fails(tmp_path):
    text = (CASES / "lef_small.lef").read_text()
    cut = tmp_path / "cut.lef"
    cut.write_text(text[:text.index("  END vdd")])
    with pytest.raises(LefError, match="ends inside a PIN section"):
        read_lef(cut)


def test_missing_technology_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LefError, match="PDK_ROOT"):
        default_technology()


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "scripts.macro_lef", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line_passes_and_fails():
    small = ["--netlist", CASES / "lef_small.spice", "--cell", "block"]
    good = run(CASES / "lef_small.lef", *small)
    assert good.returncode == 0, good.stderr
    assert "| b | output | analog | met3 | left | y 40.200 | 0.400 | 1.000 |" in good.stdout
    bad = run(CASES / "lef_off_edge.lef", *small)
    assert bad.returncode == 1
    assert bad.stderr.strip().splitlines() == ["b: no shape on the boundary"]
    garbled = run(CASES / "lef_garbled.lef", *small)
    assert garbled.returncode == 1
    assert "is no number" in garbled.stderr


def test_macro_abstract():
    assert MACRO_LEF.is_file(), "build/layout/bacsint.lef is missing: run make macro"
    result = run(MACRO_LEF)
    assert result.returncode == 0, result.stderr
    rows = [line.split("|")[1].strip() for line in result.stdout.splitlines() if line.startswith("| ")]
    assert rows[1:22] == ["vin", "vref", "vout", "iref", "clk", "rst_n", "comp_en"] + [
        f"trim{k}_{bit}" for k in range(4) for bit in range(3)] + ["vdd", "vss"]
