#!/usr/bin/env python3
"""column post script: devices that passed one of the kit's safe-operating-area limits."""
import os
import re
import sys

# "OSDI(debug) n.xcol.xarr.xc3.xma1.nsg13_lv_nmos: PSP103VA: Vdb=1.6025 has exceeded Vdb_max=1.6";
# only the column's own devices count, not the bench's buffers and load
EXCEEDED = re.compile(r"^(?:OSDI\(debug\)\s+)?n\.(xcol\.\S+)\.\w+: \S+: (\w+)=(\S+) has exceeded \w+=\S+")
TRANSIENT = "Initial Transient Solution"
LAST_FIGURE = "wl_after_tm_mv ="


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    worst = {}
    started = finished = False
    try:
        with open(path, errors="replace") as log:
            for line in log:
                # The operating point's Newton steps pass through voltages far
                # outside the rails and print lines of their own, so only the
                # transient counts.
                if not started:
                    started = TRANSIENT in line
                    continue
                if line.startswith(LAST_FIGURE):
                    finished = True
                match = EXCEEDED.match(line)
                if match:
                    device, pair, value = match.group(1), match.group(2), abs(float(match.group(3)))
                    if device not in worst or not value <= worst[device][1]:
                        worst[device] = (pair, value)
    except (OSError, ValueError) as err:
        sys.exit(f"column_post: {path}: {err}")
    if not started:
        sys.exit(f"column_post: {path}: no transient in the log")
    if not finished:
        sys.exit(f"column_post: {path}: the log ends before the deck's last figure")

    for device, (pair, value) in sorted(worst.items()):
        print(f"soa: {device} {pair} {value:.4f} V")
    print(f"soa_excursions = {len(worst)}")


if __name__ == "__main__":
    main()
