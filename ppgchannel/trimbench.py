"""Trim search on the transistor channel: one ngspice session, one frame for each step of the search.

The transient warms up for one frame, then stops at the end of every frame; the search reads the held
offset, sets the trim pins for the next frame and resumes. After the search two more frames drive full
scale at each sign, which gives the DAC's range at the integrator output. A mismatch sample skips those
two frames, because the range is judged at the corners and not over mismatch. signoff sets SIGNOFF_SEED
to the sample's number in a mismatch sample and leaves it empty in a corner run.

With --code-from, the bench searches nothing: it reads the code of a finished search at 27 C from that run's
folder, measures one frame at code 0 and then holds the code for --frames frames.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import trim
from .benchdeck import BenchDeckError, compose, environment
from .ngspice import Session, SimulationError

TICK = 40e-9
FRAME = 50 * TICK
FIRST = 3.5 * TICK  # first tick 0 after the reset release
HOLD_END = 49 * TICK
SAMPLE_BEFORE_END = 2e-9
OUTPUT_AT = 36.5 * TICK  # integrator output read after integration, before the sampling instant
STOP_AT = 49.5 * TICK
PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
TRIM_TEMPERATURE = 27.0  # production trim, C


class Channel:
    """The running transient, frame by frame."""

    def __init__(self, session, vdd, warmup):
        if warmup < 1:
            raise SimulationError("the search needs at least one warm-up frame")
        self.session, self.vdd, self.frame = session, vdd, warmup - 1
        self.outputs = {}
        self._stop_at_end_of_frame()
        self.session.command("run")

    def _stop_at_end_of_frame(self):
        self.session.command(f"stop when time = {FIRST + self.frame * FRAME + STOP_AT:.12g}")

    def _run_to_end_of_frame(self):
        self.frame += 1
        self._stop_at_end_of_frame()
        self.session.command("resume")

    def _value(self, name, when):
        time = self.session.vector("time")
        if when > time[-1]:
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s, before {when:.4g} s")
        return float(np.interp(when, time, self.session.vector(name)))

    def measure(self, code):
        """Run the next frame with this signed trim code; return the held offset in V."""
        bits = trim.pins(code)
        for index, pin in enumerate(PINS):
            level = self.vdd if bits >> (len(PINS) - 1 - index) & 1 else 0.0
            self.session.command(f"alter v{pin} dc = {level}")
        self._run_to_end_of_frame()
        start = FIRST + self.frame * FRAME
        held = self._value("v(hold_p)", start + HOLD_END - SAMPLE_BEFORE_END) - self._value("v(hold_n)", start + HOLD_END - SAMPLE_BEFORE_END)
        self.outputs[code] = self._value("v(xdut.out_p)", start + OUTPUT_AT) - self._value("v(xdut.out_n)", start + OUTPUT_AT)
        return held


def mismatch_sample(environ):
    """True in a mismatch sample, False in a corner run; an absent or garbled SIGNOFF_SEED is an error."""
    if "SIGNOFF_SEED" not in environ:
        raise BenchDeckError("SIGNOFF_SEED is not set, so a mismatch sample cannot be told from a corner run")
    seed = environ["SIGNOFF_SEED"].strip()
    if seed and not seed.isdigit():
        raise BenchDeckError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return bool(seed)


def read_search(folder):
    """The code that a search at 27 C printed, from its run folder (command.log and header.spice)."""
    folder = Path(folder)
    try:
        output = (folder / "command.log").read_text()
        header = (folder / "header.spice").read_text()
    except OSError as error:
        raise BenchDeckError(f"{error.filename}: {error.strerror}") from None
    temperatures = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", header)
    try:
        taken_at = [float(value) for value in temperatures]
    except ValueError:
        raise BenchDeckError(f"{folder}/header.spice: garbled .temp line {temperatures}") from None
    if taken_at != [TRIM_TEMPERATURE]:
        raise BenchDeckError(f"{folder}: the search ran at {temperatures or 'no temperature'}, not {TRIM_TEMPERATURE:g} C")
    return trim.read_code(output)


def hold_code(channel, code, frames):
    """One frame at code 0, then the code held for the given number of frames: (offset at 0, offsets with the code)."""
    if frames < 1:
        raise SimulationError("a held code needs at least one frame")
    untrimmed = channel.measure(0)
    return untrimmed, [channel.measure(code) for _ in range(frames)]


def print_held(code, untrimmed, held):
    print(f"trim_code = {code}")
    print(f"trim_pins = {trim.pins(code)}")
    for frame, offset in enumerate(held):
        print(f"held{frame}_offset_mv = {1e3 * offset:.4f}")
    kept = trim.worst(held)
    print(f"offset_before_signed_mv = {1e3 * untrimmed:.4f}")
    print(f"offset_before_mv = {1e3 * abs(untrimmed):.4f}")
    print(f"offset_kept_signed_mv = {1e3 * kept:.4f}")
    print(f"offset_kept_mv = {1e3 * abs(kept):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--body", default="benches/trim.cir")
    parser.add_argument("--warmup", type=int, default=1)
    parser.add_argument("--code-from", type=Path, help="run folder of a finished search at 27 C; its code is held")
    parser.add_argument("--frames", type=int, default=2, help="frames with the held code")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = environment("VDD")
        with_range = not mismatch_sample(os.environ)
        kept_code = None if args.code_from is None else read_search(args.code_from)
    except (BenchDeckError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        deck = compose(root, header, netlist, root / args.body, folder)
        os.chdir(folder)
        session = Session(folder / "ngspice.log")
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            session.command(line)
        session.command(f"source {deck.name}")
        channel = Channel(session, vdd, args.warmup)
        if kept_code is not None:
            untrimmed, held = hold_code(channel, kept_code, args.frames)
            print_held(kept_code, untrimmed, held)
            print(f"frames = {channel.frame + 1}")
            return 0
        result = trim.search(channel.measure)
        if with_range:
            channel.measure(trim.FULL_SCALE)
            channel.measure(-trim.FULL_SCALE)
    except (SimulationError, trim.TrimError, BenchDeckError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for step, (code, offset) in enumerate(result.measured.items()):
        print(f"step{step}_code = {code}")
        print(f"step{step}_offset_mv = {1e3 * offset:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_pins = {trim.pins(result.code)}")
    print(f"offset_before_signed_mv = {1e3 * result.offset_before:.4f}")
    print(f"offset_after_signed_mv = {1e3 * result.offset_after:.4f}")
    print(f"offset_before_mv = {1e3 * abs(result.offset_before):.4f}")
    print(f"offset_after_mv = {1e3 * abs(result.offset_after):.4f}")
    if with_range:
        zero = channel.outputs[0]
        swing = {sign: 1e3 * abs(channel.outputs[sign * trim.FULL_SCALE] - zero) for sign in (1, -1)}
        print(f"range_pos_mv = {swing[1]:.3f}")
        print(f"range_neg_mv = {swing[-1]:.3f}")
        print(f"range_mv = {min(swing.values()):.3f}")
    print(f"frames = {channel.frame + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
