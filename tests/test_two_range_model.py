import math

import pytest

from model.integrator import Integrator, OpAmp, read_output, small_signal_gain
from model.ranges import COARSE, FINE, fine_input, staircase, two_range_read

IDEAL = OpAmp((0.5, 1.3), (1e9, 1e9), (1e15, 1e15))


def part():
    return Integrator(window_s=195e-9, cap_f=2e-12, resistance_ohm=24.375e3, ratio=4.0, opamp=IDEAL)


def test_fine_input_is_sixteen_times_and_clipped():
    assert fine_input(0.49) == pytest.approx(0.34)
    assert fine_input(0.45) == 0.0


def test_range_switches_at_the_threshold():
    integrator = part()
    gain = small_signal_gain(integrator)
    assert gain == pytest.approx(4.0, rel=1e-4)
    chosen, value = two_range_read(integrator, 0.489, fine_input(0.489), gain=gain)
    assert chosen == FINE and value == pytest.approx(0.5 + 4 * 16 * 0.011, abs=1e-4)
    chosen, value = two_range_read(integrator, 0.487, fine_input(0.487), gain=gain)
    assert chosen == COARSE and value == pytest.approx(0.5 + 4 * 0.013, abs=1e-4)
    chosen, _ = two_range_read(integrator, 0.3, 0.0, gain=gain)
    assert chosen == COARSE


def test_comparator_offset_moves_the_switch_point_only():
    integrator = part()
    near = 0.5 - 0.0115
    assert two_range_read(integrator, near, fine_input(near))[0] == FINE
    assert two_range_read(integrator, near, fine_input(near), comparator_offset_v=-0.03)[0] == COARSE


def test_overload_residue_lands_on_the_first_fine_read_after_a_coarse_one():
    integrator = part()
    reads = [{"integrator": k % 4, "vref": 0.5, "vin": 0.5 - level, "vin_f": fine_input(0.5 - level)}
             for k, level in enumerate([0.002, 0.1, 0.004, 0.006, 0.008])]
    found = staircase(integrator, reads)
    assert [chosen for chosen, _ in found] == [FINE, COARSE, FINE, FINE, FINE]
    assert found[4][1] == pytest.approx(read_output(integrator, reads[4]["vin_f"]), abs=1e-9)
    residue = two_range_read(integrator, 0.492, fine_input(0.492), overload_residue_v=3e-3, overloaded=True)
    plain = two_range_read(integrator, 0.492, fine_input(0.492), overload_residue_v=3e-3)
    assert residue[1] - plain[1] == pytest.approx(3e-3)
