#!/usr/bin/env python3
"""Calibration engine through the kit's stock OpenROAD flow: worst slack and routing violations.

Run by signoff as a command bench with no corners. The flow times and repairs the slow and fast
corners in one run (flow/config.mk), with the 5% derate of flow/constraint.sdc.
"""
import json
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "cal_engine"
CORNERS = ("slow", "fast")
SLACK_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def metric(metrics, key):
    if key not in metrics:
        raise BenchError(f"the flow reported no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{key} is not a number: {value!r}")
    return value


def worst_slack(metrics):
    """The lower of the setup and hold worst slacks, in ns."""
    return min(metric(metrics, key) for key in SLACK_KEYS)


def route_violations(metrics):
    """Detailed routing's DRC errors and antenna violations left after routing."""
    counts = [metric(metrics, key) for key in ROUTE_KEYS]
    if any(count < 0 or count != int(count) for count in counts):
        raise BenchError(f"a violation count is not a whole number: {counts}")
    return int(sum(counts))


def timed_corners(report):
    """The corners that the final timing report names."""
    return {line.split(":", 1)[1].strip() for line in report.splitlines() if line.startswith("Corner:")}


def read_json(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path.name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path.name} is not json ({error})") from None


def measure():
    for name in ("SIGNOFF_DIR", "FLOW_HOME"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    root = pathlib.Path.cwd()
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={root / 'flow/config.mk'}", f"ENGINE_ROOT={root}", f"WORK_HOME={work}", "NUM_CORES=1"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the flow failed (exit {result.returncode}), see flow/flow.log")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "6_finish.rpt"
    if not report.is_file():
        raise BenchError("the flow wrote no final timing report")
    missing = set(CORNERS) - timed_corners(report.read_text())
    if missing:
        raise BenchError(f"the final timing report has no {' or '.join(sorted(missing))} corner")
    return {
        "worst_slack_ns": worst_slack(read_json(logs / "6_report.json")),
        "route_violations": route_violations(read_json(logs / "5_2_route.json")),
    }


def main():
    try:
        found = measure()
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
