#!/usr/bin/env python3
"""Flow bench: the search logic through the stock flow, routed and timed at the slow and fast corners."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
DESIGN = pathlib.Path("sky130hd") / "offset_search" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report of the flow is missing or cannot be read."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(log_path, drc_path):
    """Violations left by the detailed router: its report's entries, checked against its last count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(log_path))
    if not counts:
        raise ReportError(f"{log_path}: the detailed router printed no count of violations")
    listed = len(re.findall(r"^violation type:", read(drc_path), re.MULTILINE))
    if listed != int(counts[-1]):
        raise ReportError(f"{drc_path} lists {listed} violations where {log_path} counts {counts[-1]}")
    return listed


def antenna_violations(log_path, report_path):
    """Nets that break the antenna rule after routing, from the last check of the route step."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no antenna check was printed")
    report = read(report_path)
    if int(counts[-1]) == 0 and report.strip():
        raise ReportError(f"{report_path} is not empty where {log_path} counts no antenna violation")
    return int(counts[-1])


def slacks(report_path):
    """Worst slack of each corner and check, from the report that the timing script writes."""
    text = read(report_path)
    if "derate late 1.05 early 0.95" not in text:
        raise ReportError(f"{report_path}: no record of the derate")
    head, *sections = re.split(r"^== ", text, flags=re.MULTILINE)
    problems = [line for line in head.splitlines()[1:] if line.strip()]
    if problems:
        raise ReportError(f"{report_path}: check_setup found problems, first '{problems[0].strip()}'")

    found = {}
    for section in sections:
        title, _, body = section.partition("\n")
        match = re.fullmatch(r"(\w+) (setup|hold)", title.strip())
        if not match or match.group(1) not in CORNERS:
            raise ReportError(f"{report_path}: unknown section '{title.strip()}'")
        if "No paths found" in body:
            raise ReportError(f"{report_path}: no path under '{title.strip()}'")
        values = []
        for line in body.splitlines():
            words = line.split()
            if not words or words[0] == "Group" or set(line.strip()) == {"-"}:
                continue
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise ReportError(f"{report_path}: cannot read '{line.strip()}' under '{title.strip()}'")
            values.append(float(words[1]))
        if not values:
            raise ReportError(f"{report_path}: no path under '{title.strip()}'")
        found[(match.group(1), match.group(2))] = min(values)

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise ReportError(f"{report_path}: no section for {', '.join(missing)}")
    return {check: min(found[(corner, check)] for corner in CORNERS) for check in ("setup", "hold")}, found


def figures(folder):
    """The three figures of a finished flow run in a folder."""
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    routing = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antennas = antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log")
    worst, each = slacks(reports / "timing_corners.rpt")
    return routing, antennas, worst, each


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    print(f"run_flow: running {RUN.relative_to(ROOT)} in {folder}", file=sys.stderr, flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        code = subprocess.run(["bash", str(RUN), str(folder)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        print(f"run_flow: error: the flow failed with exit code {code}; see {log_path}", file=sys.stderr)
        return 1

    try:
        routing, antennas, worst, each = figures(folder)
    except ReportError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        return 1
    print(f"run_flow: {routing} routing and {antennas} antenna violations", file=sys.stderr)
    for (corner, check), slack in sorted(each.items()):
        print(f"run_flow: {corner} {check} slack {slack:.3f} ns", file=sys.stderr)
    print(f"violations = {routing + antennas}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
