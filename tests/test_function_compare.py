import os
import subprocess
import sys

import pytest

from measure.pairing import CompareError, pair
from scripts.function_compare import main, read_reads

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_are_parsed():
    code, reads = read_reads(case("reads_cosim.txt"))
    assert code == 3
    assert [read["integrator"] for read in reads] == [1, 2, 3, 0]
    assert reads[1]["start_us"] == pytest.approx(1.3106)
    assert reads[1]["vout"] == pytest.approx(0.55450)


def test_differences_have_their_sign():
    differences = pair(read_reads(case("reads_cosim.txt")), read_reads(case("reads_transistor.txt")))
    assert differences == pytest.approx([0.30e-3, -0.45e-3, 0.0, 0.20e-3], abs=1e-9)


@pytest.mark.parametrize("first, second, largest", [("reads_cosim.txt", "reads_transistor.txt", "-0.45"),
                                                    ("reads_transistor.txt", "reads_cosim.txt", "0.45")])
def test_largest_is_picked_in_either_order(capsys, first, second, largest):
    main([case(first), case(second)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[-1] == "difference_mV"
    assert len(lines) == 6
    assert lines[-1] == f"largest_mv = {largest}"
    assert lines[2].split()[-1] == ("-0.45" if largest.startswith("-") else "0.45")


@pytest.mark.parametrize("name", ["absent.txt", "reads_short.txt", "reads_garbled.txt", "reads_late.txt",
                                  "reads_integrator.txt"])
def test_bad_pair_fails(name):
    with pytest.raises(CompareError):
        main([case("reads_cosim.txt"), case(name)])


def test_script_exits_non_zero_on_a_bad_pair():
    result = subprocess.run([sys.executable, "-m", "scripts.function_compare", case("reads_cosim.txt"),
                             case("reads_short.txt")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "4 Reads in the co-simulated run, 3 in the transistor run" in result.stderr
