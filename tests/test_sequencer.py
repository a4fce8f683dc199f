import os

import numpy as np
import pytest

from benches import sequencer
from benches.wires import load, read_wires
from measure.edges import compare, phase_edges, read_reference
from measure.waveform import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
PHASES = ("ph_s0", "ph_d0", "ph_p1")
VDD = 1.8
TIME = np.arange(0, 400e-9, 0.05e-9)
CLOCKS = [310.5e-9, 335.5e-9, 360.5e-9, 385.5e-9]


def case(name):
    return os.path.join(CASES, name)


def ramp(center, edge=0.2e-9):
    return np.clip((TIME - center) / edge + 0.5, 0, 1)


def wave(start, changes):
    """A phase that starts at level start (0 or 1) and changes at each given time."""
    values = np.full_like(TIME, float(start))
    sign = 1 - 2 * start
    for instant in changes:
        values = values + sign * ramp(instant)
        sign = -sign
    return VDD * values


def record(**phases):
    """A record of the toy list: every phase edge 0.5 ns after its clock unless a phase is given."""
    clock = sum(ramp(10.5e-9 + 25e-9 * k, 1e-9) - ramp(23e-9 + 25e-9 * k, 1e-9) for k in range(16))
    table = {"time": TIME, "clk": VDD * clock, "rst_n": VDD * ramp(300.5e-9, 1e-9)}
    table["ph_s0"] = wave(0, [CLOCKS[1] + 0.5e-9, CLOCKS[3] + 0.5e-9])
    # ph_d0 comes up with the supply, before reset ends
    table["ph_d0"] = wave(0, [50e-9, CLOCKS[1] + 0.5e-9, CLOCKS[3] + 0.5e-9])
    table["ph_p1"] = wave(0, [CLOCKS[0] + 0.5e-9, CLOCKS[2] + 0.5e-9])
    table.update(phases)
    return table


def judge(table, path="sequencer_edges.txt"):
    return compare(table, read_reference(case(path), PHASES), VDD, PHASES)


def test_clean_record_matches():
    result = judge(record())
    assert result["wrong_edges"] == 0
    assert result["edges"] == 6
    assert result["clock_edges"] == 4
    assert result["delay_s"] == pytest.approx(0.5e-9, abs=0.02e-9)
    assert result["skew_s"] == pytest.approx(0, abs=0.02e-9)


def test_delay_is_the_mean_of_every_edge():
    table = record(ph_p1=wave(0, [CLOCKS[0] + 2.9e-9, CLOCKS[2] + 0.5e-9]))
    result = judge(table)
    assert result["wrong_edges"] == 0
    assert result["delay_s"] == pytest.approx((5 * 0.5e-9 + 2.9e-9) / 6, abs=0.02e-9)
    assert result["delay_rise_s"] == pytest.approx((2 * 0.5e-9 + 2.9e-9) / 3, abs=0.02e-9)
    assert result["delay_fall_s"] == pytest.approx(0.5e-9, abs=0.02e-9)


@pytest.mark.parametrize("first, second", [(0.3e-9, 1.0e-9), (1.0e-9, 0.3e-9)])
def test_skew_is_the_worst_clock_edge(first, second):
    table = record(ph_s0=wave(0, [CLOCKS[1] + 0.4e-9 + first, CLOCKS[3] + 0.4e-9]),
                   ph_d0=wave(0, [50e-9, CLOCKS[1] + 0.4e-9, CLOCKS[3] + 0.4e-9 + second]))
    result = judge(table)
    assert result["wrong_edges"] == 0
    assert result["skew_s"] == pytest.approx(1.0e-9, abs=0.02e-9)


def test_skew_ignores_which_phase_leads():
    table = record(ph_d0=wave(0, [50e-9, CLOCKS[1] + 1.2e-9, CLOCKS[3] + 0.5e-9]),
                   ph_s0=wave(0, [CLOCKS[1] + 0.4e-9, CLOCKS[3] + 0.9e-9]))
    assert judge(table)["skew_s"] == pytest.approx(0.8e-9, abs=0.02e-9)


def test_extra_edge():
    table = record(ph_p1=wave(0, [CLOCKS[0] + 0.5e-9, CLOCKS[2] + 0.5e-9, CLOCKS[3] + 0.5e-9]))
    result = judge(table)
    assert result["wrong_edges"] == 1
    assert result["wrong"] == ["ph_p1 rise on clock edge 4, not in the RTL"]


def test_missing_edge():
    result = judge(record(ph_s0=wave(0, [CLOCKS[1] + 0.5e-9])))
    assert result["wrong_edges"] == 1
    assert result["wrong"] == ["ph_s0 fall on clock edge 4 missing"]


def test_edge_on_another_clock_edge():
    result = judge(record(ph_p1=wave(0, [CLOCKS[0] + 0.5e-9, CLOCKS[1] + 0.5e-9])))
    assert result["wrong_edges"] == 2


def test_late_edge_belongs_to_the_next_clock_edge():
    result = judge(record(ph_p1=wave(0, [CLOCKS[0] + 25.5e-9, CLOCKS[2] + 0.5e-9])))
    assert result["wrong_edges"] == 2


def test_glitch_on_a_moving_phase():
    changes = [CLOCKS[0] + 0.5e-9, CLOCKS[2] + 0.5e-9, CLOCKS[2] + 1.5e-9, CLOCKS[2] + 2.5e-9]
    result = judge(record(ph_p1=wave(0, changes)))
    assert result["wrong_edges"] == 2


def test_glitch_on_a_quiet_phase():
    changes = [50e-9, CLOCKS[1] + 0.5e-9, CLOCKS[2] + 0.5e-9, CLOCKS[2] + 1.5e-9, CLOCKS[3] + 0.5e-9]
    result = judge(record(ph_d0=wave(0, changes)))
    assert result["wrong_edges"] == 2


def test_swapped_rise_and_fall():
    result = judge(record(ph_p1=wave(1, [CLOCKS[0] + 0.5e-9, CLOCKS[2] + 0.5e-9])))
    assert result["wrong_edges"] == 5


def test_wrong_level_at_release_counts():
    result = judge(record(ph_d0=wave(0, [CLOCKS[3] + 0.5e-9])))
    assert sorted(result["wrong"]) == ["ph_d0 fall on clock edge 2 missing", "ph_d0 is 0 at the release, the RTL has 1"]
    result = judge(record(ph_d0=wave(0, [305e-9, CLOCKS[1] + 0.5e-9, CLOCKS[3] + 0.5e-9])))
    assert result["wrong_edges"] == 2
    assert "ph_d0 rise on clock edge 0, not in the RTL" in result["wrong"]


def test_edges_before_release_are_not_compared():
    table = record(ph_s0=wave(0, [60e-9, 80e-9, CLOCKS[1] + 0.5e-9, CLOCKS[3] + 0.5e-9]))
    assert judge(table)["wrong_edges"] == 0


def test_phase_edges_in_time_order():
    edges = phase_edges(TIME, wave(1, [100e-9, 200e-9]), VDD / 2)
    assert [direction for _, direction in edges] == ["fall", "rise"]
    assert edges[0][0] == pytest.approx(100e-9, abs=0.02e-9)


@pytest.mark.parametrize("name", ["absent.txt", "sequencer_edges_cut.txt", "sequencer_edges_garbled.txt",
                                  "sequencer_edges_unknown.txt", "sequencer_edges_no_level.txt",
                                  "sequencer_edges_end.txt"])
def test_bad_rtl_list_fails(name):
    with pytest.raises(MeasurementError):
        read_reference(case(name), PHASES)


def test_bad_record_fails():
    with pytest.raises(MeasurementError):
        read_table(case("sequencer_record_garbled.dat"))
    table = record()
    del table["ph_p1"]
    with pytest.raises(MeasurementError):
        judge(table)


def test_record_against_another_stimulus_fails():
    short = {name: values[TIME < 370e-9] for name, values in record().items()}
    with pytest.raises(MeasurementError):
        judge(short)
    table = record(clk=record()["clk"] * 0 + VDD * ramp(312e-9, 1e-9))
    with pytest.raises(MeasurementError):
        judge(table)
    with pytest.raises(MeasurementError):
        judge(record(rst_n=np.zeros_like(TIME)))


def test_deck_uses_the_include_and_a_supply_of_its_own():
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": ".", "vdd": 1.8}
    text = sequencer.deck(env, sequencer.stop_s(2), "sequencer.dat")
    # the loads come from the committed wire list, which moves with the macro
    wires = read_wires()
    for net in ("ph_d3", "s9_b_3"):
        assert f"cwire_{net} {net} 0 {load(wires, net):.5g}" in text
    assert text.count("vdd_driver 0 csi_nonoverlap") == 4
    assert ".options trtol=1" in text and "set num_threads=1" in text
    assert "tran 0.1n 1905n" in text
    assert "tran 0.1n 1505n" in sequencer.deck(env, sequencer.ARMED_S + sequencer.ROTATION_S + 5e-9, "alone.dat")
    # the current window opens at the first Read slot, two slots after the release
    assert sequencer.ARMED_S == pytest.approx(700e-9)



def test_rtl_list_of_the_sequencer(tmp_path):
    listed = sequencer.reference(str(tmp_path), 64)
    assert len(listed["clocks"]) == 64
    assert listed["clocks"][0] == pytest.approx(310.5e-9)
    assert listed["release"] == pytest.approx(300.5e-9)
    assert listed["levels"]["ph_d1"] == 1 and listed["levels"]["ph_p1"] == 0
    first = sorted(edge for edge in listed["edges"] if edge[2] == 1)
    assert first == [("ph_d1", "fall", 1), ("ph_p1", "rise", 1)]


def test_edge_runs_and_current_runs_take_their_own_tolerance():
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": ".", "vdd": 1.8}
    edges = sequencer.deck(env, sequencer.stop_s(2), "sequencer.dat", sequencer.EDGE_TOLERANCE)
    alone = sequencer.deck(env, sequencer.ARMED_S + sequencer.ROTATION_S + 5e-9, "alone.dat")
    assert ".options trtol=3" in edges and "trtol=1" not in edges
    assert ".options trtol=1" in alone and "trtol=3" not in alone
    for untried in (2, 7, 0):
        with pytest.raises(MeasurementError):
            sequencer.deck(env, sequencer.stop_s(2), "sequencer.dat", untried)
