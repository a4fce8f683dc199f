import os

import numpy as np
import pytest

from benches import sequencer_2r
from benches.sequencer_2r import SIGNALS, decision_start, fine_window, judge, reference
from measure.edges import read_reference
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
TIME = np.arange(0, 1905e-9, 0.05e-9)
EDGE_S = 0.2e-9
DELAY_S = 0.5e-9
ALL = SIGNALS + ("decision",)


def case(name):
    return os.path.join(CASES, name)


def listed():
    return read_reference(case("sequencer_2r_edges.txt"), ALL)


def wave(start, changes):
    """A level that starts at start (0 or 1) and toggles at each given time, with 0.2 ns edges."""
    points = [0.0]
    levels = [float(start)]
    level = float(start)
    for instant in sorted(changes):
        points += [instant - EDGE_S / 2, instant + EDGE_S / 2]
        levels += [level, 1 - level]
        level = 1 - level
    return VDD * np.interp(TIME, points, levels)


def record(late=None, **replaced):
    """A record of the RTL's list: every edge DELAY_S after its clock, or later by late[(name, edge)]."""
    late = late or {}
    reference = listed()
    clock = []
    for k in range(77):
        clock += [10.5e-9 + 25e-9 * k, 23e-9 + 25e-9 * k]
    table = {"time": TIME, "clk": wave(0, clock), "rst_n": wave(0, [reference["release"]])}
    for name in ALL:
        changes = [reference["clocks"][edge - 1] + DELAY_S + late.get((name, edge), 0.0)
                   for signal, _, edge in reference["edges"] if signal == name]
        table[name] = wave(reference["levels"][name], changes)
    table.update(replaced)
    return table


def edges_of(name):
    return [(direction, edge) for signal, direction, edge in listed()["edges"] if signal == name]


def test_rtl_list_of_the_two_range_sequencer(tmp_path):
    found = reference(str(tmp_path), 64, 1)
    assert found == listed()
    assert edges_of("strobe")[:4] == [("rise", 18), ("fall", 19), ("rise", 26), ("fall", 27)]
    assert edges_of("mux_f") == [("rise", 19), ("fall", 25), ("rise", 27), ("fall", 33)]
    assert edges_of("mux_c")[:3] == [("rise", 35), ("fall", 41), ("rise", 43)]
    assert edges_of("rng") == [("rise", 35)]
    assert edges_of("decision") == [("fall", 18), ("rise", 34)]


def test_rtl_list_from_a_low_decision(tmp_path):
    found = reference(str(tmp_path), 64, 0)
    assert found["levels"]["decision"] == 0
    assert [edge for edge in found["edges"] if edge[0] == "decision"] == [("decision", "rise", 34)]
    assert [edge for edge in found["edges"] if edge[0] != "decision"] == \
        [edge for edge in listed()["edges"] if edge[0] != "decision"]


def test_fine_window_crosses_vth_mid_edge():
    high, low = fine_window()
    assert high == pytest.approx(1100.5e-9, abs=1e-12)
    assert low == pytest.approx(1900.5e-9, abs=1e-12)


def test_clean_record_matches():
    result = judge(record(), listed(), VDD)
    assert result["wrong_edges"] == 0
    assert result["decision_wrong_edges"] == 0
    assert result["decision_edges"] == 2
    assert result["edges"] == len(listed()["edges"]) - 2
    assert result["clock_edges"] == 64
    assert result["delay_s"] == pytest.approx(DELAY_S, abs=0.02e-9)
    assert result["skew_s"] == pytest.approx(0, abs=0.02e-9)


@pytest.mark.parametrize("first, second", [(0.3e-9, 1.0e-9), (1.0e-9, 0.3e-9)])
def test_skew_takes_phases_and_range_outputs_together(first, second):
    table = record(late={("mux_c", 35): first, ("strobe", 35): second})
    result = judge(table, listed(), VDD)
    assert result["wrong_edges"] == 0
    assert result["skew_s"] == pytest.approx(1.0e-9, abs=0.02e-9)
    table = record(late={("rng", 35): first, ("ph_s0", 33): second})
    assert judge(table, listed(), VDD)["skew_s"] == pytest.approx(max(first, second), abs=0.02e-9)


def test_slow_decision_leaves_the_skew_alone():
    result = judge(record(late={("decision", 34): 8e-9}), listed(), VDD)
    assert result["wrong_edges"] == 0
    assert result["skew_s"] == pytest.approx(0, abs=0.02e-9)


def test_swapped_selects():
    table = record()
    table["mux_c"], table["mux_f"] = table["mux_f"], table["mux_c"]
    result = judge(table, listed(), VDD)
    assert result["wrong_edges"] == 2 * (len(edges_of("mux_c")) + len(edges_of("mux_f")))
    assert "mux_c rise on clock edge 19, not in the RTL" in result["wrong"]
    assert "mux_f rise on clock edge 35, not in the RTL" in result["wrong"]


def test_missing_range_edge():
    result = judge(record(rng=wave(0, [])), listed(), VDD)
    assert result["wrong"] == ["rng rise on clock edge 35 missing"]
    assert result["wrong_edges"] == 1


def test_decision_on_another_clock_edge_counts():
    result = judge(record(late={("decision", 34): 25e-9}), listed(), VDD)
    assert result["decision_wrong_edges"] == 2
    assert result["wrong_edges"] == 2
    assert "decision rise on clock edge 35, not in the RTL" in result["wrong"]


def test_level_of_the_decision_at_the_release():
    assert decision_start(record(), VDD) == 1
    assert decision_start(record(decision=wave(0, [1200e-9])), VDD) == 0
    with pytest.raises(MeasurementError):
        decision_start(record(rst_n=np.zeros_like(TIME)), VDD)


@pytest.mark.parametrize("name", ["absent.txt", "sequencer_2r_edges_garbled.txt", "sequencer_2r_edges_no_level.txt",
                                  "sequencer_edges.txt"])
def test_bad_rtl_list_fails(name):
    with pytest.raises(MeasurementError):
        read_reference(case(name), ALL)


@pytest.mark.parametrize("name", ["decision", "mux_f"])
def test_record_without_a_signal_fails(name):
    table = record()
    del table[name]
    with pytest.raises(MeasurementError):
        judge(table, listed(), VDD)


def test_deck_keeps_the_fine_source_and_saves_the_decision():
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": ".", "vdd": 1.8}
    text = sequencer_2r.deck(env, sequencer_2r.stop_s(2), "sequencer_2r.dat")
    assert "vfine fine_source 0 pulse(1.1 1.4 1100n 1n 1n 799n 1600n)" in text
    assert "vthreshold vth_source 0 1.25" in text
    assert "v(decision)" in text and "v(rng)" in text
    assert ".options trtol=1" in text and "set num_threads=1" in text
    assert "tran 0.1n 1905n" in text
