import os
import subprocess
import sys

import pytest

from benches.function_2r import REPORT_HEADER, WIRES, compare, function_deck, read_reads
from measure.pairing import CompareError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_are_parsed():
    code, reads = read_reads(case("reads_2r_cosim.txt"))
    assert code == 3
    assert [read["range"] for read in reads] == ["fine", "fine", "coarse"]
    assert reads[1] == {"read": 1, "integrator": 2, "start_us": 1.3106, "range": "fine", "vout": 0.6955}


def test_differences_and_ranges():
    lines = compare(case("reads_2r_cosim.txt"), case("reads_2r_transistor.txt"))
    assert lines[0].split()[:3] == ["read", "integrator", "start_us"]
    assert [line.split()[-1] for line in lines[1:4]] == ["0.50", "-2.00", "0.00"]
    assert lines[3].split()[3:5] == ["coarse", "fine"]
    assert lines[-2] == "range_differences = 1"
    assert lines[-1] == "largest_mv = -2.00"


def test_largest_keeps_its_sign_in_both_orders():
    lines = compare(case("reads_2r_transistor.txt"), case("reads_2r_cosim.txt"))
    assert lines[-1] == "largest_mv = 2.00"


@pytest.mark.parametrize("name", ["absent.txt", "reads_2r_garbled.txt", "reads_2r_header_only.txt",
                                  "reads_cosim.txt"])
def test_bad_reads_fail(name):
    with pytest.raises(CompareError):
        read_reads(case(name))


def test_report_header_is_what_the_bench_writes():
    with open(case("reads_2r_cosim.txt")) as handle:
        assert handle.read().splitlines()[1].split() == REPORT_HEADER


def test_command_line_fails_on_a_bad_file():
    command = [sys.executable, "-m", "benches.function_2r", "--compare", case("reads_2r_cosim.txt")]
    result = subprocess.run(command + [case("reads_2r_garbled.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "line 4" in result.stderr
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    result = subprocess.run(command + [case("reads_2r_transistor.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "largest_mv = -2.00"


def test_transistor_deck_keeps_the_routed_sequencer():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    transistor = function_deck(env, 5, WIRES)
    assert ".options trtol=1\n.options klu" in transistor
    assert "csi_sequencer_2r_cosim" not in transistor
    assert ".param trim_code=5" in transistor
    cosimulated = function_deck(env, 5, WIRES, ".subckt csi_sequencer_2r_cosim clk\n.ends")
    assert "trtol" not in cosimulated
    assert cosimulated.count(" csi_sequencer_2r_cosim\n") == 1
