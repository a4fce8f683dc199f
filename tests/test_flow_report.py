import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

STAGE = run_flow.STAGE

SLOW_FIRST = """\
corner slow
worst slack max 17.4884
worst slack min 0.8225
corner fast
worst slack max 19.2667
worst slack min 0.2748
"""

FAST_FIRST = """\
corner fast
worst slack max -0.3100
worst slack min 1.2000
corner slow
worst slack max 2.5000
worst slack min -0.0400
"""

FINISH = """\
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 17.49

==========================================================================
finish report_clock_min_period
--------------------------------------------------------------------------
clk period_min = 7.51 fmax = 133.13
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 41.0, 12.0 ) - ( 41.1, 12.2 ) on Layer met2
"""


def write_run(root, corner=SLOW_FIRST, finish=FINISH, route=ROUTE_LOG, drc=DRC_REPORT):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in [
        (reports, run_flow.CORNER_REPORT, corner),
        (reports, "6_finish.rpt", finish),
        (logs, "5_2_route.log", route),
        (reports, "5_route_drc.rpt", drc),
    ]:
        if text is not None:
            (folder / name).write_text(text)
    return root


def test_corner_slack_known_answer():
    slacks = run_flow.parse_corner_slack(SLOW_FIRST)
    assert slacks == {"slow": {"max": 17.4884, "min": 0.8225}, "fast": {"max": 19.2667, "min": 0.2748}}


def test_worst_corner_in_either_order():
    slacks = run_flow.parse_corner_slack(SLOW_FIRST)
    assert run_flow.worst_slack(slacks, "max") == pytest.approx(17.4884)
    assert run_flow.worst_slack(slacks, "min") == pytest.approx(0.2748)
    slacks = run_flow.parse_corner_slack(FAST_FIRST)
    assert run_flow.worst_slack(slacks, "max") == pytest.approx(-0.31)
    assert run_flow.worst_slack(slacks, "min") == pytest.approx(-0.04)


@pytest.mark.parametrize("text", [
    "",
    SLOW_FIRST.replace("corner fast\n", ""),
    SLOW_FIRST.replace("worst slack min 0.2748\n", ""),
    SLOW_FIRST.replace("0.2748", "INF"),
    SLOW_FIRST.replace("0.2748", "nan"),
    SLOW_FIRST.replace("17.4884", "17.48.84"),
    SLOW_FIRST + "corner slow\n",
    SLOW_FIRST + "slack unknown\n",
    "worst slack max 1.0\n" + SLOW_FIRST,
])
def test_corner_slack_incomplete_or_garbled_fails(text):
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_corner_slack(text)


def test_route_and_antenna_take_last_count():
    assert run_flow.parse_route_drc(ROUTE_LOG) == 2
    assert run_flow.parse_antenna(ROUTE_LOG) == 3
    assert run_flow.count_drc_markers(DRC_REPORT) == 2
    assert run_flow.count_drc_markers("") == 0


def test_route_log_without_counts_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_route_drc("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_antenna("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_route_drc("[INFO DRT-0199]   Number of violations = some.\n")


def test_finish_setup_needs_one_line():
    assert run_flow.parse_finish_setup(FINISH) == pytest.approx(17.49)
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_finish_setup("worst slack max\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_finish_setup(FINISH + FINISH)


def test_collect_known_answer(tmp_path):
    setup, hold, violations = run_flow.collect(write_run(tmp_path))
    assert setup == pytest.approx(17.4884)
    assert hold == pytest.approx(0.2748)
    assert violations == 2 + 3


@pytest.mark.parametrize("change", [
    {"corner": None},
    {"finish": None},
    {"route": None},
    {"drc": None},
    {"finish": FINISH.replace("17.49", "12.00")},
    {"drc": DRC_REPORT + DRC_REPORT},
    {"corner": SLOW_FIRST.replace("corner fast", "corner typical")},
])
def test_collect_missing_or_inconsistent_fails(tmp_path, change):
    with pytest.raises(run_flow.ReportError):
        run_flow.collect(write_run(tmp_path, **change))
