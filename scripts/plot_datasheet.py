#!/usr/bin/env python3
"""Draws the datasheet's curves from finished signoff runs: transfer and INL at the corners, the
full-scale frame, the loop gains of the worst switch state, the noise terms, the trim search, and the
split switch against a single one."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ppgchannel import ramp  # noqa: E402
from ppgchannel.waveform import column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
NOISE_TERMS = ("reset", "integrate", "sampled", "dac", "hold", "adc_reset")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
DPI = 80


class PlotError(RuntimeError):
    """A run folder or one of its figures is missing."""


def printed(folder, *logs):
    """Every 'name = value' that a run printed, the last one of each name winning."""
    figures = {}
    for name in logs or ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if path.is_file():
            figures.update({key.lower(): float(value) for key, value in FIGURE.findall(path.read_text())})
    if not figures:
        raise PlotError(f"{folder}: no figures printed")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where}: {name} was not printed")
    return figures[name]


def samples(bench_folder, corner):
    """Run folders of a bench's mismatch samples at a corner, in sample order."""
    found = sorted(Path(bench_folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise PlotError(f"{bench_folder}: no mismatch samples at {corner}")
    return found


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(Path(out) / name, dpi=DPI)
    plt.close(figure)


# TRANSFER AND FRAME

def transfer(spec, out, label, warmup=1, steps=9):
    figure, (held, error) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    charge = np.arange(steps) / (steps - 1)
    for corner in CORNERS:
        table = read_table(Path(spec) / "ramp" / corner / "ramp.tsv")
        figures, final, inl = ramp.analyse(table, warmup, steps, VDD[corner])
        held.plot(charge, 1e3 * final, "o-", label=f"{corner}, {figures['held_fs_mv']:.1f} mV full scale")
        error.plot(charge, inl, "o-", label=f"{corner}, {figures['inl_pct']:.4f} % worst")
    held.set_ylabel("hold_p - hold_n (mV)")
    held.set_title(f"Held transfer at 500 kS/s, {label}", fontsize=9)
    held.legend(fontsize=7)
    held.grid(True)
    error.axhline(0.1, color="red", linestyle="--", linewidth=0.8)
    error.axhline(-0.1, color="red", linestyle="--", linewidth=0.8)
    error.set_ylabel("INL (% of held full scale)")
    error.set_xlabel("charge per pulse (pC)")
    error.legend(fontsize=7)
    error.grid(True)
    save(figure, out, "transfer_corners.png")


def frame(spec, out, label, warmup=1, steps=9):
    table = read_table(Path(spec) / "ramp" / "tt" / "ramp.tsv")
    time = column(table, "time")
    start = 3.5 * 40e-9 + (warmup + steps - 1) * 2e-6
    window = (time >= start) & (time <= start + 2e-6)
    offset = 1e6 * (time[window] - start)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(offset, column(table, "out_p")[window] - column(table, "out_n")[window], label="out_p - out_n")
    axis.plot(offset, column(table, "hold_p")[window] - column(table, "hold_n")[window], label="hold_p - hold_n")
    axis.set_xlabel("time in frame (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Full-scale frame (1 pC), tt, {label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True)
    save(figure, out, "frame.png")


# LOOP GAINS

def worst_state(figures, loop, where):
    margins = {name[len(f"pm_{loop}_"):]: value for name, value in figures.items()
               if name.startswith(f"pm_{loop}_") and name != f"pm_{loop}_deg"}
    if not margins:
        raise PlotError(f"{where}: no pm_{loop}_STATE margins printed")
    return min(margins, key=margins.get), min(margins.values())


def loop_gain(folder, state, loop):
    """Frequency, magnitude (dB) and phase margin curve (deg) of one state's loop from its wrdata table."""
    path = Path(folder) / f"loop_{state}.tsv"
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] < 5:
        raise PlotError(f"{path}: expected frequency and two complex loop gains")
    gain = rows[:, 1] + 1j * rows[:, 2] if loop == "dm" else rows[:, 3] + 1j * rows[:, 4]
    return rows[:, 0], 20 * np.log10(np.abs(gain)), 180 + np.degrees(np.unwrap(np.angle(gain)))


def loops(spec, out, label):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for corner in CORNERS:
        folder = Path(spec) / "stb" / corner
        figures = printed(folder, "run.log")
        for loop, style in (("dm", "-"), ("cm", "--")):
            state, margin = worst_state(figures, loop, folder)
            frequency, gain, margin_curve = loop_gain(folder, state, loop)
            text = f"{loop.upper()} {corner}, {state}, {margin:.1f} deg"
            magnitude.semilogx(frequency, gain, style, label=text)
            phase.semilogx(frequency, margin_curve, style, label=text)
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"Loop gains of the worst switch state, {label}", fontsize=9)
    magnitude.legend(fontsize=6)
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.axhline(55, color="red", linestyle="--", linewidth=0.8)
    phase.set_ylabel("180 deg + phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(0, 200)
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, out, "loop_gain.png")


# NOISE

def noise(spec, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    width = 0.25
    positions = np.arange(len(NOISE_TERMS) + 1)
    for index, corner in enumerate(CORNERS):
        folder = Path(spec) / "noise" / corner
        figures = printed(folder, "command.log")
        values = [need(figures, f"noise_{term}_uvrms", folder) for term in NOISE_TERMS]
        values.append(need(figures, "held_est_uvrms", folder))
        axis.bar(positions + (index - 1) * width, values, width, label=corner)
    axis.axhline(150, color="red", linestyle="--", linewidth=0.8)
    axis.set_xticks(positions, [*NOISE_TERMS, "estimate"], fontsize=8)
    axis.set_ylabel("held noise (uVrms, differential)")
    axis.set_title(f"Held-output noise estimate from .noise, {label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, axis="y")
    save(figure, out, "noise.png")


# TRIM

def trim(spec, out, label):
    folder = Path(spec) / "trim" / "tt"
    figures = printed(folder, "command.log")
    steps = sorted(int(name[4:-10]) for name in figures if re.fullmatch(r"step\d+_offset_mv", name))
    if not steps:
        raise PlotError(f"{folder}: no search steps printed")
    figure, (search, seeds) = plt.subplots(1, 2, figsize=(8, 3.2))
    search.plot(steps, [figures[f"step{step}_offset_mv"] for step in steps], "o-")
    for step in steps:
        search.annotate(f"{int(figures[f'step{step}_code'])}", (step, figures[f"step{step}_offset_mv"]), fontsize=7,
                        textcoords="offset points", xytext=(3, 3))
    search.axhline(0, color="black", linewidth=0.6)
    search.set_xlabel("search step (code beside each point)")
    search.set_ylabel("held offset (mV)")
    search.set_title(f"Trim search, tt, {label}", fontsize=9)
    search.grid(True)

    runs = samples(Path(spec) / "trim", "tt")
    before = [need(printed(run, "command.log"), "offset_before_signed_mv", run) for run in runs]
    after = [need(printed(run, "command.log"), "offset_after_signed_mv", run) for run in runs]
    seeds.plot(range(1, len(runs) + 1), before, "s", label="before trim")
    seeds.plot(range(1, len(runs) + 1), after, "o", label="after trim")
    seeds.axhline(3, color="red", linestyle="--", linewidth=0.8)
    seeds.axhline(-3, color="red", linestyle="--", linewidth=0.8)
    seeds.set_xlabel("mismatch sample")
    seeds.set_ylabel("held offset (mV)")
    seeds.set_title(f"Offset over {len(runs)} fixed seeds, tt", fontsize=9)
    seeds.legend(fontsize=7)
    seeds.grid(True)
    save(figure, out, "trim.png")


# MODEL

def model(spec, out, label):
    folder = Path(spec) / "model" / "tt"
    figures = printed(folder, "command.log")
    levels = sorted(int(name[8:-9]) for name in figures if re.fullmatch(r"transfer\d+_model_mv", name))
    if len(levels) < 2:
        raise PlotError(f"{folder}: fewer than two transfer levels printed")
    charge = np.array(levels) / (len(levels) - 1)
    modelled = np.array([figures[f"transfer{level}_model_mv"] for level in levels])
    measured = np.array([need(figures, f"transfer{level}_transistors_mv", folder) for level in levels])
    figure, (held, error) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    held.plot(charge, measured, "o", label="transistors")
    held.plot(charge, modelled, "-", label="model")
    held.set_ylabel("hold_p - hold_n (mV)")
    held.set_title(f"Model against transistors, tt, {label}", fontsize=9)
    held.legend(fontsize=8)
    held.grid(True)
    error.plot(charge, 100 * (modelled - measured) / 333.3, "o-")
    error.axhline(0.15, color="red", linestyle="--", linewidth=0.8)
    error.axhline(-0.15, color="red", linestyle="--", linewidth=0.8)
    error.set_ylabel("model - transistors (% of 333.3 mV)")
    error.set_xlabel("charge per pulse (pC)")
    error.grid(True)
    save(figure, out, "model_agreement.png")


# SPLIT SWITCH

def split(folder, out, label):
    corners_spec, seeds_spec = Path(folder) / "corners" / "spec", Path(folder) / "seeds" / "spec"
    figure, (plate, linearity, offset) = plt.subplots(1, 3, figsize=(11, 3.4))
    width = 0.35
    positions = np.arange(len(CORNERS))
    for index, variant in enumerate(("split", "tied")):
        steps, inl = [], []
        for corner in CORNERS:
            run = corners_spec / variant / corner
            figures = printed(run)
            steps.append((need(figures, "plate_zero_p_mv", run) + need(figures, "plate_zero_n_mv", run)) / 2)
            inl.append(need(figures, "inl_pct", run))
        plate.bar(positions + (index - 0.5) * width, steps, width, label=variant)
        linearity.bar(positions + (index - 0.5) * width, inl, width, label=variant)
    plate.set_xticks(positions, CORNERS)
    plate.set_ylabel("plate step after release (mV)")
    plate.set_title(f"Common-mode plate, zero charge, {label}", fontsize=8)
    plate.legend(fontsize=8)
    plate.grid(True, axis="y")
    linearity.set_xticks(positions, CORNERS)
    linearity.set_ylabel("held INL, 3 levels (% of full scale)")
    linearity.set_title("Held INL of the core alone", fontsize=8)
    linearity.legend(fontsize=8)
    linearity.grid(True, axis="y")

    for variant, marker in (("split", "o"), ("tied", "s")):
        runs = samples(seeds_spec / variant, "tt")
        values = [1e3 * need(printed(run), "held_zero_mv", run) for run in runs]
        offset.plot(range(1, len(runs) + 1), values, marker, label=f"{variant}, sd {np.std(values):.1f} uV")
    offset.set_xlabel("mismatch sample")
    offset.set_ylabel("held offset at zero charge (uV)")
    offset.set_title("Held offset over fixed seeds, tt", fontsize=8)
    offset.legend(fontsize=7)
    offset.grid(True)
    save(figure, out, "split_switch.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/ppgchannel/spec", help="spec folder of a signoff run of ppgchannel")
    parser.add_argument("--split", default="build/split", help="output folder of make split-records")
    parser.add_argument("--label", required=True, help="the run's name, printed on the plots")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="*", default=None, help="some of the plots")
    args = parser.parse_args(argv)
    plots = {
        "transfer": lambda: transfer(args.spec, args.out, args.label),
        "frame": lambda: frame(args.spec, args.out, args.label),
        "loops": lambda: loops(args.spec, args.out, args.label),
        "noise": lambda: noise(args.spec, args.out, args.label),
        "trim": lambda: trim(args.spec, args.out, args.label),
        "model": lambda: model(args.spec, args.out, args.label),
        "split": lambda: split(args.split, args.out, "drawn core, extracted"),
    }
    failed = 0
    for name in args.only or plots:
        try:
            plots[name]()
            print(f"{name}: drawn")
        except (PlotError, OSError, ValueError, KeyError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
