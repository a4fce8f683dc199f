import math

import pytest

from model.gain import integrator_gain, offset_residual, offset_uncompensated


def test_gain_without_gbw_term():
    gain = integrator_gain(200e-9, 2e-12, 25e3, 1e15)
    assert gain == pytest.approx(4.0, rel=1e-6)


def test_gbw_term_lowers_gain():
    ideal = 195e-9 / (2e-12 * 21.9e3)
    gain = integrator_gain(195e-9, 2e-12, 21.9e3, 32e6)
    expected = 195e-9 / (2e-12 * 21.9e3 + 1 / (2 * math.pi * 32e6))
    assert gain == pytest.approx(expected, rel=1e-9)
    assert gain < ideal


def test_offset_terms_have_their_sign():
    assert offset_residual(4.2, 4.0, 1e-3) == pytest.approx(0.2e-3)
    assert offset_residual(3.8, 4.0, 1e-3) == pytest.approx(-0.2e-3)
    assert offset_uncompensated(4.0, -2e-3) == pytest.approx(-10e-3)


@pytest.mark.parametrize("args", [(0, 2e-12, 1e3, 1e6), (1e-7, -1, 1e3, 1e6), (1e-7, 2e-12, 1e3, 0)])
def test_bad_arguments_fail(args):
    with pytest.raises(ValueError):
        integrator_gain(*args)
