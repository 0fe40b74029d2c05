"""CPU seconds and time points of a whole-channel run per 2 us frame, from ngspice's rusage report
and the process CPU that scripts/ngspice_cpu.py prints."""

import argparse
import math
import re
import sys
from pathlib import Path

FRAME = 2e-6  # one frame at 500 kS/s

# ngspice's `rusage all` lines, the CPU line of scripts/ngspice_cpu.py, and the simulated span that
# the deck echoes after its run. ngspice's own analysis times are wall-clock times, so they are not
# taken for CPU.
FIELDS = {
    "cpu_s": "ngspice_cpu_s",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}
SPAN = "sim_span_us"


class UsageError(ValueError):
    """The run log lacks a usage figure, or holds one that is not a number."""


def _value(log_text, label):
    found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)", log_text, re.M)
    if not found:
        raise UsageError(f"the run log has no '{label}' line")
    # A deck that runs more than one transient reports each; the last one is the whole run.
    try:
        value = float(found[-1])
    except ValueError:
        raise UsageError(f"'{label}' is not a number: {found[-1]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise UsageError(f"'{label}' reads {found[-1]}")
    return value


def usage(log_text, span=None):
    """Frame figures from a run log; span in seconds, or the log's own sim_span_us line when None."""
    values = {name: _value(log_text, label) for name, label in FIELDS.items()}
    if span is None:
        span = 1e-6 * _value(log_text, SPAN)
    if not span > 0:
        raise UsageError(f"the simulated span is {span} s")
    if values["accepted"] == 0 or values["cpu_s"] == 0:
        raise UsageError("the run log reports no accepted time points or no CPU time")
    frames = span / FRAME
    return {
        "frame_cpu_s": values["cpu_s"] / frames,
        "frame_points": values["accepted"] / frames,
        "frame_rejected": values["rejected"] / frames,
        "newton_per_point": values["iterations"] / (values["accepted"] + values["rejected"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="run log of a deck that ran `rusage all` and scripts/ngspice_cpu.py after its transient")
    args = parser.parse_args(argv)
    try:
        figures = usage(Path(args.log).read_text())
    except (UsageError, OSError) as error:
        print(f"usage: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
