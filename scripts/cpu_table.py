#!/usr/bin/env python3
"""Prints the CPU time of every bench run of signoff reports as Markdown tables, for the README.

report.json gives each check's seconds but not each run's, so a run's time is read from its folder
beside the report (spec/BENCH/RUN): from the creation of its log (the file that its *.cmd names) to
the last file that it wrote. The *.cmd files themselves are written when the run is queued. Each run
is one single-threaded ngspice or command, so that time is its CPU time while no core is shared.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

SAMPLE = "_sample_"


class ReportError(RuntimeError):
    """A report or a run folder is missing or garbled."""


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no name or checks")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)) or not isinstance(check.get("status"), str):
            raise ReportError(f"{path}: check {name} has no status or seconds")
    return report


def created(path):
    """The file's creation time; GNU stat reads it through statx, which os.stat does not."""
    result = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True)
    try:
        value = float(result.stdout)
    except ValueError:
        value = 0.0
    if result.returncode or value <= 0:
        raise ReportError(f"{path}: the file system gives no creation time, so the run's start is unknown")
    return value


def run_seconds(folder):
    """Seconds from the creation of a run's log to the last file in its folder."""
    logs = [command.with_suffix("") for command in folder.glob("*.cmd")]
    logs = [log for log in logs if log.is_file()]
    if not logs:
        raise ReportError(f"{folder}: no log named by a command file, so the run's start is unknown")
    start = min(created(log) for log in logs)
    end = max(item.stat().st_mtime for item in folder.iterdir() if item.is_file())
    if end < start:
        raise ReportError(f"{folder}: the last file is older than the run's log")
    return end - start


def bench_runs(report_path):
    """{bench: {corner or 'samples': [seconds, ...]}} from the spec folder beside a report."""
    spec = Path(report_path).parent / "spec"
    runs = {}
    if not spec.is_dir():
        return runs
    for bench in sorted(item for item in spec.iterdir() if item.is_dir()):
        for run in sorted(item for item in bench.iterdir() if item.is_dir()):
            where = "samples" if SAMPLE in run.name else run.name
            runs.setdefault(bench.name, {}).setdefault(where, []).append(run_seconds(run))
    return runs


def corner_order(names):
    return sorted(names, key=lambda name: (name == "samples", name != "tt", name))


def table(report_paths):
    lines = []
    total_runs = 0.0
    for path in report_paths:
        report = read_report(path)
        runs = bench_runs(path)
        columns = corner_order({where for by_where in runs.values() for where in by_where})
        lines += [f"### {report['name']} ({report.get('verdict', 'no verdict')})", ""]
        if runs:
            lines += ["| Bench | " + " | ".join(columns) + " | Total |", "|---|" + "---|" * (len(columns) + 1)]
            for bench, by_where in runs.items():
                cells = []
                for where in columns:
                    seconds = by_where.get(where, [])
                    if not seconds:
                        cells.append("")
                    elif where == "samples":
                        cells.append(f"{sum(seconds):.0f} ({len(seconds)} runs)")
                    else:
                        cells.append(f"{sum(seconds):.0f}")
                bench_total = sum(sum(seconds) for seconds in by_where.values())
                total_runs += bench_total
                lines.append(f"| {bench} | " + " | ".join(cells) + f" | {bench_total:.0f} |")
            lines.append("")
        lines += ["| Check | Status | Seconds |", "|---|---|---|"]
        for name, check in report["checks"].items():
            lines.append(f"| {name} | {check['status']} | {check['seconds']:.0f} |")
        lines.append("")
    lines.append(f"Bench runs: {total_runs:.0f} s of CPU in all.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", help="report.json of each configuration's run")
    args = parser.parse_args(argv)
    try:
        text = table(args.reports)
    except ReportError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
