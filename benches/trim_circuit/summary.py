#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# summary.py    trim results of the corners and the worst
# ------------------------------------------------------------------------------
"""Print the trim figures of each corner and the worst residual.

Run from the project root: python3 benches/trim_circuit/summary.py CORNER...
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from trim.procedure import worst_corner

RESULTS = ROOT / "build" / "trim"
COLUMNS = ["offset_lsb", "raw_code", "computed_word", "applied_word", "residual_lsb",
           "residual_c", "out_of_range", "readings"]


def read_result(corner):
    path = RESULTS / corner / "result.txt"
    if not path.is_file():
        sys.exit(f"summary: no result for {corner} ({path})")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            sys.exit(f"summary: {path}: unreadable line '{line}'")
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        sys.exit(f"summary: {path}: missing {', '.join(missing)}")
    return figures


def main(corners):
    if not corners:
        sys.exit("summary: no corners given")
    results = {corner: read_result(corner) for corner in corners}

    width = max(len(corner) for corner in corners)
    print(f"{'corner':<{width}}  " + "  ".join(f"{name:>13}" for name in COLUMNS))
    for corner, figures in results.items():
        print(f"{corner:<{width}}  " + "  ".join(f"{figures[name]:>13g}" for name in COLUMNS))

    corner, residual = worst_corner({name: figures["residual_lsb"] for name, figures in results.items()})
    print(f"worst residual: {residual:g} LSB at {corner}")


if __name__ == "__main__":
    main(sys.argv[1:])
