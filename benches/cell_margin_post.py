#!/usr/bin/env python3
"""cell_margin post script: margins of one cell sample from the four DC sweeps.

Reads wr_a.raw, wr_b.raw (write butterflies on a WL grid) and rd_a.raw,
rd_b.raw (read butterfly) from $SIGNOFF_DIR and prints, as 'name = number':

  wnm_vdd_mv     conventional WNM at WL = VDD (write Q from 1 to 0)
  lin_lo_mv      lower and upper edge of this sample's linear range of WNM in WL
  lin_hi_mv
  range_end_gap_mv  distance from the linear range to the nearer end of the WL grid
  neck_clear_mv  distance from the linear range to the nearest WL whose write neck
                 lies on the end of the forced sweep (the nearer grid end if none)
  wnm_wlm_mv     WNM at the corner's WLm (from the committed table)
  awnm_mv        AWNM = WNM(WLm) + alpha (VDD - WLm), alpha and WLm per corner
  alpha          this sample's own slope over the fit window (a diagnostic)
  alpha_dev_pct  this sample's alpha against the table's, in percent
  fit_in_range_mv  how far the fit window lies inside this sample's range (>= 0)
  rsnm_mv        read SNM, the smaller lobe; rsnm_q1_mv and rsnm_q0_mv each lobe

The per-corner WLm and alpha come from benches/cell_margin_wlm.csv, made by
`make wlm-table` (tools/make_wlm_table.py). A corner missing there is an
error. With YANSA_CURVES_ONLY=1 (used by that generator alone) only the
sample's own curve and range are written and printed.
"""
import csv
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from yansa.rawfile import read_raw  # noqa: E402
from yansa.margins import write_neck, snm_lobes, curves_by_wordline  # noqa: E402
from yansa.awnm import linear_range, fit_alpha, wnm_at, awnm  # noqa: E402

TABLE = os.path.join(ROOT, "benches", "cell_margin_wlm.csv")
LINEAR_TOL = 0.10   # local slope within 10% of the chord slope: linear in WL


def table_row(corner):
    with open(TABLE, newline="") as f:
        rows = [r for r in csv.DictReader(l for l in f if not l.startswith("#"))]
    for r in rows:
        if r["corner"] == corner:
            return float(r["wlm_v"]), float(r["alpha"]), float(r["fit_half_v"])
    sys.exit(f"cell_margin: corner {corner} is not in {TABLE}; run 'make wlm-table'")


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    grid_a, curves_a = curves_by_wordline(read_raw(os.path.join(run, "wr_a.raw")))
    grid_b, curves_b = curves_by_wordline(read_raw(os.path.join(run, "wr_b.raw")))
    if not np.array_equal(grid_a, grid_b) or len(grid_a) < 10:
        sys.exit("cell_margin: the two write sweeps have different wordline grids")
    necks = [write_neck(a, b) for a, b in zip(curves_a, curves_b)]
    margins = np.array([n[0] for n in necks])
    enclosed = np.array([n[2] for n in necks])
    lo, hi = linear_range(grid_a, margins, tol=LINEAR_TOL, valid=enclosed)
    end_gap = min(lo - grid_a[0], grid_a[-1] - hi)
    cut = grid_a[~enclosed]
    neck_clear = np.min(np.maximum(lo - cut, cut - hi)) if cut.size else end_gap
    with open(os.path.join(run, "wnm_wl.json"), "w") as f:
        json.dump({"wl": grid_a.tolist(), "wnm": margins.tolist(), "enclosed": enclosed.tolist(),
                   "lin_lo": lo, "lin_hi": hi, "vdd": vdd, "corner": corner}, f)

    print(f"lin_lo_mv = {lo * 1e3:.2f}")
    print(f"lin_hi_mv = {hi * 1e3:.2f}")
    print(f"range_end_gap_mv = {end_gap * 1e3:.2f}")
    print(f"neck_clear_mv = {neck_clear * 1e3:.2f}")
    print(f"wnm_vdd_mv = {wnm_at(grid_a, margins, vdd) * 1e3:.3f}")
    if os.environ.get("YANSA_CURVES_ONLY") == "1":
        return

    wlm, alpha_table, half = table_row(corner)
    alpha_own = fit_alpha(grid_a, margins, wlm - half, wlm + half)
    wnm_wlm = wnm_at(grid_a, margins, wlm)
    print(f"wnm_wlm_mv = {wnm_wlm * 1e3:.3f}")
    print(f"awnm_mv = {awnm(wnm_wlm, alpha_table, vdd, wlm) * 1e3:.3f}")
    print(f"alpha = {alpha_own:.4f}")
    print(f"alpha_dev_pct = {(alpha_own / alpha_table - 1) * 100:.3f}")
    print(f"fit_in_range_mv = {min(wlm - half - lo, hi - (wlm + half)) * 1e3:.2f}")

    rd_a = read_raw(os.path.join(run, "rd_a.raw"))
    rd_b = read_raw(os.path.join(run, "rd_b.raw"))
    q1, q0 = snm_lobes((rd_a["v(xcell.q)"], rd_a["v(xcell.qb)"]),
                       (rd_b["v(xcell.q)"], rd_b["v(xcell.qb)"]))
    print(f"rsnm_q1_mv = {q1 * 1e3:.3f}")
    print(f"rsnm_q0_mv = {q0 * 1e3:.3f}")
    print(f"rsnm_mv = {min(q1, q0) * 1e3:.3f}")


if __name__ == "__main__":
    main()
