#!/usr/bin/env python3
"""Draws docs/read_ss.png: one read at ss, 1.08 V, 85 C, sense core extracted (make read-plot)."""
import os
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yansa.rawfile import read_raw  # noqa: E402

OUT = os.path.join(ROOT, "build/read_plot")
PNG = os.path.join(ROOT, "docs/read_ss.png")
TRACES = ["v(xa.wl0)", "v(asae)", "v(xa.bl)", "v(xa.blb)", "v(xa.xsa.sal)", "v(xa.xsa.salb)", "v(adout)"]


def main():
    # the bench as signoff runs it, with the drawn core extracted
    shutil.rmtree(OUT, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/yansa.toml", "read_timing", "--corner", "ss",
                    "--at", "temp=85", "--out", OUT], cwd=ROOT, check=True)
    run = os.path.join(OUT, "spec/read_timing/ss_temp_85.0")
    if not os.path.isfile(os.path.join(run, "run.sp")):
        sys.exit("plot_read: no run.sp in %s" % run)

    # same deck again, with the waveforms kept
    deck = open(os.path.join(run, "run.sp")).read()
    deck = deck.replace("save v(vdd)", "save " + " ".join(TRACES) + " v(vdd)", 1)
    deck = deck.replace(".endc", "write read.raw " + " ".join(TRACES) + "\n.endc", 1)
    with open(os.path.join(run, "plot.sp"), "w") as f:
        f.write(deck)
    shutil.copy(os.path.join(OUT, "spice/.spiceinit"), run)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, check=True, capture_output=True)
    wave = read_raw(os.path.join(run, "read.raw"))

    # second cycle: row 0 read after row 1 (opposite data)
    t = wave["time"] * 1e9
    keep = (t > 12.6) & (t < 15.0)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.0), sharex=True)
    for name, label in (("v(xa.wl0)", "WL0"), ("v(asae)", "SAE"), ("v(adout)", "DOUT")):
        top.plot(t[keep], wave[name][keep], label=label)
    for name, label in (("v(xa.bl)", "BL"), ("v(xa.blb)", "BLB"),
                        ("v(xa.xsa.sal)", "sal"), ("v(xa.xsa.salb)", "salb")):
        bottom.plot(t[keep], wave[name][keep], label=label)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    top.set_title("Read of a 0 at ss, 1.08 V, 85 C, sense core extracted (read_timing)")
    top.legend(loc="center right", fontsize=8)
    bottom.legend(loc="lower right", fontsize=8)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PNG, dpi=100)
    print("wrote", os.path.relpath(PNG, ROOT))


if __name__ == "__main__":
    main()
