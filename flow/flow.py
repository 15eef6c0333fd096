# ----------------------------------------------------------------------
# flow.py    Place and route of the controller
# ----------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
PLATFORM = "ihp-sg13g2"
DESIGN   = "lairs_ctrl"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return value


def metric(path, key):
    if not os.path.isfile(path):
        fail(f"missing metrics file {path}")
    with open(path) as handle:
        metrics = json.load(handle)
    if key not in metrics:
        fail(f"{key} missing from {path}")
    value = metrics[key]
    if (not isinstance(value, (int, float)) or isinstance(value, bool)
            or not math.isfinite(value)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def router_count(path):
    if not os.path.isfile(path):
        fail(f"missing router log {path}")
    with open(path) as handle:
        counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)",
                            handle.read())
    if not counts:
        fail(f"no final violation count (DRT-0199) in {path}")
    return int(counts[-1])


def slack(path, key):
    value = metric(path, key)
    if abs(value) > 1e6:
        fail(f"{key} in {path} is {value:g}, so no path was timed")
    return value


# Environment
work     = os.path.abspath(need_env("SIGNOFF_DIR"))
flow     = need_env("FLOW_HOME")
pdk      = need_env("PDK_ROOT")
makefile = os.path.join(flow, "Makefile")
if not os.path.isfile(makefile):
    fail(f"no ORFS Makefile at {makefile}")
os.makedirs(work, exist_ok=True)

# Run the flow
# Make runs in the work folder, so that files the tools write beside
# themselves stay out of the flow tree. The GUI library behind the
# report images would otherwise make its runtime folder under /tmp.
command = ["make", "-f", makefile,
           f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
           f"WORK_HOME={work}", f"PDK_ROOT={pdk}", "NUM_CORES=1", "finish"]
environment = dict(os.environ, XDG_RUNTIME_DIR=os.path.join(work, "runtime"))
os.makedirs(environment["XDG_RUNTIME_DIR"], mode=0o700, exist_ok=True)
with open(os.path.join(work, "flow.log"), "w") as log:
    result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                            stderr=subprocess.STDOUT)
if result.returncode != 0:
    fail(f"ORFS failed with exit {result.returncode}, see {work}/flow.log")

# Figures from the flow's own metrics
logs  = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
route = os.path.join(logs, "5_2_route.json")
final = os.path.join(logs, "6_report.json")

violations = metric(route, "detailedroute__route__drc_errors")
if not float(violations).is_integer():
    fail(f"router count in {route} is not a whole number: {violations}")
violations = int(violations)
if violations != router_count(os.path.join(logs, "5_2_route.log")):
    fail("router metric and router log disagree on the violation count")

setup = slack(final, "finish__timing__setup__ws")
hold  = slack(final, "finish__timing__hold__ws")
area  = metric(final, "finish__design__instance__area__stdcell")

print(f"route_violations = {violations:d}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"area_um2 = {area:.2f}")
