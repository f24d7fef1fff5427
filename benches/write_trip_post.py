#!/usr/bin/env python3
"""write_trip post script: the transient write trip against the nominal cell's DC trip."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yansa.rawfile import read_raw  # noqa: E402
from yansa.margins import wnm, curves_by_wordline  # noqa: E402
from yansa.awnm import reference  # noqa: E402
from yansa.trip import read_steps, judge  # noqa: E402

# steps this far above the DC trip must flip (the limit of the write_trip
# rows, argued in signoff/yansa.toml)
TOLERANCE = 0.030


def main():
    run = os.environ["SIGNOFF_DIR"]
    grid_a, curves_a = curves_by_wordline(read_raw(os.path.join(run, "trip_a.raw")), "v(cell_wl)")
    grid_b, curves_b = curves_by_wordline(read_raw(os.path.join(run, "trip_b.raw")), "v(cell_wl)")
    if not np.array_equal(grid_a, grid_b):
        sys.exit("write_trip: the two forced sweeps have different wordline grids")
    margins = np.array([wnm(a, b) for a, b in zip(curves_a, curves_b)])
    trip_dc, _ = reference(grid_a, margins)

    try:
        vwlm, flipped = read_steps(os.path.join(run, "trip_steps.txt"))
        figures = judge(trip_dc, vwlm, flipped, TOLERANCE)
    except ValueError as err:
        sys.exit(f"write_trip: {err}")
    print(f"trip_dc_mv = {trip_dc * 1e3:.2f}")
    print(f"trip_flip_mv = {vwlm[flipped].min() * 1e3:.2f}")
    print(f"trip_hold_mv = {vwlm[~flipped].max() * 1e3:.2f}")
    print(f"flip_over_dc_mv = {figures['flip_over_dc'] * 1e3:.2f}")
    print(f"hold_under_dc_mv = {figures['hold_under_dc'] * 1e3:.2f}")
    print(f"flips_above = {figures['flips_above']}")
    print(f"fails_below = {figures['fails_below']}")


if __name__ == "__main__":
    main()
