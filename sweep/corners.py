#!/usr/bin/env python3
"""Runs a corner sweep's benches one at a time each, and tabulates what they printed."""

import argparse
import csv
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweep/ppgchannel_sweep.toml"
OUT = Path("build/corners")
VERDICT = re.compile(r"^row (\S+), ([^:]+): ")


class SweepError(RuntimeError):
    """A configuration or a run's record is missing or garbled."""


@dataclass
class Sweep:
    config: str
    corners: list
    benches: list
    limits: dict
    units: dict
    bench_corners: dict = None

    def corners_of(self, bench):
        return (self.bench_corners or {}).get(bench, self.corners)


def limit_text(spec):
    words = []
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
    return " and ".join(words) or "none"


def bench_corners(specs, benches, corners):
    """Corners of each bench whose every row names its corners; the others run at every corner."""
    named = {}
    for spec in specs:
        bench = spec["figure"].partition(".")[0]
        if bench not in benches:
            continue
        if "corners" not in spec:
            named[bench] = None
        elif named.get(bench, ()) is not None:
            unknown = set(spec["corners"]) - set(corners)
            if unknown:
                raise ValueError(f"row {spec['name']} names corners outside the sweep: {sorted(unknown)}")
            named[bench] = set(named.get(bench, ())) | set(spec["corners"])
    return {bench: [corner for corner in corners if corner in chosen] for bench, chosen in named.items() if chosen}


def read_config(config=CONFIG):
    """Corners, benches and each row's limit, in the order of the configuration."""
    try:
        with open(ROOT / config, "rb") as handle:
            text = tomllib.load(handle)
        corners = [corner["name"] for corner in text["corner"]]
        benches = [bench["name"] for bench in text["bench"]]
        specs = text.get("spec", [])
        limits = {spec["name"]: limit_text(spec) for spec in specs}
        units = {spec["name"]: spec.get("unit", "") for spec in specs}
        by_bench = bench_corners(specs, benches, corners)
    except OSError as error:
        raise SweepError(f"{config}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{config}: not a sweep configuration ({error!r})") from None
    if not corners or not benches:
        raise SweepError(f"{config}: no corners or no benches")
    return Sweep(str(config), corners, benches, limits, units, by_bench)


def runs(sweep):
    return [f"{bench}.{corner}" for corner in sweep.corners for bench in sweep.benches
            if corner in sweep.corners_of(bench)]


def split_run(name, sweep=None):
    sweep = sweep or read_config()
    bench, _, corner = name.partition(".")
    if bench not in sweep.benches or corner not in sweep.corners_of(bench):
        raise SweepError(f"{name!r} is not BENCH.CORNER with a bench and a corner of {sweep.config}")
    return bench, corner


def command(bench, corner, out, signoff="signoff", config=CONFIG):
    return [signoff, "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]


def run(name, root=OUT, signoff="signoff", sweep=None):
    """One bench at one corner; its log and a status record go beside its run folder."""
    sweep = sweep or read_config()
    bench, corner = split_run(name, sweep)
    logs = root / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    line = command(bench, corner, root / name, signoff, sweep.config)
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


def read_verdicts(root, name):
    """Each row's status as signoff printed it in the run's log (met, missed, measured)."""
    path = root / "logs" / f"{name}.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    return {match[1]: match[2] for match in map(VERDICT.match, lines) if match}


def outcome(verdict):
    """The verdict without its netlist: met, missed, measured, not measured."""
    return verdict.split(" on the ")[0] if verdict else "unjudged"


def cell(value, verdict):
    text = f"{value:.4g}"
    word = outcome(verdict)
    return text if word in ("met", "measured") else f"{text} ({word})"


def summary(verdicts):
    """Rows that signoff did not pass, grouped by what it printed."""
    groups = {}
    for row, verdict in sorted(verdicts.items()):
        if outcome(verdict) not in ("met", "measured"):
            groups.setdefault(outcome(verdict), []).append(row)
    return [f"{word}: {', '.join(rows) if len(rows) <= 4 else f'{len(rows)} rows'}" for word, rows in groups.items()]


def table(names, root=OUT, sweep=None):
    """The runs and every reported figure as Markdown, and whether every run finished."""
    sweep = sweep or read_config()
    lines = ["| Run | Status | CPU (s) | Wall (s) |", "|---|---|---|---|"]
    figures = {}
    units = {}
    netlists = set()
    finished = True
    for name in names:
        split_run(name, sweep)
        try:
            exit_code, cpu, wall = read_status(root, name)
        except SweepError as error:
            lines.append(f"| {name} | not run: {error} | | |")
            finished = False
            continue
        status = "done" if exit_code == 0 else f"failed with exit {exit_code}, see logs/{name}.log"
        try:
            values = read_values(root, name)
            verdicts = read_verdicts(root, name)
        except SweepError as error:
            values, verdicts = [], {}
            status += f"; no figures: {error}"
            exit_code = exit_code or 1
        status = "; ".join([status] + summary(verdicts))
        unjudged = sorted({row for row, *_ in values} - set(verdicts))
        if unjudged:
            status += "; no verdict in the log for " + ", ".join(unjudged)
            exit_code = exit_code or 1
        finished = finished and exit_code == 0
        lines.append(f"| {name} | {status} | {cpu:.0f} | {wall:.0f} |")
        for row, corner, value, unit, netlist in values:
            figures.setdefault(row, {})[corner] = cell(value, verdicts.get(row))
            units[row] = unit
            netlists.add(netlist)
        measured = {row for row, *_ in values}
        for row, verdict in verdicts.items():
            if row not in measured:
                figures.setdefault(row, {})[split_run(name, sweep)[1]] = outcome(verdict)
                units.setdefault(row, sweep.units.get(row, ""))

    corners = [corner for corner in sweep.corners if any(corner in by_corner for by_corner in figures.values())]
    order = [row for row in sweep.limits if row in figures] + [row for row in figures if row not in sweep.limits]
    lines += ["", "| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for row in order:
        cells = [figures[row].get(corner, "") for corner in corners]
        lines.append(f"| {row} | {sweep.limits.get(row, 'not in the configuration')} | {units[row]} | "
                     + " | ".join(cells) + " |")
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
    list_verb = verbs.add_parser("list", help="print every BENCH.CORNER of the configuration")
    for verb in (run_verb, table_verb, list_verb):
        verb.add_argument("--root", type=Path, default=OUT)
        verb.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        sweep = read_config(args.config)
        if args.verb == "list":
            print("\n".join(runs(sweep)))
            return 0
        if args.verb == "run":
            return 1 if run(args.name, args.root, os.environ.get("SIGNOFF", "signoff"), sweep) else 0
        text, passed = table(args.names, args.root, sweep)
    except SweepError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
