import numpy as np
import pytest

from measure.readout import largest_moves, settling_errors, settling_figures
from measure.waveform import MeasurementError

SLOT = 200e-9
TAU = 20e-9


def record(levels, tau=TAU):
    """A Read bus that moves from each level to the next with one time constant from the start of each slot."""
    time = np.arange(0, SLOT * len(levels), 0.5e-9)
    vout = np.empty_like(time)
    for number, level in enumerate(levels):
        inside = (time >= number * SLOT) & (time < (number + 1) * SLOT)
        before = levels[number - 1] if number else level
        vout[inside] = level + (before - level) * np.exp(-(time[inside] - number * SLOT) / tau)
    reads = [{"start": number * SLOT, "vout": float(np.interp(number * SLOT + 150e-9, time, vout))}
             for number in range(len(levels))]
    return {"time": time, "vout": vout}, reads


def test_error_follows_the_time_constant():
    table, reads = record([0.5, 1.3, 0.5, 0.6])
    errors = settling_errors(table, reads)
    expected_rise = -0.8 * (np.exp(-150 / 20) - np.exp(-195 / 20))
    assert errors[1] == pytest.approx(expected_rise, rel=0.02)
    assert errors[2] == pytest.approx(-expected_rise, rel=0.02)
    assert errors[0] == pytest.approx(0, abs=1e-9)


def test_largest_moves_pick_each_direction_in_both_orders():
    _, reads = record([0.5, 1.3, 0.5, 0.6])
    moves = largest_moves(reads)
    assert moves["rise"][0] == 1 and moves["rise"][1] == pytest.approx(0.8, abs=1e-3)
    assert moves["fall"][0] == 2 and moves["fall"][1] == pytest.approx(-0.8, abs=1e-3)
    _, reads = record([1.3, 0.7, 0.8, 1.2, 0.5])
    moves = largest_moves(reads)
    assert moves["rise"][0] == 3 and moves["fall"][0] == 4


def test_figures_report_the_worst_and_its_sign():
    table, reads = record([0.5, 1.3, 0.9, 1.0], tau=30e-9)
    figures = settling_figures(table, reads)
    assert figures["settle_rise_mv"] < 0 < figures["settle_fall_mv"]
    assert figures["settle_mv"] == pytest.approx(abs(figures["settle_rise_mv"]))
    assert figures["settle_rise_mv"] == pytest.approx(-0.8e3 * (np.exp(-5) - np.exp(-6.5)), rel=0.02)


def test_one_way_only_or_short_record_fails():
    _, reads = record([0.5, 0.7, 0.9, 1.1])
    with pytest.raises(MeasurementError):
        largest_moves(reads)
    table, reads = record([0.5, 1.3, 0.5])
    table = {"time": table["time"][table["time"] < 500e-9], "vout": table["vout"][table["time"] < 500e-9]}
    with pytest.raises(MeasurementError):
        settling_errors(table, reads)
    with pytest.raises(MeasurementError):
        largest_moves(reads[:2])
