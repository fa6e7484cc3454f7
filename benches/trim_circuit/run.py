#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    trims the whole circuit at the soak temperature
# ------------------------------------------------------------------------------
"""Run the trim procedure on the transistors, one transient a reading.

Run as the signoff command bench trim_circuit at temp=30 and vdd=1.8
(`make trim`). Every reading is a SUM of the product's 64 frames, made up
from three simulated frames as CircuitTester describes. Sum files, code files
and the result go to build/trim/CORNER/, decks and logs to $SIGNOFF_DIR.
"""

import sys

from circuit import ROOT, CircuitTester, spice_run
from trim.codemap import load_map
from trim.procedure import FRAMES, run_trim

RESULTS = ROOT / "build" / "trim"
TESTER_VDD = 1.8


def main():
    corner = spice_run.Corner()
    code_map = load_map()
    if corner.temp != code_map.soak_c or corner.vdd != TESTER_VDD or corner.seed:
        sys.exit(f"trim_circuit: the trim runs at {code_map.soak_c:g} C and {TESTER_VDD:g} V "
                 f"without mismatch, not at {corner.temp:g} C, {corner.vdd:g} V, seed "
                 f"'{corner.seed}' (signoff sim --at temp=30 --at vdd=1.8)")

    folder = RESULTS / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("reading*.codes"), *folder.glob("reading*.sums"),
                  folder / "result.txt"]:
        stale.unlink(missing_ok=True)

    result = run_trim(CircuitTester(corner, folder), code_map, frames=FRAMES)

    error_c = code_map.temperature(code_map.c30 + result.residual_lsb) - code_map.soak_c
    figures = {
        "offset_lsb": f"{result.offset_lsb:.4f}",
        "raw_code": f"{result.raw_code:.4f}",
        "c30_lsb": f"{code_map.c30:.4f}",
        "computed_word": f"{result.computed_word:.4f}",
        "applied_word": f"{result.applied_word}",
        "residual_lsb": f"{result.residual_lsb:.4f}",
        "residual_c": f"{error_c:.4f}",
        "out_of_range": f"{int(result.out_of_range)}",
        "readings": f"{len(result.words) + 1}",
    }
    lines = [f"{name} = {value}" for name, value in figures.items()]
    print("\n".join(lines))
    print(f"words read: {' '.join(map(str, result.words))}")
    (folder / "result.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SpiceError, ValueError) as error:
        sys.exit(f"trim_circuit: {error}")
