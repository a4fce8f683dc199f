import math
from dataclasses import replace

import numpy as np
import pytest

from benches import model as bench
from model import records
from measure.waveform import MeasurementError
from model.integrator import (BOLTZMANN, Integrator, Mismatch, ModelError, OpAmp, capacitor_sigma,
                              first_order_gain, offset_output, offset_spread, read_output, resistor_sigma,
                              small_signal_gain, window_charge, window_noise, worst_difference)

IDEAL = OpAmp((0.5, 1.3), (1e9, 1e9), (1e15, 1e15))
SINGLE_POLE = OpAmp((0.5, 1.3), (1e9, 1e9), (2 * math.pi * 32e6,) * 2)


def part(**changes):
    values = dict(window_s=195e-9, cap_f=2e-12, resistance_ohm=22e3, ratio=4.0, opamp=SINGLE_POLE)
    values.update(changes)
    return Integrator(**values)


def test_ideal_op_amp_gives_t_over_rc():
    ideal = part(opamp=IDEAL, resistance_ohm=24.375e3)
    assert small_signal_gain(ideal) == pytest.approx(4.0, rel=1e-5)


def test_single_pole_window_matches_its_closed_form():
    integrator = part()
    rc = 22e3 * 2e-12
    unity = 2 * math.pi * 32e6
    lag = rc / (unity * rc + 1)
    expected = 195e-9 / (rc + 1 / unity) + (1 - math.exp(-195e-9 / lag)) / (unity * rc + 1) ** 2
    assert small_signal_gain(integrator) == pytest.approx(expected, rel=2e-5)
    assert small_signal_gain(integrator) > first_order_gain(integrator)


def test_loaded_x_and_switch_resistance_move_the_gain_their_own_way():
    plain = small_signal_gain(part())
    loaded = small_signal_gain(part(node_cap_f=0.5e-12))
    switched = small_signal_gain(part(node_cap_f=0.5e-12, series_levels_v=(0.5, 1.3), series_ohm=(5e3, 5e3)))
    assert loaded > plain
    assert switched < loaded


def test_read_output_signs():
    integrator = part(opamp=IDEAL, resistance_ohm=24.375e3, offset_v=1e-3, injection_v=-2e-3)
    gain = small_signal_gain(integrator)
    expected = 0.5 + gain * 0.1 + 1e-3 * (gain - 4.0) - 2e-3
    assert read_output(integrator, 0.4) == pytest.approx(expected, abs=2e-6)
    assert read_output(integrator, 0.4) > 0.5


def test_offset_terms():
    integrator = part()
    assert offset_output(integrator, 2e-3, True, gain=4.5) == pytest.approx(1e-3)
    assert offset_output(integrator, 2e-3, True, gain=3.5) == pytest.approx(-1e-3)
    assert offset_output(integrator, 2e-3, False, gain=4.0) == pytest.approx(10e-3)


def test_worst_difference_in_both_orders():
    assert worst_difference([1.0, -3.0], [0.0, 0.0]) == pytest.approx(3.0)
    assert worst_difference([-3.0, 1.0], [0.0, 0.0]) == pytest.approx(3.0)
    assert worst_difference([0.0, 0.0], [2.0, 0.5]) == pytest.approx(2.0)


@pytest.mark.parametrize("model, measured", [([1.0], [1.0, 2.0]), ([], []), ([1.0, float("nan")], [1.0, 1.0])])
def test_worst_difference_refuses_bad_records(model, measured):
    with pytest.raises(ModelError):
        worst_difference(model, measured)


@pytest.mark.parametrize("changes", [dict(cap_f=-2e-12), dict(window_s=0.0), dict(ratio=float("nan")),
                                     dict(series_levels_v=(0.5, 1.3), series_ohm=(1e3, 1e3)),
                                     dict(input_levels_v=(0.3, 0.4), input_shape=(1.0,))])
def test_bad_parameters_fail(changes):
    with pytest.raises(ModelError):
        part(**changes)


def test_op_amp_needs_matching_levels():
    with pytest.raises(ModelError):
        OpAmp((0.5, 0.9), (1000.0,), (2e8, 2e8))
    with pytest.raises(ModelError):
        OpAmp((0.9, 0.5), (1000.0, 1000.0), (2e8, 2e8))


def test_mismatch_sigmas():
    assert resistor_sigma(1.0, [4.0]) == pytest.approx(0.0103)
    assert resistor_sigma(1.0, [4.0, 4.0]) == pytest.approx(0.0103 / math.sqrt(2))
    assert capacitor_sigma([100.0]) == pytest.approx(0.00047)
    with pytest.raises(ModelError):
        resistor_sigma(1.0, [])


def test_spread_trims_to_the_code_nearest_four_in_both_orders():
    integrator = part(resistance_by_code={3: 22e3, 4: 24e3})
    mismatch = Mismatch(resistance=1e-4, cap=1e-4, ratio=1e-4, offset_v=1e-3)
    assert set(offset_spread(integrator, {3: 4.2, 4: 3.9}, mismatch, draws=20)["code"]) == {4}
    assert set(offset_spread(integrator, {3: 3.9, 4: 4.2}, mismatch, draws=20)["code"]) == {3}


def test_spread_without_compensation_is_larger():
    integrator = part(resistance_by_code={3: 22e3})
    result = offset_spread(integrator, {3: 4.0}, Mismatch(0.002, 0.001, 0.002, 1.5e-3), draws=200)
    assert np.median(result["spread_uncompensated_v"]) > 5 * np.median(result["spread_v"])
    with pytest.raises(ModelError):
        offset_spread(integrator, {}, Mismatch(0.002, 0.001, 0.002))


def test_window_noise_is_two_kt_t_over_r_c_squared():
    integrator = part()
    expected = math.sqrt(2 * BOLTZMANN * 300 * 195e-9 / (22e3 * (2e-12) ** 2))
    assert window_noise(integrator, 300, 0.0) == pytest.approx(expected, rel=0.01)


SCHEMATIC = """.subckt csi_integrator vin vref vout ibias vdd vss
XOP vref x out ibias vdd vss csi_opamp
XMS5N r5 s58 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
"""

EXTRACTED = """.subckt csi_integrator vin vref vout ibias vdd vss
X17 xop_n1 vref xop_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X30 vref s58 b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X42 xop_tail vref
+ xop_n1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
.ends
"""


def test_cut_noninverting_input_of_the_schematic():
    text = bench.cut_noninverting_input(SCHEMATIC)
    assert "XOP offset_gate x out ibias vdd vss csi_opamp" in text
    assert "XMS5N r5 s58 vref vss" in text


def test_cut_noninverting_input_of_the_extracted_cell():
    text = bench.cut_noninverting_input(EXTRACTED)
    assert "X17 xop_n1 offset_gate xop_tail" in text
    assert "X42 xop_tail offset_gate xop_n1 vdd" in text
    assert "X30 vref s58 b vss" in text


def test_cut_noninverting_input_fails_without_gates():
    with pytest.raises(MeasurementError):
        bench.cut_noninverting_input(SCHEMATIC.replace("XOP vref", "XOP vcm"))


def test_resistances_over_codes():
    table = {"v-sweep": np.arange(8.0), "i(vmeter_code)": -np.full(8, 1e-6),
             "v(xcode.x)": 0.4 + 1e-6 * (20e3 + 2e3 * np.arange(8.0))}
    values = bench.resistances_from(table, 0.4)
    assert values[0] == pytest.approx(20e3) and values[7] == pytest.approx(34e3)
    with pytest.raises(MeasurementError):
        bench.resistances_from({**table, "v-sweep": np.arange(7.0)}, 0.4)
    with pytest.raises(MeasurementError):
        bench.resistances_from({**table, "v(xcode.x)": table["v(xcode.x)"][::-1]}, 0.4)


def test_switch_sweep_must_hold_its_levels():
    out = np.array(bench.SWITCH_LEVELS)
    table = {"v(xswitch.out)": out, "v(xswitch.b)": out + 2e-3, "v(xswitch.x)": np.full(out.size, 0.5),
             "v(xswitch.a)": np.full(out.size, 0.502)}
    _, values = bench.switches_from(table)
    assert values == pytest.approx(np.full(out.size, 2e3))
    with pytest.raises(MeasurementError):
        bench.switches_from({**table, "v(xswitch.out)": out + 0.05})


def test_window_from_the_sw1_edges():
    start = bench.slot_start(bench.sample_slot(bench.INTEGRATOR))
    time = np.array([0, start, start + 1e-9, start + 195e-9, start + 196e-9, start + 400e-9])
    raw = {"time": time, f"v(s1_{bench.INTEGRATOR})": np.array([0, 0, 1.8, 1.8, 0, 0])}
    assert bench.window_from(raw, 1.8) == pytest.approx(195e-9)
    raw[f"v(s1_{bench.INTEGRATOR})"] = np.zeros(6)
    with pytest.raises(MeasurementError):
        bench.window_from(raw, 1.8)


NETLIST = """.subckt csi_integrator vin vref vout x out a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRT2 vin rt2 vss sky130_fd_pr__res_high_po w=1 l=16
XRT1 rt2 rt1 vss sky130_fd_pr__res_high_po w=1 l=16
XRT0 rt1 rt0 vss sky130_fd_pr__res_high_po w=1 l=16
XRI ri rt0 vss sky130_fd_pr__res_high_po_1p00 l=16
XR5 x r5 vss sky130_fd_pr__res_high_po w=1 l=16
XR6A out r6a vss sky130_fd_pr__res_high_po w=1 l=16
XR6B r6a r6b vss sky130_fd_pr__res_high_po w=1 l=16
XR6C r6b r6c vss sky130_fd_pr__res_high_po w=1 l=16
XR6D r6c r6 vss sky130_fd_pr__res_high_po w=1 l=16
.ends
"""


def test_mismatch_from_the_drawn_sizes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    mismatch = records.mismatch_of(str(path), 3)
    assert mismatch.resistance == pytest.approx(0.0206 / 4 / math.sqrt(3))
    assert mismatch.cap == pytest.approx(0.0047 / math.sqrt(800))
    assert mismatch.ratio == pytest.approx(math.hypot(0.0206 / 4 / 2, 0.0206 / 4))
    assert records.mismatch_of(str(path), 0).resistance == pytest.approx(0.0206 / 4)
    path.write_text(NETLIST.replace("XR5 x r5", "XR5 x r7"))
    with pytest.raises(ModelError):
        records.mismatch_of(str(path), 3)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"window_s": 1.95e-7}')
    with pytest.raises(ModelError):
        records.load(str(path))
    with pytest.raises(ModelError):
        records.load(str(tmp_path / "missing.json"))


DOMINANT = OpAmp((0.5, 1.3), (1e5, 1e5), (2 * math.pi * 26e6,) * 2)
TWO_POLE = OpAmp((0.5, 1.3), (1e5, 1e5), (2 * math.pi * 26e6,) * 2, 2 * math.pi * 40e6,
                 (1 / (2 * math.pi * 120e6), 0.0))
FEEDTHROUGH = OpAmp((0.5, 1.3), (1e5, 1e5), (2 * math.pi * 26e6,) * 2, 2 * math.pi * 60e6,
                    (-1 / (2 * math.pi * 45e6), 1 / (2 * math.pi * 80e6)))


def loop_charge(integrator, drive_v):
    """Charge over the window from the Laplace form of the plain loop, (C + Cx + C A) s X = (d - X)/R."""
    from scipy import signal
    opamp = integrator.opamp
    a0, unity, pole = opamp.gain(0.9), opamp.unity(0.9), opamp.pole_rad_s
    first, second = opamp.zeros_s
    numerator = a0 * np.poly1d([first, 1]) * np.poly1d([second, 1])
    denominator = np.poly1d([a0 / unity, 1]) * np.poly1d([1 / pole, 1])
    total = (integrator.cap_f + integrator.node_cap_f) * denominator + integrator.cap_f * numerator
    loop = denominator + np.poly1d([integrator.resistance_ohm, 0]) * total
    _, response = signal.step((total.coeffs, loop.coeffs), T=np.linspace(0, integrator.window_s, 4001))
    return drive_v * float(np.trapezoid(response, dx=integrator.window_s / 4000))


@pytest.mark.parametrize("opamp", [TWO_POLE, FEEDTHROUGH])
def test_second_pole_window_matches_the_laplace_form(opamp):
    integrator = part(opamp=opamp, node_cap_f=0.5e-12)
    assert window_charge(integrator, -0.1) == pytest.approx(loop_charge(integrator, -0.1), rel=2e-4)


def test_second_pole_and_right_half_plane_zero_lower_the_gain_and_a_left_zero_lifts_it():
    single = small_signal_gain(part(opamp=DOMINANT))
    slow = small_signal_gain(part(opamp=TWO_POLE))
    lead = small_signal_gain(part(opamp=replace(TWO_POLE, pole_rad_s=2 * math.pi * 120e6,
                                                zeros_s=(1 / (2 * math.pi * 40e6), 0.0))))
    right = small_signal_gain(part(opamp=replace(TWO_POLE, zeros_s=(-1 / (2 * math.pi * 120e6), 0.0))))
    assert right < slow < single < lead
    assert single - slow == pytest.approx(0.01, abs=0.008)


def test_op_amp_response_has_its_pole_and_zeros():
    assert abs(TWO_POLE.response(0.9, 10.0)) == pytest.approx(1e5, rel=1e-3)
    at_pole = TWO_POLE.response(0.9, 40e6) / DOMINANT.response(0.9, 40e6)
    assert abs(at_pole) == pytest.approx(math.sqrt((1 + (1 / 3) ** 2) / 2), rel=1e-6)
    right = replace(TWO_POLE, zeros_s=(-1 / (2 * math.pi * 120e6), 0.0))
    assert np.angle(right.response(0.9, 40e6)) < np.angle(TWO_POLE.response(0.9, 40e6))


def test_op_amp_needs_a_second_pole_for_its_zeros():
    with pytest.raises(ModelError):
        OpAmp((0.5, 1.3), (1e5, 1e5), (2e8, 2e8), 0.0, (1e-9, 0.0))
    with pytest.raises(ModelError):
        OpAmp((0.5, 1.3), (1e5, 1e5), (2e8, 2e8), -2e8, (0.0, 0.0))
    with pytest.raises(ModelError):
        OpAmp((0.5, 1.3), (1e5, 1e5), (2e8, 2e8), 2e8, (0.0, float("nan")))
    with pytest.raises(ModelError):
        OpAmp((0.5, 1.3), (1e5, 1e5), (2e8, 2e8), 2e8, (0.0,))


@pytest.mark.parametrize("pole_hz, zeros_hz", [(40e6, (-45e6, 120e6)), (120e6, (45e6, -40e6))])
def test_second_pole_fit_in_both_orders(pole_hz, zeros_hz):
    zeros = tuple(1 / (2 * math.pi * value) for value in zeros_hz)
    opamp = OpAmp((0.5, 0.9), (2500.0, 3000.0), (2 * math.pi * 26e6, 2 * math.pi * 27e6), 2 * math.pi * pole_hz,
                  zeros)
    frequency = np.logspace(2, 8, 121)
    gains = [opamp.response(level, frequency) for level in (0.5, 0.9)]
    pole, found = bench.second_pole_from(frequency, gains, opamp.a0, opamp.unity_rad_s)
    assert pole / (2 * math.pi) == pytest.approx(pole_hz, rel=1e-3)
    assert sorted(found) == pytest.approx(sorted(zeros), rel=1e-3)


def test_second_pole_fit_refuses_a_record_it_cannot_follow():
    frequency = np.logspace(2, 8, 121)
    gain = DOMINANT.response(0.9, frequency) * np.exp(-2j * np.pi * frequency * 20e-9)
    with pytest.raises(MeasurementError):
        bench.second_pole_from(frequency, [gain], [1e5], [2 * math.pi * 26e6])
    with pytest.raises(MeasurementError):
        bench.second_pole_from(frequency[:40], [gain[:40]], [1e5], [2 * math.pi * 26e6])


def test_parameters_round_trip_keeps_the_second_pole_and_zeros(tmp_path):
    import json
    integrator = part(opamp=FEEDTHROUGH, resistance_by_code={3: 22e3})
    env = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "header": "h", "netlist": "n"}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(bench.parameters_record(integrator, 3, {3: [4.0, 4.0]}, env)))
    loaded, _ = records.load(str(path))
    assert loaded.opamp == FEEDTHROUGH
    assert small_signal_gain(loaded) == pytest.approx(small_signal_gain(integrator), rel=1e-9)


COMPRESSED = replace(SINGLE_POLE, input_terms=(0.0, -50.0), input_span_v=0.05)


def test_linear_input_follows_its_terms_and_its_tangent_beyond_the_span():
    opamp = replace(SINGLE_POLE, input_terms=(2.0, -10.0), input_span_v=0.05)
    value, slope = opamp.linear_input(0.02)
    assert value == pytest.approx(0.02 + 2.0 * 0.02 ** 2 - 10.0 * 0.02 ** 3)
    assert slope == pytest.approx(1 + 4.0 * 0.02 - 30.0 * 0.02 ** 2)
    edge, edge_slope = opamp.linear_input(-0.05)
    value, slope = opamp.linear_input(-0.07)
    assert value == pytest.approx(edge - 0.02 * edge_slope)
    assert slope == pytest.approx(edge_slope)
    assert SINGLE_POLE.linear_input(0.03) == (0.03, 1.0)


def test_input_pair_terms_must_be_finite_spanned_and_rising():
    with pytest.raises(ModelError):
        replace(SINGLE_POLE, input_terms=(0.0, float("nan")), input_span_v=0.05)
    with pytest.raises(ModelError):
        replace(SINGLE_POLE, input_terms=(0.0, -50.0))
    with pytest.raises(ModelError):
        replace(SINGLE_POLE, input_terms=(0.0, -1000.0), input_span_v=0.05)


def test_pair_compression_lowers_large_reads_only_and_in_proportion():
    plain, compressed = part(), part(opamp=COMPRESSED)
    twice = part(opamp=replace(COMPRESSED, input_terms=(0.0, -100.0)))
    assert small_signal_gain(compressed) == pytest.approx(small_signal_gain(plain), rel=1e-5)
    drop = window_charge(plain, -0.2) - window_charge(compressed, -0.2)
    assert drop < 0
    assert window_charge(plain, -0.2) - window_charge(twice, -0.2) == pytest.approx(2 * drop, rel=0.05)
    assert window_charge(compressed, 0.2) == pytest.approx(-window_charge(compressed, -0.2), rel=1e-6)


def pair_table(current):
    level = np.linspace(-bench.PAIR_SPAN, bench.PAIR_SPAN, int(round(2 * bench.PAIR_SPAN / bench.PAIR_STEP)) + 1)
    return {"v-sweep": level, "i(vpair_stage)": current(level)}


STAGE = {f"v(xstage.xop_n1)": 0.62, f"v(xstage.{bench.OUTPUT})": 0.9}


@pytest.mark.parametrize("scale", [20e-6, -40e-6])
def test_input_pair_terms_from_a_tanh_pair(scale):
    knee = 0.15
    terms = bench.input_pair_from(pair_table(lambda v: 3e-6 + scale * np.tanh(v / knee)), STAGE)
    assert terms[0] == pytest.approx(0.0, abs=0.05)
    assert terms[1] == pytest.approx(-1 / (3 * knee ** 2), rel=0.1)


def test_input_pair_sweep_must_be_whole_steady_and_at_its_level():
    with pytest.raises(MeasurementError):
        table = pair_table(lambda v: 1e-5 * v)
        bench.input_pair_from({name: values[:-3] for name, values in table.items()}, STAGE)
    with pytest.raises(MeasurementError):
        bench.input_pair_from(pair_table(lambda v: 1e-5 * np.sin(v / 0.03)), STAGE)
    with pytest.raises(MeasurementError):
        bench.input_pair_from(pair_table(lambda v: 1e-5 * v), {**STAGE, f"v(xstage.{bench.OUTPUT})": 1.62})


def test_first_stage_node_after_extraction_and_in_the_schematic():
    assert bench.first_stage_node(EXTRACTED) == "xop_n1"
    assert bench.first_stage_node(SCHEMATIC) == "xop.n1"
    with pytest.raises(MeasurementError):
        bench.first_stage_node(SCHEMATIC.replace("csi_opamp", "other_opamp"))


def test_injection_comes_from_the_reads_after_the_first():
    reads = [{"vout": 0.4990}, {"vout": 0.4986}, {"vout": 0.4985}]
    assert bench.settled_reads(reads) == reads[1:]
    with pytest.raises(MeasurementError):
        bench.settled_reads(reads[:2])


def test_parameters_round_trip_keeps_the_input_pair(tmp_path):
    import json
    integrator = part(opamp=replace(FEEDTHROUGH, input_terms=(-0.1, -15.0, 3.0, 150.0), input_span_v=0.1),
                      resistance_by_code={3: 22e3})
    env = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "header": "h", "netlist": "n"}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(bench.parameters_record(integrator, 3, {3: [4.0, 4.0]}, env)))
    loaded, _ = records.load(str(path))
    assert loaded.opamp == integrator.opamp
    assert window_charge(loaded, -0.2) == pytest.approx(window_charge(integrator, -0.2), rel=1e-9)
