Yansa design review: cases from the second reading of the plan
===============================================================

Cases found by reading the plan against the specification, each checked with
the shortest run that shows it and kept as a row of the project's own
configuration (signoff/yansa.toml). Figures are from the schematic.

1. Read SNM scored by the smaller lobe
--------------------------------------

The specification's row takes mean/sigma of ``rsnm_mv``, the smaller of the
two lobes of each sample. The minimum of two anti-correlated Gaussians has a
smaller spread than either, so the row can pass a cell whose lobes each miss
5 sigma (lobes at 4.3 each read about 5.0 as a minimum), while the true
failure rate is the sum of the two lobes' tails.

Handled: ``cell_margin`` prints each lobe (``rsnm_q1_mv``, ``rsnm_q0_mv``),
and two project rows, ``rsnm_q1_mu_sigma`` and ``rsnm_q0_mu_sigma``, hold each
lobe's sigma/mean to at most 0.2 over the same 100 samples at every corner,
beside the specification's row. The CI run shows the narrowing: at tt the
smaller lobe has sigma 10.0 mV, each lobe 13.1 and 14.3 mV; the worst lobe
reads 12.6 (fs, Q = 0 lobe) against 17.1 for the smaller-lobe row.

2. A committed alpha that no row compares with the present cell
----------------------------------------------------------------

AWNM uses one alpha per corner from a table made outside CI. A later change
of the cell (a stronger pull-up, a narrower access device) moves the true
alpha, while the fit window may still lie inside every sample's range; the
extrapolation over VDD - WLm then overstates AWNM (0.08 x 0.38 V = 30 mV, more
than a sigma, for alpha falling from 1.06 to 0.98). In this cell alpha is
about 2.1-2.25 and VDD - WLm up to 0.48 V, so the effect of a stale alpha is
larger still.

Handled: each sample fits its own alpha over the table's window and prints
``alpha_dev_pct`` against the committed value; the project row
``awnm_alpha_track`` holds the mean of the 100 samples within +-1 % at every
corner, so a changed cell fails until ``make wlm-table`` is run again.

3. Test mode writing above VWLM right after a switch
----------------------------------------------------

The plan only said that TM and VWLM change while every wordline is low. With
TM rising while VWL is still at VDD, a wordline that rises soon after starts
above VWLM while VWL discharges into it; by mid-pulse it has settled, so the
mid-pulse check passes, but the cell may have been written at a higher
wordline than recorded.

Handled: the wordline supply states ``t_tm_wl = 2 ns``, the least time from
any TM or VWLM change to the next wordline rise (the smallest time that keeps
the wordline within 10 mV of VWLM was 0.55-0.95 ns over the corners). The
column bench switches TM up, VWLM to VDD, VWLM back to the floor, and TM down,
each exactly ``t_tm_wl`` before the next wordline rise, and prints
``wl_peak_over_mv``, the highest wordline over VWLM from the switch to the end
of the pulse; the project row ``wl_peak_over`` holds it to 10 mV at every
corner. The same check found the high bitline of a write kicked above VDD by
the column select's gate overlap, lifting the wordline 10 mV over VWLM = VDD;
a bitline keeper fixed it (docs/failures.md).
