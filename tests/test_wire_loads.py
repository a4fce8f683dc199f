import pytest

from scripts.wire_loads import WireError, include_text, top_wires

TOP = """.subckt bacsint vin vout clk vdd vss
xdriver0 clk s1_0 vdd vss driver
xleaf0 vin vout s1_0 vdd vss leaf
.ends bacsint
"""

LEAF = """.subckt leaf in out s vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 in vss 2f
C1 s vss 1f
C2 out s 0.5f
.ends
"""

DRIVER = """.subckt driver ph s vdd vss
X0 s ph vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 s vss 3f
.ends
"""

MACRO = """.subckt bacsint vin vout clk vdd vss
X0 xleaf0_out vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 vin vss 12f
C1 s1_0 vss 10f
C2 vout s1_0 0.5f
C3 vout vss
+ 40.5f
C4 clk vss 1f
.ends
"""


def test_known_loads():
    wires = top_wires(TOP, MACRO, {"leaf": LEAF, "driver": DRIVER})
    assert wires["vin"] == pytest.approx(10e-15)
    assert wires["s1_0"] == pytest.approx(10.5e-15 - 1.5e-15 - 3e-15)
    assert wires["vout"] == pytest.approx(41e-15 - 0.5e-15)
    assert "clk" not in wires and "vss" not in wires


def test_include_lines():
    text = include_text({"vin": 10e-15, "s1_0": 6e-15}, "the test")
    assert "cwire_vin vin vss 10.00f" in text.splitlines()
    assert "cwire_s1_0 s1_0 vss 6.00f" in text.splitlines()


def test_missing_leaf_or_net_fails():
    with pytest.raises(WireError):
        top_wires(TOP, MACRO, {"leaf": LEAF})
    with pytest.raises(WireError):
        top_wires(TOP, MACRO.replace("C1 s1_0 vss 10f\n", "").replace("C2 vout s1_0 0.5f\n", ""),
                  {"leaf": LEAF, "driver": DRIVER})


def test_garbled_extraction_fails():
    with pytest.raises(WireError):
        top_wires(TOP, MACRO.replace("12f", "twelve"), {"leaf": LEAF, "driver": DRIVER})
    with pytest.raises(WireError):
        top_wires(TOP, "* nothing\n", {"leaf": LEAF, "driver": DRIVER})
    with pytest.raises(WireError):
        top_wires(TOP, MACRO.replace("bacsint", "other"), {"leaf": LEAF, "driver": DRIVER})
