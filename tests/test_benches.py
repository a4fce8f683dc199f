import os

import numpy as np
import pytest

from benches import stability
from benches.spice import run
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")

INTEGRATOR = """.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss
xopamp vref x out ibias vdd vss csi_opamp
r6 out x 20k
.ends csi_integrator
"""


FLAT = """.subckt csi_integrator vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss
X0 xop_mir x xop_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=3 as=3
+ pd=12 ps=12 w=20 l=1
X1 xop_n1 vref xop_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X2 xop_mir
+ x xop_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X3 x s1_b x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
X5 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
X6 out s23 b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 x vss 3f
.ends
"""


def test_cut_at_the_opamp_instance_of_the_schematic():
    text = stability.cut_inverting_input(INTEGRATOR)
    assert "xopamp vref tian_gate out ibias vdd vss csi_opamp" in text
    assert "r6 out x 20k" in text


def test_cut_at_every_input_unit_of_the_flat_netlist():
    text = stability.cut_inverting_input(FLAT)
    assert "X0 xop_mir tian_gate xop_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=3 as=3 pd=12 ps=12 w=20 l=1" in text
    assert "X2 xop_mir tian_gate xop_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1" in text
    assert "X1 xop_n1 vref xop_tail vdd" in text
    assert "X3 x s1_b x vss" in text
    assert "C0 x vss 3f" in text
    assert text.count("tian_gate") == 2
    assert "\n+" not in text


def test_cut_needs_one_kind_of_gate_on_x():
    with pytest.raises(MeasurementError):
        stability.cut_inverting_input(INTEGRATOR.replace("csi_opamp", "other_amp"))
    with pytest.raises(MeasurementError):
        stability.cut_inverting_input(FLAT.replace("xop_mir x xop_tail", "xop_mir vref xop_tail").replace(
            "+ x xop_tail", "+ vref xop_tail"))
    both = INTEGRATOR.replace("r6 out x 20k", "xm9 n9 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")
    with pytest.raises(MeasurementError):
        stability.cut_inverting_input(both)


def test_nets_and_plates_of_the_flat_netlist():
    stability.check_nets(FLAT)
    assert stability.integrating_capacitor(FLAT) == ["a", "b"]
    with pytest.raises(MeasurementError):
        stability.check_nets(FLAT.replace(" out ", " xop_out "))
    with pytest.raises(MeasurementError):
        stability.integrating_capacitor(FLAT.replace("X5 a b", "X5 b a"))
    with pytest.raises(MeasurementError):
        stability.integrating_capacitor(FLAT.replace("X4 a b", "X4 a n4").replace("X5 a b", "X5 a n5"))


def test_tian_deck_gives_known_phase_margin(tmp_path):
    with open(os.path.join(CASES, "toy_loop_cells.spice")) as handle:
        text = stability.cut_inverting_input(handle.read())
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no kit models in the toy\n")
    env = {"header": str(header), "vdd": 1.8}
    run(stability.deck(env, str(cells), ("s58",), None), "loop", str(tmp_path),
        ["loop.dat", "operating_point.txt"])
    margin, crossing = stability.margin(str(tmp_path))

    # loop of 200 with poles at 10 kHz and 20 MHz
    freq = np.logspace(2, 10, 200001)
    loop = 200 / ((1 + 1j * freq / 10e3) * (1 + 1j * freq / 20e6))
    unity = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / 20e6))
    assert crossing == pytest.approx(unity, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_logic_figures_parse_once_each():
    from benches.logic import parse
    assert parse("x\nfailures = 0\nunknowns = 3\n") == {"failures": 0, "unknowns": 3}
    with pytest.raises(MeasurementError):
        parse("failures = 0\n")
    with pytest.raises(MeasurementError):
        parse("failures = 0\nunknowns = 0\nfailures = 2\n")
    with pytest.raises(MeasurementError):
        parse("failures = many\nunknowns = 0\n")


def test_integrating_capacitor_takes_every_unit_on_a_and_b():
    text = INTEGRATOR.replace("r6 out x 20k", "xc1 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21\n"
                                               "xc2 a b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21")
    assert stability.integrating_capacitor(text) == ["a", "b"]
    with pytest.raises(MeasurementError):
        stability.integrating_capacitor(INTEGRATOR)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_gates_follow_each_cell_port_order():
    from benches.gates import to_verilog
    verilog = to_verilog(read_case("sequencer_cells.spice"))
    assert "sky130_fd_sc_hd__dfrtp_1 Xu1 (.CLK(clk), .D(next_0), .RESET_B(rst_n), .Q(ph_s0));" in verilog
    assert "sky130_fd_sc_hd__clkinv_1 Xu0 (.A(comp_en), .Y(next_0));" in verilog
    assert "assign ph_s[0] = ph_s0;" in verilog
    assert "Cw_next_0" not in verilog


def test_gates_refuse_a_broken_netlist():
    from benches.gates import to_verilog
    text = read_case("sequencer_cells.spice")
    with pytest.raises(MeasurementError):
        to_verilog(text.replace("Xu0 comp_en vss", "Xu0 comp_en"))
    with pytest.raises(MeasurementError):
        to_verilog(text.replace("Xu0 comp_en vss vss vdd vdd", "Xu0 comp_en vss vss vdd ph_r0"))
    with pytest.raises(MeasurementError):
        to_verilog(text.replace(".subckt csi_sequencer", ".subckt other_block"))
    with pytest.raises(MeasurementError):
        to_verilog(text.replace("sky130_fd_sc_hd__clkinv_1\n", "sky130_fd_sc_hd__inv_9\n"))


def test_gates_leave_out_cells_without_logic():
    from benches.gates import to_verilog
    text = read_case("sequencer_cells.spice").replace(
        "Xu0 comp_en", "Xtap vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1\nXu0 comp_en")
    text += "\n.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR\n.ends\n"
    verilog = to_verilog(text)
    assert "tapvpwrvgnd" not in verilog
    assert "sky130_fd_sc_hd__clkinv_1 Xu0 (.A(comp_en), .Y(next_0));" in verilog


def test_simulated_sequencer_must_hold_the_gate_devices():
    from benches.gates import check_same_block
    gates = read_case("sequencer_cells.spice")
    kit = read_case("sequencer_drawn.spice")
    extracted = ("\n.subckt csi_sequencer clk vdd vss\n"
                 + "".join(f"X{i} a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" for i in range(5)) + ".ends\n")
    assert check_same_block(gates, extracted, kit) == 5
    assert check_same_block(gates, gates + kit, kit) == 5
    with pytest.raises(MeasurementError):
        check_same_block(gates, extracted.replace("X4 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", ""), kit)
    with pytest.raises(MeasurementError):
        check_same_block(gates, extracted.replace("csi_sequencer", "other_block"), kit)
    with pytest.raises(MeasurementError):
        check_same_block(gates, gates, "")


def test_unit_current_as_the_deck_writes_it():
    assert stability.spice_current(10e-6) == "10u"
    assert stability.spice_current(7.5e-6) == "7.5u"
    assert stability.spice_current(8e-6) == "8u"
    for wrong in (0.0, -7.5e-6, 7.5, float("nan"), "7.5u"):
        with pytest.raises(MeasurementError):
            stability.spice_current(wrong)


def test_unit_current_option():
    assert stability.bench_options("noise", []).unit_current == 7.5e-6
    assert stability.bench_options("noise", ["--unit-current", "10e-6"]).unit_current == 10e-6
    options = stability.bench_options("stability", ["--bench-bias", "--unit-current", "8e-6"], bench_bias=True)
    assert options.bench_bias and options.unit_current == 8e-6
    with pytest.raises(MeasurementError):
        stability.bench_options("noise", ["--unit-current", "75e-6"])
    for garbled in (["--unit-current", "7.5 uA"], ["--unit-current"], ["--bench-bias"], ["--unit-curent", "8e-6"]):
        with pytest.raises(SystemExit):
            stability.bench_options("noise", garbled)


def reference_lines(deck_text):
    return [line for line in deck_text.splitlines() if line.startswith("ireference")]


def test_decks_take_the_unit_current():
    from benches import noise
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    for bias, line in (("mirror", "ireference 0 iref"), ("bench", "ireference ib0 0")):
        today = stability.deck(dict(env, bias=bias), "cells.spice", ("s58",), None)
        assert reference_lines(today) == [f"{line} 7.5u"]
        assert stability.deck(dict(env, bias=bias, unit_current=7.5e-6), "cells.spice", ("s58",), None) == today
        raised = stability.deck(dict(env, bias=bias, unit_current=10e-6), "cells.spice", ("s58",), None)
        assert reference_lines(raised) == [f"{line} 10u"]
        assert raised.replace("10u", "7.5u") == today
    assert reference_lines(noise.deck(env, ["a", "b"])) == ["ireference 0 iref 7.5u"]
    assert reference_lines(noise.deck(dict(env, unit_current=10e-6), ["a", "b"])) == ["ireference 0 iref 10u"]


def test_open_loop_a0_and_unity_frequency():
    from benches.opamp import open_loop_figures
    freq = np.logspace(2, 9, 281)
    gain = 1000 / (1 + 1j * freq / 30e3)
    a0_db, unity = open_loop_figures(freq, gain)
    assert a0_db == pytest.approx(60.0, abs=0.01)
    assert unity == pytest.approx(30e6, rel=0.01)
    with pytest.raises(MeasurementError):
        open_loop_figures(freq[1:], gain[1:])
    with pytest.raises(MeasurementError):
        open_loop_figures(freq, gain * 1e-4)


def edges(rise_slope, fall_slope):
    """Out from 0.5 to 1.3 V and back, each edge a ramp of known slope from the slew deck's step times."""
    from benches import opamp
    time = np.linspace(0, opamp.STOP_S, 52001)
    up = np.clip(0.5 + rise_slope * (time - opamp.RISE_S), 0.5, 1.3)
    down = np.clip(1.3 - fall_slope * (time - opamp.FALL_S), 0.5, 1.3)
    return time, np.where(time < opamp.FALL_S, up, down)


def test_slew_of_known_ramps_in_both_orders():
    from benches.opamp import slew_figures
    figures = slew_figures(*edges(15e6, 20e6))
    assert figures["slew_rise_v_per_us"] == pytest.approx(15e6, rel=0.01)
    assert figures["slew_fall_v_per_us"] == pytest.approx(20e6, rel=0.01)
    assert figures["slew_v_per_us"] == pytest.approx(15e6, rel=0.01)
    figures = slew_figures(*edges(20e6, 15e6))
    assert figures["slew_rise_v_per_us"] == pytest.approx(20e6, rel=0.01)
    assert figures["slew_v_per_us"] == pytest.approx(15e6, rel=0.01)


def test_slew_between_20_and_80_percent_of_an_exponential():
    from benches.opamp import slew_rate
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    values = 1.3 - 0.8 * np.exp(-np.clip(time - 20e-9, 0, None) / tau)
    assert slew_rate(time, values, 10e-9, 190e-9) == pytest.approx(0.6 * 0.8 / (tau * np.log(4)), rel=0.01)


def test_slew_refuses_a_missing_or_garbled_edge():
    from benches.opamp import slew_rate, slew_figures
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        slew_rate(time, np.full_like(time, 0.9), 10e-9, 90e-9)
    with pytest.raises(MeasurementError):
        slew_rate(time, np.linspace(0.5, 1.3, 1001), 10e-9, 120e-9)
    with pytest.raises(MeasurementError):
        slew_rate(time, np.linspace(0.5, 1.3, 1000), 10e-9, 90e-9)
    time, values = edges(15e6, 20e6)
    with pytest.raises(MeasurementError):
        slew_figures(time[: time.size // 2], values[: time.size // 2])


def settle_table(tau_rise, tau_fall):
    """Each ADC capacitor 0.8 V from its held output until the gate closes, then an exponential of known tau."""
    from benches import read_settle
    time = np.linspace(0, read_settle.STOP_S, 26001)
    after = np.clip(time - read_settle.CLOSE_S, 0, None)
    table = {"time": time}
    for name, tau in (("rise", tau_rise), ("fall", tau_fall)):
        held, start = read_settle.CASES[name]
        table[f"v(x{name}.out)"] = np.full_like(time, held)
        table[f"v({name}_adc)"] = held + (start - held) * np.exp(-after / tau)
    return table


def test_settling_of_known_exponentials_in_both_orders():
    from benches.read_settle import settle_figures
    expected = np.log(0.8 / 0.1e-3)
    figures = settle_figures(settle_table(12e-9, 6e-9))
    assert figures["settle_rise_ns"] == pytest.approx(12 * expected, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(6 * expected, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(12 * expected, rel=0.01)
    assert abs(figures["final_shift_rise_mv"]) < 0.01
    figures = settle_figures(settle_table(6e-9, 12e-9))
    assert figures["settle_rise_ns"] == pytest.approx(6 * expected, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(12 * expected, rel=0.01)


def test_settling_takes_the_last_excursion():
    from benches.read_settle import settling_time
    time = np.linspace(0, 300e-9, 30001)
    values = 1.3 - 0.8 * np.exp(-np.clip(time - 10e-9, 0, None) / 5e-9)
    values = values + 0.3e-3 * ((time > 150e-9) & (time < 160e-9))
    settle, final = settling_time(time, values, 10e-9, 0.1e-3, 20e-9)
    assert settle == pytest.approx(150e-9, abs=0.1e-9)
    assert final == pytest.approx(1.3, abs=1e-6)


def test_settling_refuses_a_record_that_is_not_settled_or_has_no_step():
    from benches.read_settle import settle_figures, settling_time
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasurementError):
        settling_time(time, 1.3 - 0.8 * np.exp(-time / 60e-9), 10e-9, 0.1e-3, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 1.3), 10e-9, 0.1e-3, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 1.3), 190e-9, 0.1e-3, 20e-9)
    railed = settle_table(12e-9, 6e-9)
    railed["v(xrise.out)"] = np.full_like(railed["time"], 1.6)
    with pytest.raises(MeasurementError):
        settle_figures(railed)
    missing = settle_table(12e-9, 6e-9)
    del missing["v(fall_adc)"]
    with pytest.raises(MeasurementError):
        settle_figures(missing)
