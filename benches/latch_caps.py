#!/usr/bin/env python3
"""latch_caps: wiring capacitance of the latch nodes sal and salb in the
extracted sense core ($SIGNOFF_NETLIST), and their difference.

Prints sal_ff, salb_ff and latch_cap_diff_pct = (sal - salb) / min(sal, salb)
in percent. Exits non-zero when the netlist is missing or garbled or holds no
capacitor on either node.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from yansa.caps import CapsError, difference_pct, node_caps  # noqa: E402


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        caps = node_caps(netlist, ["sal", "salb"])
    except CapsError as err:
        sys.stderr.write(f"latch_caps: {err}\n")
        return 1
    print("sal_ff = %.4f" % (caps["sal"] * 1e15))
    print("salb_ff = %.4f" % (caps["salb"] * 1e15))
    print("latch_cap_diff_pct = %.3f" % difference_pct(caps["sal"], caps["salb"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
