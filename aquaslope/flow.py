"""Flow bench: the stock ORFS flow on the channel logic, then its routing violations and slack."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
THREADS = 2
TIMEOUT_S = 900

WORST = re.compile(r"^worst (\w+) (setup|hold) (\S+)$", re.MULTILINE)
VARIABLE = re.compile(r"^(\w+): (.*)$", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"

# A slack beyond this means the timer found no constrained path.
SLACK_LIMIT_NS = 1000.0


class BenchError(RuntimeError):
    """The flow or its timing could not be run, or a report could not be read."""


def read_route_violations(text):
    """Return the detailed router's violation count of the final route from its metrics (JSON).

    A key written twice, as when the router runs again after antenna repair, keeps its last
    value, which is the final route's.
    """
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled route metrics: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise BenchError(f"no {ROUTE_METRIC} in the route metrics")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"garbled {ROUTE_METRIC}: {count!r}")
    return count


def read_slack(text):
    """Return {corner: {"setup": ns, "hold": ns}} from the timing reports of every corner."""
    slack = {}
    for corner, check, value in WORST.findall(text):
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner!r} in the timing report")
        if check in slack.get(corner, {}):
            raise BenchError(f"two {check} slacks for the {corner} corner")
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"garbled {check} slack at {corner}: {value!r}") from error
        if not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
            raise BenchError(f"{check} slack at {corner} is {value}, so no path was timed")
        slack.setdefault(corner, {})[check] = number
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in slack.get(corner, {}):
                raise BenchError(f"no {check} slack for the {corner} corner")
    return slack


def worst(slack, check):
    return min(slack[corner][check] for corner in CORNERS)


def run_logged(command, log, deadline, env=None):
    """Run command with its output in log, killing its whole group when the deadline passes."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise BenchError(f"time limit of {TIMEOUT_S} s reached before {command[0]}")
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"time limit of {TIMEOUT_S} s reached, log in {log}") from error
    if code != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {code}, log in {log}")


def flow_variables(flow_home, work, names):
    """Ask the flow's make for the value of each name."""
    result = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={work}"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, timeout=60)
    values = dict(VARIABLE.findall(result.stdout))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise BenchError(f"the flow did not give {', '.join(missing) or 'its settings'}: "
                         f"{result.stderr.strip()[:300]}")
    return {name: values[name].split() for name in names}


def run(folder):
    """Run the flow and the timing of each corner in folder; return (violations, slack)."""
    deadline = time.monotonic() + TIMEOUT_S
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no ORFS flow at {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # Fresh work area
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    runtime = folder / "runtime"
    runtime.mkdir(parents=True, exist_ok=True, mode=0o700)
    env = dict(os.environ, XDG_RUNTIME_DIR=str(runtime))

    variables = flow_variables(flow_home, work, ["VERILOG_FILES", "OPENROAD_EXE", "PLATFORM",
                                                 "DESIGN_NAME"]
                               + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    for source in variables["VERILOG_FILES"]:
        if not Path(source).is_file():
            raise BenchError(f"RTL source {source} is missing")
    print(f"sources: {' '.join(variables['VERILOG_FILES'])}", file=sys.stderr)

    # Synthesis to the final layout
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                f"NUM_CORES={THREADS}"], folder / "flow.log", deadline, env)

    design = Path(variables["PLATFORM"][0]) / variables["DESIGN_NAME"][0] / "base"
    results = work / "results" / design
    route_metrics = work / "logs" / design / "5_2_route.json"
    if not route_metrics.is_file():
        raise BenchError(f"no route metrics at {route_metrics}")
    violations = read_route_violations(route_metrics.read_text())

    # One corner's Liberty at a time
    reports = []
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise BenchError(f"the {corner} corner has {len(libraries)} Liberty files, not one")
        report = folder / f"timing_{corner}.rpt"
        run_logged([variables["OPENROAD_EXE"][0], "-no_init", "-no_splash", "-threads", "1",
                    "-exit", str(TIMING_SCRIPT)], report, deadline,
                   dict(env, TIMING_CORNER=corner, TIMING_LIBERTY=libraries[0],
                        TIMING_RESULTS=str(results), TIMING_SDC=str(SDC)))
        reports.append(report.read_text())
    return violations, read_slack("\n".join(reports))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        violations, slack = run(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns",
              file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
