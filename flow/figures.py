"""Figures of an ORFS run of dss_wake, from the flow's own reports (argument: its WORK_HOME).

setup_slack_ns, hold_slack_ns: the finish stage's worst slacks (6_report.json), which OpenSTA
takes over every corner loaded; 6_finish.rpt must show paths of both the slow and fast corners.
route_violations: the detailed router's count (5_2_route.json), and the violations listed in
5_route_drc.rpt; the larger. Anything missing or unreadable stops the script with exit 1.
"""
import json
import re
import sys
from pathlib import Path


def fail(msg):
    print(f"flow figures: {msg}", file=sys.stderr)
    sys.exit(1)


def load_json(path):
    if not path.is_file():
        fail(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as err:
        fail(f"unreadable {path}: {err}")


def number(data, key, path):
    if key not in data:
        fail(f"{path.name} has no {key}")
    try:
        return float(data[key])
    except (TypeError, ValueError):
        fail(f"{path.name}: {key} is not a number: {data[key]!r}")


work = Path(sys.argv[1])
base = ("sky130hd", "dss_wake", "base")
logs = work.joinpath("logs", *base)
reports = work.joinpath("reports", *base)

fin_json = logs / "6_report.json"
fin = load_json(fin_json)
setup = number(fin, "finish__timing__setup__ws", fin_json)
hold = number(fin, "finish__timing__hold__ws", fin_json)

fin_rpt = reports / "6_finish.rpt"
if not fin_rpt.is_file():
    fail(f"missing report {fin_rpt}")
text = fin_rpt.read_text()
for corner in ("slow", "fast"):
    if f"Corner: {corner}" not in text:
        fail(f"{fin_rpt.name} shows no path at the {corner} corner")
slacks = [float(s) for s in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)]
if not slacks:
    fail(f"{fin_rpt.name} has no slack line")
if min(slacks) < min(setup, hold) - 0.01:
    fail(f"{fin_rpt.name} has a slack of {min(slacks)} below the metrics' {min(setup, hold)}")

route_json = logs / "5_2_route.json"
route = load_json(route_json)
drc_count = int(number(route, "detailedroute__route__drc_errors", route_json))
drc_rpt = reports / "5_route_drc.rpt"
if not drc_rpt.is_file():
    fail(f"missing report {drc_rpt}")
listed = len(re.findall(r"^\s*violation type:", drc_rpt.read_text(), re.M))

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {max(drc_count, listed)}")
