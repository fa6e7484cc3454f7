#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mode_change.py    first conversion after TM falls
# ------------------------------------------------------------------------------
"""Two reported frames of the whole circuit with TM falling 1 us after sample falls.

Run as the signoff command bench trim_mode_change (`make trim-mode-change`).
The first done still holds the force pad, which the trim must drop, and the
second holds VBE.
"""

import sys

from circuit import deck, done_codes, falling_edges, spice_run, waves
from trim.procedure import DEFAULT_WORD

# sample falls in the first reported frame at the 24th falling clk edge,
# 146.975 us, after the enable synchroniser and the frame without a done
TM_FALL_US = 147.975
FRAMES = 2


def main():
    corner = spice_run.Corner()
    folder = corner.folder / "mode_change"
    tm_source = f"vtm tm_in 0 pwl(0 {{vdd}} {TM_FALL_US:g}u {{vdd}} {TM_FALL_US + 0.001:g}u 0)"
    lines = deck(corner, 1, DEFAULT_WORD, FRAMES,
                 devices={"vtm": tm_source}, probes=("v(sample)", "v(tm)"))
    spice_run.run(lines, "mode_change", folder)

    rows = waves(folder, ("v(sample)", "v(tm)"))
    codes = done_codes(rows)
    sample_falls = [time for time, index, share in falling_edges(rows, len(rows[0]) - 2)]
    tm_falls = [time for time, index, share in falling_edges(rows, len(rows[0]) - 1)]
    samples_before_tm = [time for time in sample_falls if time < tm_falls[0]] if tm_falls else []
    if len(codes) != FRAMES or len(tm_falls) != 1 or not samples_before_tm:
        sys.exit(f"trim_mode_change: {len(codes)} codes, {len(sample_falls)} sample and "
                 f"{len(tm_falls)} TM edges")

    print(f"tm_after_sample_us = {(tm_falls[0] - samples_before_tm[-1]) * 1e6:.3f}")
    print(f"first_code = {codes[0]}")
    print(f"second_code = {codes[1]}")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SpiceError, ValueError) as error:
        sys.exit(f"trim_mode_change: {error}")
