import numpy as np
import pytest

from measure.gaps import precharge_gaps
from measure.loop import phase_margin, tian_loop_gain
from measure.noise import check_operating_point, combine, integrated_rms
from measure.readout import check_spacing, ideal_errors, line_fit, read_outputs, spread, supply_current, worst
from measure.waveform import MeasurementError, crossings, mean_between, read_table


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def pulse(time, start, stop, vdd=1.8, edge=0.5e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return vdd * (rise - fall)


def test_table_reads_columns(tmp_path):
    path = write_table(tmp_path / "t.dat", ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    table = read_table(path, ["v(a)"])
    assert list(table["v(a)"]) == [1, 2, 3]


def test_table_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat")
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 x\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    good = write_table(tmp_path / "g.dat", ["time", "v(a)"], [[0, 1], [1, 2]])
    with pytest.raises(MeasurementError):
        read_table(good, ["v(b)"])


def test_crossings_direction_and_place():
    time = np.linspace(0, 10, 1001)
    values = np.where(time < 5, time, 10 - time)
    assert crossings(time, values, 2.0, +1) == pytest.approx([2.0])
    assert crossings(time, values, 2.0, -1) == pytest.approx([8.0])


def test_mean_between_is_a_time_average():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert mean_between(time, values, 0.0, 4.0) == pytest.approx(3.0 / 4.0)
    with pytest.raises(MeasurementError):
        mean_between(time, values, 1.0, 5.0)


def staircase_table(gain, bow=0.0, slot=200e-9):
    time = np.arange(0, 6 * slot, 0.5e-9)
    vref = np.full_like(time, 0.5)
    vsrc = np.full_like(time, 0.5)
    vout = np.full_like(time, 0.5)
    read_phase = {0: np.zeros_like(time), 1: np.zeros_like(time)}
    levels = [0.05, 0.10, 0.15, 0.20]
    for index, drop in enumerate(levels):
        sample = (1 + index) * slot
        vsrc[(time >= sample) & (time < sample + slot)] = 0.5 - drop
        read = sample + slot
        read_phase[index % 2] += pulse(time, read, read + slot)
        window = (time >= read) & (time < read + slot)
        vout[window] = 0.5 + gain * drop + bow * (drop - 0.125) ** 2
    return {"time": time, "vref": vref, "vsrc": vsrc, "vout": vout,
            "ph_r0": read_phase[0], "ph_r1": read_phase[1]}, levels


def test_reads_pair_each_output_with_its_sampled_level():
    table, levels = staircase_table(gain=4.0)
    reads = read_outputs(table, {0: "ph_r0", 1: "ph_r1"}, 1.8)
    assert [read["integrator"] for read in reads] == [0, 1, 0, 1]
    assert [0.5 - read["vin"] for read in reads] == pytest.approx(levels)
    assert worst(ideal_errors(reads)) == pytest.approx(0.0, abs=1e-9)


def test_half_gain_shows_as_error_and_line_keeps_slope():
    table, levels = staircase_table(gain=2.0)
    reads = read_outputs(table, {0: "ph_r0", 1: "ph_r1"}, 1.8)
    assert worst(ideal_errors(reads)) == pytest.approx(2.0 * 0.20, rel=1e-6)
    slope, intercept, residual = line_fit(reads)
    assert slope == pytest.approx(2.0, rel=1e-6)
    assert worst(residual) == pytest.approx(0.0, abs=1e-9)


def test_bow_gives_known_line_residual():
    table, levels = staircase_table(gain=4.0, bow=4.0)
    reads = read_outputs(table, {0: "ph_r0", 1: "ph_r1"}, 1.8)
    drive = np.array(levels)
    output = 4.0 * drive + 4.0 * (drive - 0.125) ** 2
    expected = output - np.polyval(np.polyfit(drive, output, 1), drive)
    assert line_fit(reads)[2] == pytest.approx(expected, abs=1e-9)


def test_missing_read_phase_fails():
    table, _ = staircase_table(gain=4.0)
    with pytest.raises(MeasurementError):
        read_outputs(table, {0: "ph_r0", 2: "ph_r2"}, 1.8)


def test_worst_and_spread_in_both_orders():
    assert worst([1e-3, -5e-3, 2e-3]) == pytest.approx(5e-3)
    assert worst([2e-3, -5e-3, 1e-3][::-1]) == pytest.approx(5e-3)
    assert spread([3e-3, -1e-3, 2e-3]) == pytest.approx(4e-3)
    assert spread([2e-3, -1e-3, 3e-3]) == pytest.approx(4e-3)
    with pytest.raises(MeasurementError):
        spread([1e-3])
    with pytest.raises(MeasurementError):
        worst([])


def test_supply_current_sign():
    time = np.linspace(0, 1e-6, 11)
    table = {"time": time, "i(vdd)": np.full_like(time, -1.5e-3)}
    assert supply_current(table, "i(vdd)", 0, 1e-6) == pytest.approx(1.5e-3)
    table["i(vdd)"] = -table["i(vdd)"]
    with pytest.raises(MeasurementError):
        supply_current(table, "i(vdd)", 0, 1e-6)


def test_white_noise_integral_and_window():
    freq = np.logspace(3, 10, 20001)
    density = np.full_like(freq, 10e-9)
    assert integrated_rms(freq, density) == pytest.approx(10e-9 * np.sqrt(10e9 - 1e3), rel=1e-4)
    windowed = integrated_rms(freq, density, window_s=195e-9)
    assert windowed == pytest.approx(10e-9 * np.sqrt(2 * 10e9), rel=0.01)


def test_noise_record_must_span_band_and_be_positive():
    freq = np.logspace(3, 9, 100)
    with pytest.raises(MeasurementError):
        integrated_rms(freq, np.ones_like(freq))
    freq = np.logspace(3, 10, 100)
    density = np.ones_like(freq)
    density[5] = -1
    with pytest.raises(MeasurementError):
        integrated_rms(freq, density)


def test_railed_operating_point_fails():
    assert check_operating_point("out", 0.905, 0.9) == 0.905
    with pytest.raises(MeasurementError):
        check_operating_point("out", 1.79, 0.9)
    with pytest.raises(MeasurementError):
        check_operating_point("out", 0.87, 0.9)
    assert combine(3e-6, 4e-6) == pytest.approx(5e-6)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 10, 4001)
    loop = two_pole(freq, 1e4, 1e3, 10e6)
    unity = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 10e6))
    margin, crossing = phase_margin(freq, loop)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(unity, rel=0.01)
    assert margin < 60
    faster = phase_margin(freq, two_pole(freq, 1e4, 1e3, 100e6))[0]
    assert faster > margin + 20


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 3, 10)
    with pytest.raises(MeasurementError):
        phase_margin(freq, np.full(10, 10.0 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin(freq, np.full(10, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin(freq, np.zeros(10, dtype=complex))


def test_loop_that_rises_through_one_is_judged_where_it_falls():
    freq = np.logspace(2, 10, 8001)
    s = 1j * freq
    feedback = (s / 3.6e6) / (1 + s / 3.6e6)
    loop = two_pole(freq, 3000, 10e3, 100e6) * feedback
    margin, crossing = phase_margin(freq, loop)
    reference = two_pole(freq, 3000, 10e3, 100e6) * feedback
    index = np.argmin(np.abs(np.abs(reference[freq > 1e6]) - 1))
    expected = 180 + np.degrees(np.angle(reference[freq > 1e6][index]))
    assert crossing > 1e6
    assert margin == pytest.approx(expected, abs=0.5)


def test_worst_of_two_crossings_in_both_orders():
    freq = np.logspace(0, 4, 5)
    first = np.array([2, 0.5, 2, 0.5, 0.4]) * np.exp(1j * np.radians([-90, -100, -120, -150, -160]))
    margin, _ = phase_margin(freq, first)
    assert margin < 60
    second = np.array([2, 0.5, 2, 0.5, 0.4]) * np.exp(1j * np.radians([-90, -150, -120, -100, -110]))
    margin, _ = phase_margin(freq, second)
    assert margin < 60


def test_tian_limits():
    assert tian_loop_gain(0.25, 4.0) == pytest.approx(0.0)
    assert tian_loop_gain(100.0, 1e12) == pytest.approx(100.0, rel=1e-6)
    assert tian_loop_gain(1e12, 100.0) == pytest.approx(100.0, rel=1e-6)


def gap_table(open_n, open_p, close_n, close_p, sample):
    time = np.arange(0, 300e-9, 0.05e-9)
    return {
        "time": time,
        "x.s58": 1.8 - pulse(time, open_n, 1),
        "x.s58_b": pulse(time, open_p, 1),
        "x.s23": pulse(time, close_n, 1),
        "x.s23_b": 1.8 - pulse(time, close_p, 1),
        "x.s1": pulse(time, sample, 1),
        "x.s1_b": 1.8 - pulse(time, sample, 1),
    }


def test_gap_takes_last_opening_and_first_closing():
    table = gap_table(100e-9, 100.5e-9, 105.5e-9, 105e-9, 155e-9)
    [(gap, settle)] = precharge_gaps(table, "x.", 1.8)
    assert gap == pytest.approx(4.5e-9, abs=0.05e-9)
    assert settle == pytest.approx(50e-9, abs=0.05e-9)
    table = gap_table(100.5e-9, 100e-9, 105e-9, 105.5e-9, 155e-9)
    [(gap, settle)] = precharge_gaps(table, "x.", 1.8)
    assert gap == pytest.approx(4.5e-9, abs=0.05e-9)


def test_overlap_gives_negative_gap():
    table = gap_table(110e-9, 110e-9, 105e-9, 105e-9, 155e-9)
    [(gap, _)] = precharge_gaps(table, "x.", 1.8)
    assert gap == pytest.approx(-5e-9, abs=0.05e-9)


def test_values_read_and_fail(tmp_path):
    from measure.waveform import read_values
    path = tmp_path / "op.txt"
    path.write_text("v(xdut.out) = 9.012e-01\nv(xdut.x) = 5.001e-01\n")
    assert read_values(path, ["v(xdut.out)"]) == {"v(xdut.out)": pytest.approx(0.9012)}
    with pytest.raises(MeasurementError):
        read_values(path, ["v(xdut.y)"])
    path.write_text("v(xdut.out) = nan\n")
    with pytest.raises(MeasurementError):
        read_values(path, ["v(xdut.out)"])
    path.write_text("v(xdut.out) = abc\n")
    with pytest.raises(MeasurementError):
        read_values(path, ["v(xdut.out)"])


def test_spacing_catches_a_short_slot():
    reads = [{"start": t} for t in (0.0, 200e-9, 400e-9)]
    assert check_spacing(reads, 200e-9) == 3
    with pytest.raises(MeasurementError):
        check_spacing([{"start": t} for t in (0.0, 200e-9, 375e-9)], 200e-9)
    with pytest.raises(MeasurementError):
        check_spacing(reads, 800e-9)
