import os

import pytest

from benches import trim_range
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def extracted():
    with open(os.path.join(CASES, "extracted_mim.spice")) as handle:
        return handle.read()


def capacitor(text, name):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[3])
    raise AssertionError(f"no {name}")


def test_silicon_capacitance_takes_the_count_off_each_pair():
    text, removed = trim_range.silicon_capacitance(extracted())
    assert removed["a b"] == pytest.approx(87.8e-15, rel=1e-6)
    assert removed["xop_n1 xop_zero"] == pytest.approx(46.14e-15, rel=1e-3)
    assert capacitor(text, "Cw0") == pytest.approx(25.42e-15, rel=1e-3)
    assert capacitor(text, "Cw1") == pytest.approx(3.86e-15, rel=1e-2)
    assert capacitor(text, "Cw2") == pytest.approx(3e-15)
    assert capacitor(text, "C9") == pytest.approx(1e-14)


def test_silicon_capacitance_refuses_a_schematic():
    schematic = "\n".join(line for line in extracted().splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasurementError):
        trim_range.silicon_capacitance(schematic)


def test_silicon_capacitance_refuses_bad_capacitors():
    with pytest.raises(MeasurementError):
        trim_range.silicon_capacitance(extracted().replace("Cw0 a b 1.1322e-13", "Cw0 a b 5e-14"))
    with pytest.raises(MeasurementError):
        trim_range.silicon_capacitance(extracted().replace("Cw0 a b 1.1322e-13", "Cw0 a b 113.22fF"))
    with pytest.raises(MeasurementError):
        trim_range.silicon_capacitance(extracted().replace("Cw2 x vss", "Cw2 b a"))
    with pytest.raises(MeasurementError):
        trim_range.silicon_capacitance(extracted().replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"))


def test_code_for_nominal_interpolates_the_inverse_gain():
    assert trim_range.code_for_nominal({0: 5.4298, 7: 2.9476}) == pytest.approx(2.97, abs=0.01)
    assert trim_range.code_for_nominal({0: 8.0, 7: 1.0}) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        trim_range.code_for_nominal({0: 2.9476, 7: 5.4298})
