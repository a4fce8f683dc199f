import math
import os
import re

import numpy as np
import pytest

from benches import cosim, function
from benches.gates import to_verilog
from benches.wires import WIRES, read_wires
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def case_edges(monkeypatch):
    """Every phase on 50 fF with its driver, timed from the case Liberty."""
    monkeypatch.setattr(cosim, "DRIVER_INPUT_F", {bus: {"rise": 20e-15, "fall": 40e-15}
                                                  for bus in ("ph_s", "ph_r", "ph_d", "ph_p")})
    text = read_case("sequencer_phases.spice")
    loads = {phase: 30e-15 for phase in cosim.PHASES}
    return cosim.phase_edges(cosim.phase_drivers(text), loads, read_case("flops.lib"), 0.06)


# wrapper
def test_wrapper_has_one_vector_each_way_and_the_check():
    text = cosim.wrapper(to_verilog(read_case("sequencer_cells.spice")))
    assert text.startswith("`timescale 1ns/1ps\n")
    assert "module csi_sequencer_cosim (input [2:0] controls, output [15:0] phases);" in text
    assert "wire clk = controls[2];" in text
    assert "wire comp_en = controls[0];" in text
    order = re.search(r"assign phases = \{(.*)\};", text).group(1).split(", ")
    assert order[0] == "ph_s[0]" and order[1] == "ph_s[1]" and order[-1] == "ph_p[3]" and len(order) == 16
    assert "if (rst_n === 1'b1 && !armed)" in text
    assert "if (armed && ^phases === 1'bx)" in text
    assert cosim.CHECK_LINE in text and cosim.UNKNOWN_LINE in text
    assert "sky130_fd_sc_hd__dfrtp_1 Xu1 (.CLK(clk), .D(next_0), .RESET_B(rst_n), .Q(ph_s0));" in text
    assert text.index("module csi_sequencer_cosim") < text.index("module csi_sequencer (")


def test_wrapper_compiles_with_the_kit(tmp_path):
    text = cosim.wrapper(to_verilog(read_case("sequencer_phases.spice")))
    image = cosim.compile_wrapper(text, str(tmp_path))
    assert os.path.getsize(image) > 0
    assert (tmp_path / "csi_sequencer_cosim.v").read_text() == text


def test_compile_fails_on_an_unknown_cell(tmp_path):
    text = read_case("sequencer_phases.spice").replace("sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(MeasurementError):
        cosim.compile_wrapper(cosim.wrapper(to_verilog(text)), str(tmp_path))


def test_compile_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog"):
        cosim.compile_wrapper(cosim.wrapper(to_verilog(read_case("sequencer_cells.spice"))), str(tmp_path))


def test_unknown_process_fails(tmp_path):
    with pytest.raises(MeasurementError, match="process"):
        cosim.build(str(tmp_path), {"process": "", "temp": 27, "vdd": 1.8}, read_wires(WIRES), [10.5e-9])


def test_missing_gate_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="gate netlist"):
        cosim.gate_netlist(str(tmp_path / "csi_sequencer.spice"))
    with pytest.raises(MeasurementError):
        cosim.build(str(tmp_path), {"process": "tt", "temp": 27, "vdd": 1.8}, read_wires(WIRES),
                    [10.5e-9], netlist=str(tmp_path / "csi_sequencer.spice"))


# drivers and Liberty
def test_phase_drivers_name_each_flop():
    drivers = cosim.phase_drivers(read_case("sequencer_phases.spice"))
    assert drivers["ph_s0"] == "sky130_fd_sc_hd__dfrtp_1"
    assert drivers["ph_d3"] == "sky130_fd_sc_hd__dfstp_1"
    assert len(drivers) == 16
    with pytest.raises(MeasurementError, match="ph_s1"):
        cosim.phase_drivers(read_case("sequencer_cells.spice"))


def test_liberty_nearest_in_temperature_then_supply(tmp_path):
    for name in ("tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_n40C_1v76", "ss_100C_1v60",
                 "ff_100C_1v95", "ff_100C_1v65", "ff_n40C_1v95"):
        (tmp_path / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    pick = lambda *corner: os.path.basename(cosim.liberty_file(*corner, folder=str(tmp_path)))
    assert pick("tt", 27, 1.8) == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert pick("ss", -40, 1.62) == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert pick("ss", -40, 1.70) == "sky130_fd_sc_hd__ss_n40C_1v76.lib"
    assert pick("ff", 105, 1.98) == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert pick("ff", 105, 1.62) == "sky130_fd_sc_hd__ff_100C_1v65.lib"
    with pytest.raises(MeasurementError):
        cosim.liberty_file("sf", 27, 1.8, folder=str(tmp_path))


def test_liberty_tables_give_the_known_edges(monkeypatch):
    edges = case_edges(monkeypatch)
    rtp, stp = edges["ph_s0"], edges["ph_d0"]
    # cell_rise = 0.2 + slew + 5 load, cell_fall = 0.3 + slew / 2 + 3 load (ns, pF) at 0.06 ns,
    # rising into 0.05 pF and falling into 0.07 pF
    assert rtp["rise"] == pytest.approx(0.51e-9)
    assert rtp["fall"] == pytest.approx(0.54e-9)
    assert stp["rise"] == pytest.approx(0.61e-9)
    assert rtp["t_rise"] == pytest.approx(0.5e-9)
    assert rtp["t_fall"] == pytest.approx(0.33e-9)
    assert rtp["resistance"] == pytest.approx(4000)
    assert rtp["load_rise"] == pytest.approx(50e-15)
    assert rtp["load_fall"] == pytest.approx(70e-15)


def test_liberty_refuses_a_garbled_or_missing_table():
    text = read_case("flops.lib")
    with pytest.raises(MeasurementError, match="no cell"):
        cosim.clock_to_q_tables(text, "sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(MeasurementError):
        cosim.clock_to_q_tables(text.replace('"0.26, 0.76"', '"0.26, 0.7x6"'), "sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(MeasurementError):
        cosim.clock_to_q_tables(text.replace('"0.26, 0.76"', '"0.26"'), "sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(MeasurementError, match="rising-edge"):
        cosim.clock_to_q_tables(text.replace('"rising_edge"', '"falling_edge"'), "sky130_fd_sc_hd__dfstp_1")
    table = cosim.clock_to_q_tables(text, "sky130_fd_sc_hd__dfrtp_1")["cell_rise"]
    with pytest.raises(MeasurementError):
        cosim.interpolate(table, 0.06, 0.2)


def test_port_lag_limits():
    assert cosim.port_lag(1e-9, 0.0) == pytest.approx(0.5e-9, rel=1e-6)
    assert cosim.port_lag(1e-15, 100e-12) == pytest.approx(math.log(2) * 100e-12, rel=1e-3)
    # a long ramp trails its RC by tau
    assert cosim.port_lag(10e-9, 100e-12) == pytest.approx(5e-9 + 100e-12, rel=1e-4)


# subcircuit
def test_delays_add_up_to_each_clock_to_q(monkeypatch):
    edges = case_edges(monkeypatch)
    shared, own = cosim.edge_delays(edges)
    fixed = cosim.TIMEPOINT_AFTER_S + cosim.ADC_DELAY_S + cosim.UNIT_DELAY_S
    for phase, edge in edges.items():
        for name in ("rise", "fall"):
            tau = edge["resistance"] * edge[f"load_{name}"]
            total = fixed + shared + own[phase][name] + cosim.port_lag(edge[f"t_{name}"], tau)
            assert total == pytest.approx(edge[name], abs=1e-13)
    assert min(delay for phase in own.values() for delay in phase.values()) == pytest.approx(1e-12)
    assert own["ph_d0"]["rise"] - own["ph_s0"]["rise"] == pytest.approx(0.1e-9)


def test_subcircuit_text(monkeypatch):
    edges = case_edges(monkeypatch)
    text = cosim.subcircuit("/run/csi_sequencer_cosim.vvp", 1.8, edges, [10.5e-9, 35.5e-9])
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "csi_sequencer_cosim"]
    assert header[2:] == ["clk", "rst_n", "comp_en"] + [f"{bus}{bit}" for bus in ("ph_s", "ph_r", "ph_d", "ph_p")
                                                       for bit in range(4)] + ["vdd", "vss"]
    assert "in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12" in text
    assert 'simulation="ivlng" sim_args=["/run/csi_sequencer_cosim.vvp"] delay=' in text
    assert "asequencer [clk_d rst_n_d comp_en_d] [ph_s0_d ph_s1_d" in text
    assert len(re.findall(r"^\.model \S+ d_cosim ", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^\.model \S+ dac_bridge out_low=0 out_high=1.8 t_rise=", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^\.model \S+ d_buffer rise_delay=\S+ fall_delay=", text, re.MULTILINE)) == 16
    assert "t_rise=5e-10 t_fall=3.3e-10" in text
    assert "rph_s0 ph_s0_q ph_s0 4000" in text
    assert "vsteps steps vss pwl(0 0 10.5010n 0 35.5010n 0)" in text
    assert text.rstrip().endswith(".ends csi_sequencer_cosim")
    with pytest.raises(MeasurementError):
        cosim.subcircuit("/run/csi_sequencer_cosim.vvp", 1.8, edges, [])


# unknown phases
CHECKED = "cosim: phase check armed at 310.501 ns\n"


def test_unknowns_counted_in_the_log():
    assert cosim.unknowns("ngspice\n" + CHECKED + "done\n") == 0
    marks = "".join(f"cosim: unknown phases 00000000000000x0 at {t}.000 ns\n" for t in (323, 348))
    assert cosim.unknowns(CHECKED + marks) == 2


def test_unknowns_need_the_armed_check():
    with pytest.raises(MeasurementError):
        cosim.unknowns("ngspice\ndone\n")
    with pytest.raises(MeasurementError):
        cosim.unknowns("cosim: unknown phases xxxxxxxxxxxxxxxx at 323.000 ns\n")


# clock to phase
def record():
    time = np.linspace(0, 60e-9, 60001)
    clock = np.clip((time - 10e-9) / 1e-9, 0, 1) - np.clip((time - 23.5e-9) / 1e-9, 0, 1) \
        + np.clip((time - 35e-9) / 1e-9, 0, 1)
    rise = np.clip((time - 10.5e-9 - 0.3e-9) / 0.1e-9 + 0.5, 0, 1)
    fall = 1 - np.clip((time - 35.5e-9 - 0.7e-9) / 0.1e-9 + 0.5, 0, 1)
    return {"time": time, "clk": 1.8 * clock, "ph_s0": 1.8 * rise * fall}


def test_clock_to_phase_known_delays():
    delays = cosim.clock_to_phase(record(), "clk", {"ph_s0": "ph_s0"}, 1.8, 1e-9)
    assert delays["ph_s0"]["rise"] == [pytest.approx(0.3e-9, abs=2e-12)]
    assert delays["ph_s0"]["fall"] == [pytest.approx(0.7e-9, abs=2e-12)]
    early = {"ph_s0": {"rise": 0.2e-9, "fall": 0.7e-9}}
    late = {"ph_s0": {"rise": 0.3e-9, "fall": 0.5e-9}}
    assert cosim.worst_delay_error(delays, early) == pytest.approx(0.1e-9, abs=2e-12)
    assert cosim.worst_delay_error(delays, late) == pytest.approx(0.2e-9, abs=2e-12)


def test_clock_to_phase_refuses_missing_edges():
    table = record()
    with pytest.raises(MeasurementError):
        cosim.clock_to_phase(table, "clk", {"ph_s1": "ph_s1"}, 1.8, 1e-9)
    with pytest.raises(MeasurementError):
        cosim.clock_to_phase(dict(table, ph_s0=np.zeros_like(table["time"])), "clk", {"ph_s0": "ph_s0"}, 1.8, 1e-9)
    with pytest.raises(MeasurementError):
        cosim.clock_to_phase(table, "clk", {"ph_s0": "ph_s0"}, 1.8, 50e-9)
    with pytest.raises(MeasurementError):
        cosim.worst_delay_error({}, {"ph_s0": {"rise": 0.2e-9, "fall": 0.7e-9}})


# function deck
def test_top_takes_the_cosimulated_sequencer():
    with open(os.path.join(function.ROOT, "netlist", "bacsint.spice")) as handle:
        top = handle.read()
    text = function.cosimulated_top(top, ".subckt csi_sequencer_cosim clk\n.ends csi_sequencer_cosim\n")
    assert re.search(r"^xsequencer clk rst_n .* vdd vss csi_sequencer_cosim$", text, re.MULTILINE)
    assert not re.search(r"\scsi_sequencer$", text, re.MULTILINE)
    assert text.index(".ends bacsint") < text.index(".subckt csi_sequencer_cosim")
    with pytest.raises(MeasurementError):
        function.cosimulated_top(top.replace("xsequencer", "xcounter"), "")


def test_cosimulated_control_saves_the_clock_and_phases():
    with open(function.DECK) as handle:
        deck = handle.read()
    text = function.cosimulated_control(deck)
    for command in ("save", "wrdata function.dat"):
        line = re.search(rf"^{command} .*$", text, re.MULTILINE).group(0)
        assert "v(clk)" in line and "v(xdut.ph_p3)" in line
        assert line.count("v(xdut.ph_r0)") == 1
    with pytest.raises(MeasurementError):
        function.cosimulated_control(text.replace("wrdata function.dat", "* wrdata function.dat"))


def test_clock_crossings_of_the_deck():
    with open(function.DECK) as handle:
        deck = handle.read()
    edges = function.clock_crossings(deck)
    assert edges[0] == pytest.approx(10.5e-9)
    assert edges[1] - edges[0] == pytest.approx(25e-9)
    assert edges[-1] < 4.12e-6 < edges[-1] + 25e-9
    with pytest.raises(MeasurementError):
        function.clock_crossings(deck.replace("pulse(0 {vdd} 10n", "pulse(0 {vdd} 10x"))
    with pytest.raises(MeasurementError):
        function.clock_crossings(deck.replace("tran 1n", "* tran 1n"))


def test_supply_figures_over_the_last_rotation():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1.2e-6, -5e-3, -2e-3)
    figures = function.supply_figures({"time": time, "i(vsupply)": current}, 0.05e-3)
    assert figures["idd_cosim_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idd_sequencer_ma"] == pytest.approx(0.05, rel=1e-9)
    assert figures["idd_ma"] == pytest.approx(2.05, rel=1e-3)
    assert list(function.supply_figures({"time": time, "i(vsupply)": current})) == ["idd_ma"]
    assert function.supply_figures({"time": time, "i(vsupply)": current})["idd_ma"] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        function.supply_figures({"time": time, "i(vsupply)": -current}, 0.05e-3)


def test_transistor_comparison_holds_the_tight_tolerance():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    loose = function.function_deck(env, 3, WIRES)
    tight = function.function_deck(env, 3, WIRES, tight=True)
    assert not re.search(r"^\.options trtol", loose, re.MULTILINE)
    assert re.search(r"^\.options trtol=1\n\.options klu$", tight, re.MULTILINE)
    assert re.search(r"^\.param trim_code=3$", tight, re.MULTILINE)


# a buffer that the flow placed between a flop and its port
def buffered_case():
    text = read_case("sequencer_phases.spice").replace(
        "Xph_s0 clk next rst_n vss vss vdd vdd ph_s0 sky130_fd_sc_hd__dfrtp_1",
        "Xph_s0 clk next rst_n vss vss vdd vdd q_s0 sky130_fd_sc_hd__dfrtp_1\n"
        "Xbuffer q_s0 vss vss vdd vdd ph_s0 sky130_fd_sc_hd__buf_4")
    return ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n" + text


def test_buffered_phase_adds_the_buffer_to_the_flop():
    drivers = cosim.phase_drivers(buffered_case())
    assert drivers["ph_s0"] == ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_4")
    assert drivers["ph_s1"] == "sky130_fd_sc_hd__dfrtp_1"
    liberty = read_case("flops.lib") + "\n" + read_case("buffer.lib")
    loads = {phase: 20e-15 for phase in cosim.PHASES}
    edges = cosim.phase_edges(drivers, loads, liberty, 0.06)
    # the flop into the buffer's 18 fF and 2 fF of wire, then the buffer into 20 fF and the driver's 50 fF
    assert edges["ph_s0"]["rise"] == pytest.approx((0.36 + 0.10 + 0.20 * 0.06 / 0.2) * 1e-9, rel=1e-6)
    assert edges["ph_s0"]["t_rise"] == pytest.approx((0.06 + 0.20 * 0.06 / 0.2) * 1e-9, rel=1e-6)
    assert edges["ph_s0"]["resistance"] == pytest.approx(1000, rel=1e-6)
    assert edges["ph_s0"]["cell"] == "sky130_fd_sc_hd__dfrtp_1+sky130_fd_sc_hd__buf_4"


def test_buffer_without_a_flop_fails():
    text = buffered_case().replace("Xph_s0 clk next rst_n vss vss vdd vdd q_s0 sky130_fd_sc_hd__dfrtp_1",
                                   "Xph_s0 next vss vss vdd vdd q_s0 sky130_fd_sc_hd__clkinv_1")
    with pytest.raises(MeasurementError, match="not driven by a flop"):
        cosim.phase_drivers(text)
    with pytest.raises(MeasurementError, match="input capacitance"):
        cosim.input_capacitance(read_case("flops.lib"), "sky130_fd_sc_hd__buf_4")
