#!/usr/bin/env python3
"""Wiring capacitance of the latch nodes and the couplings of the clocked nets, from the extracted core."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from yansa.caps import CapsError, between, difference_pct, node_caps  # noqa: E402

# the core's clock and control inputs and every net they switch
CLOCKED = ["CLK", "SAE", "WE", "iso", "isob", "csel", "cselb", "ten", "tenb", "tail",
           "nr1", "nr2", "ik", "na1", "cs1"]
SIDES = {"bl": ("BL", "BLB"), "sal": ("sal", "salb")}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        caps = node_caps(netlist, ["sal", "salb"] + CLOCKED)
        pairs = [("sal", "salb")] + [(net, side) for net in CLOCKED for pair in SIDES.values() for side in pair]
        coupling = between(netlist, pairs)
    except CapsError as err:
        sys.stderr.write(f"latch_caps: {err}\n")
        return 1
    print("sal_ff = %.4f" % (caps["sal"] * 1e15))
    print("salb_ff = %.4f" % (caps["salb"] * 1e15))
    print("latch_cap_diff_pct = %.3f" % difference_pct(caps["sal"], caps["salb"]))
    print("latch_cross_cap_ff = %.4f" % (coupling["sal", "salb"] * 1e15))

    # Each clocked net must kick both sides of a pair alike.
    worst = 0.0
    for net in CLOCKED:
        for name, (a, b) in SIDES.items():
            diff = (coupling[net, a] - coupling[net, b]) * 1e15
            print("%s_%s_diff_ff = %.4f" % (net, name, diff))
            worst = max(worst, abs(diff))
    print("clock_coupling_diff_ff = %.4f" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
