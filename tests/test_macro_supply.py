import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "bacsint.tcl"


def procedures(*names):
    text = SCRIPT.read_text()
    found = []
    for name in names:
        match = re.search(rf"^proc {name} .*?^}}$", text, re.M | re.S)
        assert match, f"layout/bacsint.tcl has no proc {name}"
        found.append(match.group(0))
    return "\n".join(found)


def tcl(expression):
    script = procedures("cuts", "strap_drop") + (
        f"\nif {{[catch {{{expression}}} value]}} {{ puts stderr $value; exit 1 }}\nputs $value\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    return float(result.stdout)


def test_single_tap_in_the_middle():
    # I r L / 4 for a line fed at both ends
    assert tcl("strap_drop {50.0} 100.0 0.01 1e-3") == pytest.approx(2.5e-4)


def test_taps_add_by_superposition():
    # each of two taps at the thirds sees I r (2/9 + 1/9) L
    assert tcl("strap_drop {30.0 60.0} 90.0 0.01 1e-3") == pytest.approx(1e-3 * 0.01 * 90.0 / 3.0)


def test_via_cut_counts():
    assert tcl("cuts 14.0 0.19 0.8 1.6") == 9
    assert tcl("cuts 0.4 0.06 0.2 0.4") == 1
    assert tcl("cuts 5.9 0.06 0.2 0.4") == 14


def test_tap_off_the_strap_fails():
    with pytest.raises(RuntimeError, match="off the strap"):
        tcl("strap_drop {120.0} 100.0 0.01 1e-3")


def test_garbled_tap_fails():
    with pytest.raises(RuntimeError):
        tcl("strap_drop {vdd} 100.0 0.01 1e-3")
