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


def test_split_cuts_only_the_opamp_output():
    text, inverting, output = stability.split_opamp_output(INTEGRATOR)
    assert (inverting, output) == ("x", "out")
    assert "xopamp vref x tian_driver ibias vdd vss csi_opamp" in text
    assert "r6 out x 20k" in text


def test_split_needs_exactly_one_opamp():
    with pytest.raises(MeasurementError):
        stability.split_opamp_output(INTEGRATOR.replace("csi_opamp", "other_amp"))
    doubled = INTEGRATOR.replace("r6 out x 20k", "xsecond vref x out ibias vdd vss csi_opamp")
    with pytest.raises(MeasurementError):
        stability.split_opamp_output(doubled)


def test_tian_deck_gives_known_phase_margin(tmp_path):
    with open(os.path.join(CASES, "toy_loop_cells.spice")) as handle:
        text, inverting, output = stability.split_opamp_output(handle.read())
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no kit models in the toy\n")
    env = {"header": str(header), "vdd": 1.8}
    run(stability.deck(env, str(cells), inverting, output, ("s58",), None), "loop", str(tmp_path),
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


def test_integrating_capacitor_is_the_one_mim():
    text = INTEGRATOR.replace("r6 out x 20k", "xc plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=31 l=31")
    assert stability.integrating_capacitor(text) == ["plate_a", "plate_b"]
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
