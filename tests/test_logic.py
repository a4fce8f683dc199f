import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from benches import logic
from benches.gates import PORTS, check_same_block, port_list, to_verilog
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

TWO_RANGE = "csi_sequencer_2r"
PHASE_PORTS = [f"{bus}{bit}" for bus in ("ph_s", "ph_r", "ph_d", "ph_p") for bit in range(4)]


def read_case(name):
    return (CASES / name).read_text()


def kit_verilog():
    folder = os.path.join(logic.kit_folder(), "verilog")
    return [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]


# port lists
def test_port_lists_of_both_sequencers():
    assert port_list("csi_sequencer") == ["clk", "rst_n", "comp_en"] + PHASE_PORTS + ["vdd", "vss"]
    assert port_list(TWO_RANGE) == (["clk", "rst_n", "comp_en", "decision"] + PHASE_PORTS
                                    + ["strobe", "mux_c", "mux_f", "rng", "vdd", "vss"])
    with pytest.raises(MeasurementError):
        port_list("csi_sequencer_3r")


# gate netlist to Verilog
def test_two_range_gates_declare_every_port_once():
    verilog = to_verilog(read_case("sequencer_2r_cells.spice"), TWO_RANGE)
    assert verilog.startswith("module csi_sequencer_2r (input clk, input rst_n, input comp_en, input decision,\n")
    assert "output [3:0] ph_p, output strobe, output mux_c, output mux_f, output rng);" in verilog
    assert "sky130_fd_sc_hd__dfrtp_1 Xu1 (.CLK(clk), .D(decision), .RESET_B(rst_n), .Q(rng));" in verilog
    assert "sky130_fd_sc_hd__clkinv_1 Xu0 (.A(decision), .Y(fine));" in verilog
    assert "  wire fine;" in verilog
    for port in ("decision", "rng", "mux_f", "clk"):
        assert f"  wire {port};" not in verilog
    assert "assign ph_p[3] = ph_p3;" in verilog


def test_two_range_gates_refuse_other_ports():
    text = read_case("sequencer_2r_cells.spice")
    with pytest.raises(MeasurementError):
        to_verilog(text.replace("strobe mux_c mux_f rng", "strobe mux_f mux_c rng"), TWO_RANGE)
    with pytest.raises(MeasurementError):
        to_verilog(text.replace("comp_en decision ph_s0", "comp_en ph_s0"), TWO_RANGE)
    with pytest.raises(MeasurementError):
        to_verilog(text)
    with pytest.raises(MeasurementError):
        to_verilog(read_case("sequencer_cells.spice"), TWO_RANGE)


def test_two_range_block_must_hold_the_gate_devices():
    gates = read_case("sequencer_2r_cells.spice")
    kit = read_case("sequencer_drawn.spice")
    assert check_same_block(gates, gates + kit, kit, TWO_RANGE) == 44
    with pytest.raises(MeasurementError):
        check_same_block(gates, gates.replace("Xu2 clk", "* Xu2 clk") + kit, kit, TWO_RANGE)


# gate run in Icarus
def test_two_range_gates_simulate_with_the_kit(tmp_path):
    gates = tmp_path / "gates.v"
    gates.write_text(to_verilog(read_case("sequencer_2r_cells.spice"), TWO_RANGE))
    bench = str(CASES / "sequencer_2r_probe_tb.sv")
    figures = logic.simulate(str(tmp_path), "gates", [bench, str(gates)] + kit_verilog(),
                             defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
    assert figures == {"failures": 0, "unknowns": 0}


def test_swapped_range_outputs_fail_the_probe(tmp_path):
    text = read_case("sequencer_2r_cells.spice").replace("vdd rng sky130", "vdd swap sky130")
    text = text.replace("vdd mux_f sky130", "vdd rng sky130").replace("vdd swap sky130", "vdd mux_f sky130")
    gates = tmp_path / "gates.v"
    gates.write_text(to_verilog(text, TWO_RANGE))
    bench = str(CASES / "sequencer_2r_probe_tb.sv")
    figures = logic.simulate(str(tmp_path), "gates", [bench, str(gates)] + kit_verilog(),
                             defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
    assert figures == {"failures": 2, "unknowns": 0}


def test_simulation_without_a_module_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iverilog"):
        logic.simulate(str(tmp_path), "rtl", [str(CASES / "sequencer_2r_probe_tb.sv")])


# bench entry
def test_every_design_names_existing_sources():
    assert sorted(logic.DESIGNS) == sorted(PORTS) == sorted(run_flow.DESIGNS)
    for design in logic.DESIGNS.values():
        for source in (design.bench,) + tuple(design.rtl):
            assert (ROOT / source).is_file()
    assert logic.DESIGNS["csi_sequencer"] == logic.Design(logic.BENCH, (logic.RTL,), logic.GATE_NETLIST)


def test_logic_refuses_an_unknown_design():
    with pytest.raises(SystemExit):
        logic.main(["--design", "csi_sequencer_3r"])


def test_logic_fails_without_the_gate_netlist(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.DESIGNS, TWO_RANGE, logic.DESIGNS[TWO_RANGE]._replace(gates=str(tmp_path / "none.spice")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(MeasurementError, match="make build"):
        logic.main(["--design", TWO_RANGE])


def test_logic_fails_without_the_simulated_netlist(tmp_path, monkeypatch):
    gates = tmp_path / "gates.spice"
    gates.write_text(read_case("sequencer_2r_cells.spice"))
    monkeypatch.setitem(logic.DESIGNS, TWO_RANGE, logic.DESIGNS[TWO_RANGE]._replace(gates=str(gates)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        logic.main(["--design", TWO_RANGE])


# flow entry
REPORT = """\
corner slow
worst slack max 11.0616
worst slack min 0.6228
corner fast
worst slack max 12.1377
worst slack min 0.1777
"""


def write_flow_run(root, design):
    stage = run_flow.stage(design)
    reports = root / "reports" / stage
    logs = root / "logs" / stage
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / run_flow.CORNER_REPORT).write_text(REPORT)
    (reports / "6_finish.rpt").write_text("worst slack max 11.06\n")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n"
                                        "[INFO ANT-0002] Found 0 net violations.\n")
    (reports / "5_route_drc.rpt").write_text("")
    return root


def test_flow_designs_keep_apart():
    old, new = run_flow.DESIGNS["csi_sequencer"], run_flow.DESIGNS[TWO_RANGE]
    assert old.config == ROOT / "flow" / "config.mk"
    assert old.work == ROOT / "build" / "flow"
    assert run_flow.STAGE == Path("sky130hd") / "csi_sequencer" / "base"
    assert new.config.is_file()
    assert new.work != old.work and new.gates != old.gates
    assert run_flow.stage(TWO_RANGE) == Path("sky130hd") / TWO_RANGE / "base"


def test_flow_collects_the_two_range_stage(tmp_path):
    work = write_flow_run(tmp_path, TWO_RANGE)
    setup, hold, violations = run_flow.collect(work, run_flow.stage(TWO_RANGE))
    assert setup == pytest.approx(11.0616)
    assert hold == pytest.approx(0.1777)
    assert violations == 0
    with pytest.raises(run_flow.ReportError):
        run_flow.collect(work)


def test_flow_refuses_an_unknown_design():
    with pytest.raises(SystemExit):
        run_flow.main(["--design", "csi_sequencer_3r"])


def test_flow_under_signoff_needs_the_simulated_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert run_flow.main(["--design", TWO_RANGE]) == 1


def test_flow_matches_the_two_range_gates_to_the_routed_block(tmp_path):
    results = tmp_path / "results" / run_flow.stage(TWO_RANGE)
    results.mkdir(parents=True)
    routed = read_case("sequencer_2r_routed.v")
    (results / run_flow.CELL_NETLIST).write_text(routed)
    gates = tmp_path / "gates.spice"
    shutil.copy(CASES / "sequencer_2r_cells.spice", gates)
    simulated = tmp_path / "simulated.spice"
    simulated.write_text(gates.read_text() + Path(run_flow.kit_cells()).read_text())

    # nineteen clkinv_1 of 3 devices and two dfrtp_1 of 28 in the kit
    assert run_flow.check_simulated(tmp_path, simulated, gates, TWO_RANGE) == 19 * 3 + 2 * 28
    (results / run_flow.CELL_NETLIST).write_text(routed.replace("clkinv_1 _00_", "inv_2 _00_"))
    with pytest.raises(run_flow.ReportError):
        run_flow.check_simulated(tmp_path, simulated, gates, TWO_RANGE)
