import os
import shutil

import pytest

from scripts import simulation_time

CASES = os.path.join(os.path.dirname(__file__), "cases", "simulation_time")
START = 1_800_000_000


def runs(tmp_path, changes=None):
    """A copy of the case's run folders with the write times of its times.txt, moved by changes."""
    root = tmp_path / "signoff"
    shutil.copytree(CASES, root, ignore=shutil.ignore_patterns("times.txt"))
    with open(os.path.join(CASES, "times.txt")) as handle:
        for line in handle:
            path, seconds = line.split()
            seconds = (changes or {}).get(path, float(seconds))
            os.utime(root / path, (START + seconds, START + seconds))
    return root


def rows(lines):
    found = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("configuration", "---"):
            found[(cells[0], cells[1], cells[2])] = (cells[3], cells[4])
    return found


def test_known_times_of_each_bench_and_corner(tmp_path):
    lines, complete = simulation_time.table(str(runs(tmp_path)), ["bacsint", "csi_nonoverlap"])
    table = rows(lines)
    assert complete
    assert table[("bacsint", "offset", "tt")] == ("2", "240")
    assert table[("bacsint", "sequencer", "ss_cold")] == ("1", "300")
    assert table[("csi_nonoverlap", "nonoverlap", "tt")] == ("1", "22")
    assert table[("bacsint", "all", "")] == ("3", "540")
    assert table[("every configuration", "all", "")] == ("4", "562")


def test_unequal_runs_in_both_orders(tmp_path):
    longer = {"bacsint/spec/offset/tt_sample_1/command.log": 200,
              "bacsint/spec/offset/tt_sample_2/command.log": 50}
    table = rows(simulation_time.table(str(runs(tmp_path, longer)), ["bacsint"])[0])
    assert table[("bacsint", "offset", "tt")] == ("2", "240")


def test_a_log_that_ends_before_its_command_fails(tmp_path):
    swapped = {"bacsint/spec/sequencer/ss_cold/command.log.cmd": 305,
               "bacsint/spec/sequencer/ss_cold/command.log": 5}
    lines, complete = simulation_time.table(str(runs(tmp_path, swapped)), ["bacsint"])
    assert not complete
    assert rows(lines)[("bacsint", "sequencer", "ss_cold")] == ("1", "missing")
    assert rows(lines)[("bacsint", "offset", "tt")] == ("2", "240")


def test_a_garbled_command_file_fails(tmp_path):
    root = runs(tmp_path)
    (root / "bacsint/spec/offset/tt_sample_2/command.log.cmd").write_text("\x00\x13 garbled\n")
    lines, complete = simulation_time.table(str(root), ["bacsint"])
    assert not complete
    assert rows(lines)[("bacsint", "offset", "tt")] == ("2", "missing")


def test_a_run_without_its_log_fails(tmp_path):
    root = runs(tmp_path)
    os.remove(root / "csi_nonoverlap/spec/nonoverlap/tt/post.log")
    lines, complete = simulation_time.table(str(root), ["csi_nonoverlap"])
    assert not complete
    assert rows(lines)[("csi_nonoverlap", "nonoverlap", "tt")] == ("1", "missing")
    with pytest.raises(simulation_time.TimeError):
        simulation_time.tool_seconds(str(root / "csi_nonoverlap/spec/nonoverlap/tt"))


def test_a_run_folder_with_no_tool_fails(tmp_path):
    root = runs(tmp_path)
    (root / "bacsint/spec/offset/tt_sample_3").mkdir()
    lines, complete = simulation_time.table(str(root), ["bacsint"])
    assert not complete
    assert rows(lines)[("bacsint", "offset", "tt")] == ("3", "missing")


def test_a_missing_configuration_fails(tmp_path):
    lines, complete = simulation_time.table(str(runs(tmp_path)), ["bacsint", "bacsint_2r"])
    assert not complete
    assert rows(lines)[("bacsint_2r", "", "")][1].startswith("missing")
    assert rows(lines)[("every configuration", "all", "")] == ("3", "540")


def test_a_missing_root_fails(tmp_path, capsys):
    assert simulation_time.main([str(tmp_path / "nothing"), "bacsint"]) == 1
    assert "missing" in capsys.readouterr().err
    assert simulation_time.main([str(runs(tmp_path)), "bacsint"]) == 0
    assert "| bacsint | offset | tt | 2 | 240 |" in capsys.readouterr().out


def test_corner_of_a_sample_folder():
    assert simulation_time.corner_of("ss_cold_sample_12") == "ss_cold"
    assert simulation_time.corner_of("ff_hot") == "ff_hot"


def test_fault_reruns_are_counted_by_bench_and_corner(tmp_path):
    lines, complete = simulation_time.table(str(runs(tmp_path)), ["csi_bias"])
    table = rows(lines)
    assert complete
    assert table[("csi_bias", "phase_margin", "tt")] == ("1", "12")
    assert table[("csi_bias", "fault bias_mirror_width: inl", "ss_cold")] == ("1", "30")
    assert table[("csi_bias", "fault bias_mirror_width: inl", "tt")] == ("1", "7")
    assert table[("csi_bias", "all", "")] == ("3", "49")


def test_a_fault_rerun_without_its_log_fails(tmp_path):
    root = runs(tmp_path)
    os.remove(root / "csi_bias/faults/bias_mirror_width/run/spec/inl/tt/command.log")
    lines, complete = simulation_time.table(str(root), ["csi_bias"])
    assert not complete
    assert rows(lines)[("csi_bias", "fault bias_mirror_width: inl", "tt")] == ("1", "missing")
