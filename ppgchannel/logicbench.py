import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/ppg_seq.sv"
RUNS = (
    # testbench source, top module, figures that it must print last
    ("tests/logic/ppg_seq_tb.sv", "ppg_seq_tb", ("checks", "failures")),
    ("tests/logic/ppg_seq_reset_tb.sv", "ppg_seq_reset_tb", ("reset_checks", "reset_unknowns")),
)
PRINTED = ("failures", "reset_unknowns")


class LogicBenchError(RuntimeError):
    """A tool is missing, a compile or run failed, or its output could not be read."""


def read_counts(text, names):
    """The counts that a testbench prints as 'name = N', each exactly once, in this order, as its last figures."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            if not re.fullmatch(r"\d+", match[2]):
                raise LogicBenchError(f"'{line.strip()}' is not a count")
            found.append((match[1], int(match[2])))
    if [name for name, _ in found] != list(names):
        printed = ", ".join(name for name, _ in found) or "none"
        raise LogicBenchError(f"expected the final lines {', '.join(names)}, found {printed}")
    counts = dict(found)
    if counts[names[0]] <= 0:
        raise LogicBenchError(f"{names[0]} is {counts[names[0]]}, so nothing was checked")
    return counts


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not installed")
    return path


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(root, folder, source, top):
    """Compile one testbench with the RTL and run it; return what it printed."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run([iverilog, "-g2012", "-s", top, "-o", str(image), str(root / source), str(root / RTL)],
        folder / f"{top}_compile.log")
    return run([vvp, "-n", str(image)], folder / f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus Verilog")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no run folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    root = Path.cwd()
    folder = Path(folder)
    counts = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for source, top, names in RUNS:
            counts.update(read_counts(simulate(root, folder, source, top), names))
    except (LogicBenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in PRINTED:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
