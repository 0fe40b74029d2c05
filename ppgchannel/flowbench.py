import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "ppg_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
TOOLS = ("make", "yosys", "openroad", "klayout")
# The flow's metrics round slack to 6 significant digits.
AGREEMENT_NS = 1e-3


class FlowBenchError(RuntimeError):
    """The flow could not run or failed, or one of its reports is missing or could not be read."""


# ROUTING VIOLATIONS
def count_drc_report(text):
    """Violations in the detailed router's report: each is a 'violation type:' line with its srcs and bbox."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"violation type: \S", line):
            count += 1
        elif not re.match(r"\s+(srcs:|bbox = \()", line):
            raise FlowBenchError(f"the router's report has an unexpected line: {line.strip()!r}")
    return count


def read_metric(text, key, source):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"{source} is not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowBenchError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowBenchError(f"{key} in {source} is {value!r}, not a number")
    return value


def drc_violations(report_text, route_metrics_text):
    """The router's violations and the nets that break the antenna rule. The router's report and its metric must
    agree, because an empty report is also what a run that wrote nothing would leave."""
    listed = count_drc_report(report_text)
    counted = read_metric(route_metrics_text, "detailedroute__route__drc_errors", "the route metrics")
    if listed != counted:
        raise FlowBenchError(f"the router's report lists {listed} violations and its metric says {counted}")
    antenna = read_metric(route_metrics_text, "detailedroute__antenna__violating__nets", "the route metrics")
    return listed + int(antenna)


# SLACK
def read_corner_slack(text):
    """Worst setup and hold slack of each corner, in ns, from the report that flow/corner_slack.tcl writes."""
    wanted = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS]
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in wanted:
            raise FlowBenchError(f"the corner slack report has an unexpected line: {line.strip()!r}")
        if fields[0] in slack:
            raise FlowBenchError(f"{fields[0]} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowBenchError(f"{fields[0]} is {fields[1]!r}, not a number") from None
        # An unconstrained design reports an infinite slack, which must not pass.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowBenchError(f"{fields[0]} is {fields[1]}, so no path was timed")
        slack[fields[0]] = value
    missing = [name for name in wanted if name not in slack]
    if missing:
        raise FlowBenchError(f"the corner slack report lacks {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    """The corner and value of the least slack of one check."""
    corner = min(CORNERS, key=lambda name: slack[f"{check}_slack_{name}_ns"])
    return corner, slack[f"{check}_slack_{corner}_ns"]


def agree_with_flow(slack, report_metrics_text):
    """The worst of the corners must be the flow's own worst slack, to show that both read one timing."""
    for check in CHECKS:
        _, worst = worst_slack(slack, check)
        flow = read_metric(report_metrics_text, f"finish__timing__{check}__ws", "the final report's metrics")
        if abs(worst - flow) > AGREEMENT_NS:
            raise FlowBenchError(f"the worst {check} slack of the corners is {worst:.4f} ns, the flow's {flow:.4f} ns")


# FLOW RUN
def read(path):
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    return path.read_text()


def run_flow(root, work, threads):
    """Run the stock flow afresh in WORK; return its CPU seconds."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowBenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowBenchError("PDK_ROOT is not set")
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise FlowBenchError(f"not installed: {', '.join(missing)}")

    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowBenchError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slack = read_corner_slack(read(reports / "6_corner_slack.rpt"))
    agree_with_flow(slack, read(logs / "6_report.json"))
    values = {"drc_violations": drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))}
    values.update(slack)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="The sequencer through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args(argv)
    if args.out:
        work = Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        print("flow: no work folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        cpu = run_flow(Path.cwd(), work.resolve(), args.threads)
        values = figures(work.resolve())
    except (FlowBenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
