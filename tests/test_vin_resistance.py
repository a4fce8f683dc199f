import os
from pathlib import Path

import pytest

from scripts.vin_resistance import WireError, main, printed, read_wires, resistances, sheet_resistance

CASES = Path(__file__).resolve().parent / "cases"
BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"
TECH = CASES / "vin_tech.txt"
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def test_known_bus():
    ohms = resistances(read_wires(CASES / "vin_wires.txt"), TECH)
    # 0.047 ohm a square on a 1 um bus: 200 um and 100 um from the pin
    assert ohms == pytest.approx([9.4, 4.7])


def test_taps_in_either_order(tmp_path):
    lines = (CASES / "vin_wires.txt").read_text().splitlines()
    swapped = [lines[0], lines[2].replace("vin_tap1", "vin_tap0"), lines[1].replace("vin_tap0", "vin_tap1")] + lines[3:]
    path = tmp_path / "wires.txt"
    path.write_text("\n".join(swapped) + "\n")
    ohms = resistances(read_wires(path), TECH)
    assert ohms == pytest.approx([4.7, 9.4])
    assert max(ohms) - min(ohms) == pytest.approx(4.7)


def test_limit_passes_a_wide_bus_and_fails_a_narrow_one(tmp_path, capsys):
    assert main([str(CASES / "vin_wires.txt"), "--tech", str(TECH)]) == 1
    wide = (CASES / "vin_wires.txt").read_text().replace("200.000  1.00", "200.000  2.00")
    path = tmp_path / "wide.txt"
    path.write_text(wide)
    assert main([str(path), "--tech", str(TECH)]) == 0
    assert "worst difference 2.350 ohm" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("vin_wires_off_bus.txt", "off vin_bus"),
    ("vin_wires_garbled.txt", "unparsed"),
])
def test_bad_wire_lists_fail(case, message):
    with pytest.raises(WireError, match=message):
        resistances(read_wires(CASES / case), TECH)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(WireError, match="missing wire list"):
        read_wires(tmp_path / "none.txt")
    only_vout = tmp_path / "vout.txt"
    only_vout.write_text((CASES / "vin_wires.txt").read_text().splitlines()[-1] + "\n")
    with pytest.raises(WireError, match="no vin_bus"):
        resistances(read_wires(only_vout), TECH)
    with pytest.raises(WireError, match="missing tech"):
        sheet_resistance(tmp_path / "none.tech", "metal4")
    no_metal4 = tmp_path / "no_metal4.tech"
    no_metal4.write_text(" resist (allm3)/metal3 47\n")
    with pytest.raises(WireError, match="no resistance for metal4"):
        sheet_resistance(no_metal4, "metal4")
    assert main([str(tmp_path / "none.txt"), "--tech", str(TECH)]) == 1
    silent_log = tmp_path / "bacsint.log"
    silent_log.write_text("vdd strap 14.0 um wide, 1.27 ohm end to end\n")
    with pytest.raises(WireError, match="prints no vin estimate"):
        printed(silent_log)


def test_macro_estimate_agrees_with_its_wire_list():
    wires = BUILD / "bacsint_wires.txt"
    log = BUILD / "bacsint.log"
    assert wires.is_file() and log.is_file(), "run make macro first"
    assert KIT_TECH.is_file(), f"no Magic tech file at {KIT_TECH}"
    ohms = resistances(read_wires(wires), KIT_TECH)
    logged, spread = printed(log)
    assert len(ohms) == 4
    assert ohms == pytest.approx(logged, abs=0.01)
    assert max(ohms) - min(ohms) == pytest.approx(spread, abs=0.01)
    assert spread <= 4.0
