#!/usr/bin/env python3
"""Prints the ramp bench's rows from a finished `signoff sim` run folder, one line each."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweep"))
from corners import SweepError, read_values  # noqa: E402

# Each row with the decimals that the simulator resolves: a ramp with reltol = 1e-4 moves the INL
# by up to 4.2 uV (0.0013 % of full scale) and the settling by about 1 uV (doc/corners.md).
ROWS = [
    ("convert_tt", "held full scale", 1),
    ("inl", "held INL, endpoint fit", 3),
    ("settle", "held error 200 ns after the hold edge", 3),
    ("gate_stress", "largest gate-source or gate-drain voltage", 3),
]


def summary(folder):
    """Lines for the rows of ROWS in the run's spec/values.csv; a missing row is an error."""
    folder = Path(folder)
    values = {(row, corner): (value, unit) for row, corner, value, unit, _ in read_values(folder.parent, folder.name)}
    lines = []
    for row, text, decimals in ROWS:
        found = [(corner, value, unit) for (name, corner), (value, unit) in values.items() if name == row]
        if not found:
            raise SweepError(f"{folder}: the ramp run printed no {row} row")
        for corner, value, unit in found:
            lines.append(f"{text} ({row}, {corner}): {value:.{decimals}f} {unit}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder given to signoff sim --out")
    args = parser.parse_args(argv)
    try:
        lines = summary(args.folder)
    except SweepError as error:
        print(f"ramp_summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
