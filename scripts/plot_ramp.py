#!/usr/bin/env python3
"""Plots the held transfer, its INL and one frame's waveforms from a ramp bench's table, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ppgchannel import ramp  # noqa: E402
from ppgchannel.waveform import column, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="ramp.tsv of a ramp bench run")
    parser.add_argument("--run", required=True, help="the run's name, printed on the plots")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--warmup", type=int, default=1, help="warm-up frames of the run, as in the ramp deck")
    parser.add_argument("--steps", type=int, default=9, help="charge levels of the run, as in the ramp deck")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    table = read_table(args.table)
    figures, final, inl = ramp.analyse(table, args.warmup, args.steps, args.vdd)
    charge = np.arange(args.steps) / (args.steps - 1)

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    transfer.plot(charge, 1e3 * final, "o-")
    transfer.set_ylabel("held output (mV)")
    transfer.set_title(f"Held transfer, {args.run}", fontsize=9)
    transfer.grid(True)
    error.plot(charge, inl, "o-")
    error.axhline(0.1, color="red", linestyle="--")
    error.axhline(-0.1, color="red", linestyle="--")
    error.set_ylabel("INL (% of full scale)")
    error.set_xlabel("charge per pulse (pC)")
    error.grid(True)
    figure.tight_layout()
    figure.savefig(Path(args.out) / "held_transfer.png", dpi=80)

    time = column(table, "time")
    frame = 2e-6
    start = 3.5 * 40e-9 + (args.warmup + args.steps - 1) * frame
    window = (time >= start) & (time <= start + frame)
    figure, axis = plt.subplots(figsize=(6, 3))
    offset = 1e6 * (time[window] - start)
    axis.plot(offset, column(table, "out_p")[window] - column(table, "out_n")[window], label="out_p - out_n")
    axis.plot(offset, column(table, "hold_p")[window] - column(table, "hold_n")[window], label="hold_p - hold_n")
    axis.set_xlabel("time in frame (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Full-scale frame (1 pC), {args.run}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(Path(args.out) / "frame.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
