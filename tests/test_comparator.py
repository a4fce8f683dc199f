import os
import shutil

import pytest

from benches import comparator
from measure.waveform import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def trials(name):
    with open(case(name)) as handle:
        return comparator.parse_trials(handle.read())


def decision(name, sign):
    table = read_table(case(name), comparator.PROBES.split())
    return comparator.decision(table, VDD, sign, comparator.strobe_edges()[1][1])


def report(tmp_path, capsys, rise, fall, log="comparator_trials.log"):
    shutil.copy(case(rise), tmp_path / "decision_rise.dat")
    shutil.copy(case(fall), tmp_path / "decision_fall.dat")
    with open(case(log)) as handle:
        comparator.report(str(tmp_path), VDD, handle.read())
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# trip point
def test_trip_point_of_a_known_bisection():
    assert comparator.trip_point(trials("comparator_trials.log"), VDD) == pytest.approx(3.2e-3, abs=10e-6)


def test_trip_point_keeps_its_sign():
    assert comparator.trip_point(trials("comparator_trials_negative.log"), VDD) == pytest.approx(-7.5e-3, abs=10e-6)


def test_trip_point_is_the_same_in_any_order():
    record = trials("comparator_trials.log")
    assert comparator.trip_point(record[::-1], VDD) == comparator.trip_point(record, VDD)


def test_garbled_or_short_trial_record_fails():
    with pytest.raises(MeasurementError):
        trials("comparator_trials_garbled.log")
    with pytest.raises(MeasurementError):
        trials("comparator_trials_short.log")
    with pytest.raises(MeasurementError):
        comparator.parse_trials("")


def test_lost_hold_fails():
    with pytest.raises(MeasurementError, match="hold"):
        comparator.trip_point(trials("comparator_trials_unheld.log"), VDD)


def test_output_between_the_rails_fails():
    with pytest.raises(MeasurementError, match="between the rails"):
        comparator.trip_point(trials("comparator_trials_undecided.log"), VDD)


def test_trip_outside_the_window_fails():
    with pytest.raises(MeasurementError, match="outside"):
        comparator.trip_point(trials("comparator_trials_outside.log"), VDD)


def test_inconsistent_or_wide_bracket_fails():
    record = trials("comparator_trials.log")
    crossed = [[0.001, 1e-7, 1.8, 1.8], [0.002, 1e-7, 0.0, 0.0]] + record[2:]
    with pytest.raises(MeasurementError):
        comparator.trip_point(crossed, VDD)
    with pytest.raises(MeasurementError, match="wide"):
        comparator.trip_point(record[:8], VDD)


# decision and kickback
def test_rising_decision_of_a_known_record():
    result = decision("comparator_decision_rise.dat", +1)
    assert result["decision_s"] == pytest.approx(57.9e-9 - 55.1e-9, abs=5e-12)
    assert result["kickback_v"] == pytest.approx(5e-3, rel=0.02)
    assert result["settle_s"] == pytest.approx(1e-9 * 3.912, abs=0.06e-9)
    assert result["reset_settle_s"] == pytest.approx(0.5e-9 * 3.401, abs=0.06e-9)
    assert result["held_a"] == pytest.approx(2e-9, rel=1e-3)
    assert result["reset_a"] == pytest.approx(1e-9, rel=1e-3)


def test_falling_decision_of_a_known_record():
    result = decision("comparator_decision_fall.dat", -1)
    assert result["decision_s"] == pytest.approx(58.5e-9 - 55.1e-9, abs=5e-12)


def test_swapped_edge_fails():
    with pytest.raises(MeasurementError):
        decision("comparator_decision_rise.dat", -1)
    with pytest.raises(MeasurementError):
        decision("comparator_decision_fall.dat", +1)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "absent.dat"), comparator.PROBES.split())
    garbled = tmp_path / "garbled.dat"
    lines = open(case("comparator_decision_rise.dat")).read().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_table(str(garbled), comparator.PROBES.split())


# figures, the worst in both orders
def test_report_takes_the_slower_fall(tmp_path, capsys):
    figures = report(tmp_path, capsys, "comparator_decision_rise.dat", "comparator_decision_fall.dat")
    assert figures["decision_ns"] == pytest.approx(3.4, abs=0.005)
    assert figures["offset_mv"] == pytest.approx(3.2, abs=0.01)
    assert figures["offset_abs_mv"] == pytest.approx(3.2, abs=0.01)
    assert figures["held_na"] == pytest.approx(2.0, abs=0.01)
    assert figures["reset_na"] == pytest.approx(1.0, abs=0.01)


def test_report_takes_the_slower_rise(tmp_path, capsys):
    figures = report(tmp_path, capsys, "comparator_decision_rise_slow.dat", "comparator_decision_fall_fast.dat")
    assert figures["decision_ns"] == pytest.approx(3.6, abs=0.005)


def test_report_refuses_records_of_another_trip_point(tmp_path, capsys):
    with pytest.raises(MeasurementError, match="expected"):
        report(tmp_path, capsys, "comparator_decision_rise.dat", "comparator_decision_fall.dat",
               "comparator_trials_negative.log")


def test_report_fails_without_a_record(tmp_path):
    shutil.copy(case("comparator_decision_rise.dat"), tmp_path / "decision_rise.dat")
    with open(case("comparator_trials.log")) as handle, pytest.raises(MeasurementError):
        comparator.report(str(tmp_path), VDD, handle.read())
