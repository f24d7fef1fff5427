#!/usr/bin/env python3
"""Bitline and wordline wiring capacitance of the extracted sixteen-row array."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from yansa.caps import CapsError, between, difference_pct, node_caps  # noqa: E402

ROWS = 16
# the column's lumped estimate of the sixteen pitches, for comparison
ESTIMATE_FF = 6.4


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    wordlines = ["WL%d" % row for row in range(ROWS)]
    try:
        caps = node_caps(netlist, ["BL", "BLB"])
        pairs = [("BL", "BLB")] + [(wl, side) for wl in wordlines for side in ("BL", "BLB")]
        coupling = between(netlist, pairs)
    except CapsError as err:
        sys.stderr.write(f"array_caps: {err}\n")
        return 1

    # wiring only; the access devices' junctions stay in their models
    print("bl_ff = %.4f" % (caps["BL"] * 1e15))
    print("blb_ff = %.4f" % (caps["BLB"] * 1e15))
    print("bl_estimate_ff = %.1f" % ESTIMATE_FF)
    print("bitline_cap_diff_pct = %.3f" % difference_pct(caps["BL"], caps["BLB"]))
    print("bl_blb_ff = %.4f" % (coupling["BL", "BLB"] * 1e15))

    # Each wordline must kick BL and BLB alike, as the core's clocks do.
    worst = 0.0
    for wl in wordlines:
        diff = (coupling[wl, "BL"] - coupling[wl, "BLB"]) * 1e15
        print("%s_bl_ff = %.4f" % (wl.lower(), coupling[wl, "BL"] * 1e15))
        print("%s_diff_ff = %.4f" % (wl.lower(), diff))
        worst = max(worst, abs(diff))
    print("wl_coupling_diff_ff = %.4f" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
