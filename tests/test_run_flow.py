"""Tests of the flow bench's report reading."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import run_flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
TIMING = """derate late 1.05 early 0.95
== slow setup
Group                                  Slack
--------------------------------------------
asynchronous                          26.080
clk                                   25.478

== slow hold
Group                                  Slack
--------------------------------------------
asynchronous                           0.560
clk                                    0.930

== fast setup
Group                                  Slack
--------------------------------------------
clk                                   28.503

== fast hold
Group                                  Slack
--------------------------------------------
asynchronous                           0.097
clk                                    0.130
"""
VIOLATION = """violation type: Metal Spacing
\tsrcs: net:_059_ net:gated_clk
\tbbox = (34.4300, 31.2400) - (34.4300, 31.3700) on Layer met1
"""


def write_run(folder, route_log=ROUTE_LOG, drc="", antennas="", timing=TIMING):
    logs = folder / "logs" / run_flow.DESIGN
    reports = folder / "reports" / run_flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {logs / "5_2_route.log": route_log, reports / "5_route_drc.rpt": drc,
             reports / "drt_antennas.log": antennas, reports / "timing_corners.rpt": timing}
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return folder


def test_good_reports(tmp_path):
    routing, antennas, worst, each = run_flow.figures(write_run(tmp_path))
    assert (routing, antennas) == (0, 0)
    assert worst == {"setup": 25.478, "hold": 0.097}
    assert each[("slow", "hold")] == 0.560


def test_routing_violations_counted(tmp_path):
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    routing, *_ = run_flow.figures(write_run(tmp_path, route_log=log, drc=VIOLATION * 2))
    assert routing == 2


@pytest.mark.parametrize("missing", ["route_log", "drc", "antennas", "timing"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(run_flow.ReportError, match="no such file"):
        run_flow.figures(write_run(tmp_path, **{missing: None}))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(run_flow.ReportError, match="cannot read"):
        run_flow.figures(write_run(tmp_path, timing=TIMING.replace("25.478", "25.4x8")))


def test_corner_without_paths_fails(tmp_path):
    timing = TIMING.split("== fast hold")[0] + "== fast hold\nNo paths found.\n"
    with pytest.raises(run_flow.ReportError, match="no path under 'fast hold'"):
        run_flow.figures(write_run(tmp_path, timing=timing))


def test_setup_problem_fails(tmp_path):
    timing = TIMING.replace("early 0.95\n", "early 0.95\nWarning: There is 1 unclocked register/latch pin.\n")
    with pytest.raises(run_flow.ReportError, match="check_setup"):
        run_flow.figures(write_run(tmp_path, timing=timing))


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    with pytest.raises(run_flow.ReportError, match="lists 1 violations"):
        run_flow.figures(write_run(tmp_path, drc=VIOLATION))


def test_router_log_without_count_fails(tmp_path):
    with pytest.raises(run_flow.ReportError, match="no count"):
        run_flow.figures(write_run(tmp_path, route_log="[INFO ANT-0002] Found 0 net violations.\n"))
