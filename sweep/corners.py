#!/usr/bin/env python3
"""Runs the corner sweep's benches one at a time each, and tabulates what they printed."""

import argparse
import csv
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "sweep/ppgchannel_sweep.toml"
CORNERS = ("ss_hot", "ff_cold", "ss_cold", "ff_hot")
OUT = Path("build/corners")


class SweepError(RuntimeError):
    """A run's record is missing or garbled."""


def split_run(name):
    bench, _, corner = name.partition(".")
    if not bench or corner not in CORNERS:
        raise SweepError(f"{name!r} is not BENCH.CORNER with a corner of {', '.join(CORNERS)}")
    return bench, corner


def command(bench, corner, out, signoff="signoff"):
    return [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]


def run(name, root=OUT, signoff="signoff"):
    """One bench at one corner; its log and a status record go beside its run folder."""
    bench, corner = split_run(name)
    logs = root / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    line = command(bench, corner, root / name, signoff)
    start = time.monotonic()
    with open(logs / f"{name}.log", "w") as log:
        exit_code = subprocess.call(line, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"run": name, "command": " ".join(line), "exit": exit_code,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.monotonic() - start, 1)}
    (logs / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return exit_code


def read_status(root, name):
    path = root / "logs" / f"{name}.json"
    try:
        record = json.loads(path.read_text())
        return int(record["exit"]), float(record["cpu_s"]), float(record["wall_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: no usable status record ({error})") from None


def read_values(root, name):
    """(row, corner, value, unit, netlist) from the run's spec/values.csv."""
    path = root / name / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    values = []
    for number, row in enumerate(rows, start=2):
        try:
            values.append((row["row"], row["where"].split()[0], float(row["value"]), row["unit"], row["netlist"]))
        except (KeyError, AttributeError, IndexError, ValueError, TypeError):
            raise SweepError(f"{path}:{number}: garbled line {row}") from None
    return values


def table(names, root=OUT):
    """The runs and every reported figure as Markdown, and whether every run finished."""
    lines = ["| Run | Status | CPU (s) | Wall (s) |", "|---|---|---|---|"]
    figures = {}
    units = {}
    netlists = set()
    finished = True
    for name in names:
        split_run(name)
        try:
            exit_code, cpu, wall = read_status(root, name)
        except SweepError as error:
            lines.append(f"| {name} | not run: {error} | | |")
            finished = False
            continue
        status = "done" if exit_code == 0 else f"failed with exit {exit_code}, see logs/{name}.log"
        try:
            values = read_values(root, name)
        except SweepError as error:
            values = []
            status += f"; no figures: {error}"
            exit_code = exit_code or 1
        finished = finished and exit_code == 0
        lines.append(f"| {name} | {status} | {cpu:.0f} | {wall:.0f} |")
        for row, corner, value, unit, netlist in values:
            figures.setdefault(row, {})[corner] = value
            units[row] = unit
            netlists.add(netlist)

    corners = [corner for corner in CORNERS if any(corner in by_corner for by_corner in figures.values())]
    lines += ["", "| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row, by_corner in figures.items():
        cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in corners]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    lines += ["", "Netlists: " + (", ".join(sorted(netlists)) or "none") + "."]
    return "\n".join(lines) + "\n", finished


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    verbs = parser.add_subparsers(dest="verb", required=True)
    run_verb = verbs.add_parser("run", help="run one BENCH.CORNER")
    run_verb.add_argument("name")
    table_verb = verbs.add_parser("table", help="tabulate the runs named")
    table_verb.add_argument("names", nargs="+")
    table_verb.add_argument("--out", help="also write the table here")
    for verb in (run_verb, table_verb):
        verb.add_argument("--root", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        if args.verb == "run":
            return 1 if run(args.name, args.root, os.environ.get("SIGNOFF", "signoff")) else 0
        text, passed = table(args.names, args.root)
    except SweepError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
