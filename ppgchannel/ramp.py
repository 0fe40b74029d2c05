"""Held transfer of a charge-ramp run: full scale, endpoint-fit INL and settling, printed as name = value."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import endpoint_inl, held_samples, hold_windows, value_at, worst
from .usage import UsageError, usage
from .waveform import WaveformError, column, read_table

SETTLE_AFTER = 200e-9  # from the hold edge, at 500 kS/s
BEFORE_END = 2e-9  # the final value is read this far ahead of the hold flag's fall


STRESS = re.compile(r"^\s*stress_(vgs|vgd)_(\w+)\s*=\s*(\S+)", re.M)


def gate_stress(log_text):
    """The largest gate-source or gate-drain voltage that the deck's stress measures found, and its device."""
    found = [(float(value), f"{kind} of {device}") for kind, device, value in STRESS.findall(log_text)]
    if not found:
        raise WaveformError("the run printed no gate stress measures")
    return max(found)


def analyse(table, warmup, steps, vdd, settle_after=SETTLE_AFTER):
    time = column(table, "time")
    held = column(table, "hold_p") - column(table, "hold_n")
    windows = hold_windows(time, column(table, "hold"), vdd / 2)
    # The deck runs exactly warmup + steps frames, so any other count means the post and the deck disagree.
    if len(windows) != warmup + steps:
        raise WaveformError(f"{len(windows)} complete hold windows, but {warmup} warm-up frames and {steps} steps were expected")
    measured = windows[warmup:warmup + steps]
    final, settling = held_samples(time, held, measured, settle_after, BEFORE_END)
    codes = np.arange(steps)
    inl = endpoint_inl(codes, final)
    first_start = measured[0][0]
    common = (value_at(time, column(table, "out_p"), first_start) + value_at(time, column(table, "out_n"), first_start)) / 2
    return {
        "frames": len(windows),
        "held_fs_mv": 1e3 * (final[-1] - final[0]),
        "held_zero_mv": 1e3 * final[0],
        "inl_pct": float(np.max(np.abs(inl))),
        "inl_signed_pct": worst(inl),
        "settle_mv": 1e3 * float(np.max(np.abs(settling))),
        "first_frame_out_cm_mv": 1e3 * common,
    }, final, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.tsv"))
    parser.add_argument("--warmup", type=int, required=True, help="frames before the first ramp step, as in the deck")
    parser.add_argument("--steps", type=int, required=True, help="charge levels of the ramp, as in the deck")
    parser.add_argument("--settle-after", type=float, default=SETTLE_AFTER, help="seconds from the hold edge")
    parser.add_argument("--stress-log", help="run log whose stress_* measures give gate_stress_v")
    parser.add_argument("--usage-log", help="run log whose rusage report and ngspice_cpu_s line give the time points and CPU seconds per frame")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    try:
        table = read_table(Path(args.table))
        figures, final, inl = analyse(table, args.warmup, args.steps, args.vdd, args.settle_after)
        if args.stress_log:
            figures["gate_stress_v"], worst_device = gate_stress(Path(args.stress_log).read_text())
            print(f"largest gate voltage: {worst_device}")
        if args.usage_log:
            time = column(table, "time")
            figures.update(usage(Path(args.usage_log).read_text(), time[-1] - time[0]))
    except (WaveformError, UsageError, ValueError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for step, (value, error) in enumerate(zip(final, inl)):
        print(f"held_step{step:02d}_mv = {1e3 * value:.4f}")
        print(f"inl_step{step:02d}_pct = {error:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
