import pytest

from benches.wires import capacitance, load, read_wires, splice
from measure.waveform import MeasurementError

TOP = """.subckt bacsint vin vout vss
x1 vin vout vss leaf
.ends bacsint
"""


def write(tmp_path, text):
    path = tmp_path / "wires.spice"
    path.write_text(text)
    return str(path)


def test_values_and_units(tmp_path):
    loads = read_wires(write(tmp_path, "* top level\ncwire_vin vin vss 40f\ncwire_ph_s0 ph_s0 vss 0.0123p\n"))
    assert loads["vin"] == pytest.approx(40e-15)
    assert loads["ph_s0"] == pytest.approx(12.3e-15)
    assert load(loads, "vin") == pytest.approx(40e-15)


def test_project_include_names_every_integrator():
    loads = read_wires()
    for k in range(4):
        for net in (f"ph_s{k}", f"ph_p{k}", f"s1_{k}", f"s58_b_{k}", f"ib{k}"):
            assert load(loads, net) > 0
    assert load(loads, "vref") > 0


@pytest.mark.parametrize("text", ["cwire_vin vin 0 40f\n", "cwire_vin vin vss forty\n", "rwire vin vss 40f\n",
                                  "cwire_vin vin vss 40f\ncwire_vin2 vin vss 1f\n", "* nothing\n"])
def test_garbled_include_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wires(write(tmp_path, text))


def test_missing_include_and_net_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_wires(str(tmp_path / "none.spice"))
    with pytest.raises(MeasurementError):
        load({"vin": 1e-15}, "vout")
    with pytest.raises(MeasurementError):
        capacitance("4 0f", "here")


def test_splice_goes_inside_the_top():
    text = splice(TOP, "cwire_vin vin vss 40f\n")
    lines = text.splitlines()
    assert lines.index("cwire_vin vin vss 40f") == lines.index(".ends bacsint") - 1
    with pytest.raises(MeasurementError):
        splice(TOP + TOP, "cwire_vin vin vss 40f\n")
    with pytest.raises(MeasurementError):
        splice(".subckt other a\n.ends\n", "cwire_vin vin vss 40f\n")
