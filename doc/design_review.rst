Yansa design review
===================

Each case below was found by reading the design against its requirements and
is kept with the run or row that covers it. Rows named here are in
``signoff/yansa.toml`` or ``signoff/yansa_sense.toml``; figures name their run
and say whether they come from the schematic or the extracted core.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Read SNM scored by the smaller lobe: the minimum of two
       anti-correlated Gaussians has a smaller spread than either lobe, so
       lobes at 4.3 sigma each read about 5.0 as a minimum.
     - major
     - ``cell_margin`` prints each lobe; each lobe is held to mean/sigma 5.0
       on its own.
     - rows ``rsnm_q1_mu_sigma`` and ``rsnm_q0_mu_sigma`` at every corner
   * - A committed alpha that no row compares with the present cell: a
       changed cell moves the true alpha while the table stays, and the
       extrapolation over VDD - WLm overstates AWNM.
     - major
     - each sample fits its own alpha over the table's window and prints
       ``alpha_dev_pct``.
     - row ``awnm_alpha_track`` (mean within +-1 %) at every corner
   * - The test mode writing above VWLM right after a switch: a wordline
       that rises soon after TM rises starts above VWLM while VWL discharges.
     - major
     - a stated least time ``t_tm_wl`` = 2 ns from any TM or VWLM change to
       the next wordline rise.
     - row ``wl_peak_over``: the column bench switches exactly ``t_tm_wl``
       before the wordline

Cases from the review of the first landed column
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1: the test mode never flips a cell; its cycles rewrote the data the
       row already held.
     - major
     - ``benches/write_trip.sp`` writes the opposite data through the
       underdrive path on a 20 mV VWLM staircase around the nominal cell's DC
       trip and reads each step back at full wordline.
     - rows ``write_trip_flips``, ``write_trip_fails``,
       ``write_trip_flip_gap`` and ``write_trip_hold_gap``, every corner
   * - R2: the 0.6 V underdrive floor lay inside the fs fit window, so no
       trip below WLm could be searched there.
     - major
     - floor 0.45 V; a per-row NMOS pull-up and a 2/0.30 gate NMOS carry
       WL to VWLM at ss, -40 C.
     - rows ``wl_underdrive`` and ``wl_peak_over`` at the new floor
   * - R3: the wordline kicked above VWLM as each pulse ended (0.72 V at a
       0.6 V floor, 1.38 V at VDD, tt), so a trip within 0.12 V above VWLM
       could be written in the kick.
     - major
     - the driver orders its turn-off (WL pulled down before the PMOS
       turns off); the peak is judged until WL is below 10% of VDD.
     - rows ``wl_peak_over``, ``wl_peak_over_steps``, ``wl_peak_vdd``,
       ``wl_rise``, every corner
   * - R4: the AWNM window was made from the CI seeds, so its rows passed by
       construction; each sample's linear section ended about 100 mV above
       WNM = 0.
     - major
     - QB is forced from -0.35 VDD so the neck stays on both curves; the
       table comes from seeds 10001-10100 with a 25 mV guard band.
     - rows ``awnm_fit_window``, ``awnm_range_end``, ``awnm_neck_clear``,
       ``awnm_alpha_track`` on the CI seeds; pytest
   * - R5: after every write, isolation reconnected a latch node to the
       floating low bitline for about 1 ns (0.60 V at tt), and DT/DC rose
       while SAE was low.
     - major
     - the isolation gate, set by SAE or WE and reset only while CLK is
       low, holds isolation off until precharge.
     - row ``write_dout_hold``: the column bench checks DOUT after every
       write, at every corner
   * - R6: the 50% divider hung on the IP's VDD (3% of energy), and standby
       was measured with VWLM at the floor.
     - minor
     - the divider is on the bench supply; standby runs with VWLM at VDD,
       and the floor case is printed apart (``standby_floor_na``).
     - rows ``energy`` and ``standby_leakage``
   * - R7: the wordline stayed on 0.2 ns past SAE and the read swung the
       bitline nearly fully (343 mV split at ss).
     - major
     - the wordline falls as SAE rises; SAE 0.40 ns after WLB (0.25 ns left
       48 mV at ss once the core was drawn and the driver had three stages).
       Energy: the write flag merged into the isolation gate, smaller tail,
       output and DOUT latch devices, and the control row placed
       beside the select and isolation rows it drives.
     - rows ``split_budget`` (120 mV at ss, both ends) and ``energy_margin``
       (0.2125 pJ, 15% under the limit) on the extracted core
   * - R8: the column select's gate overlap kicks the floating high bitline
       above VDD in every write (1.40 V at tt).
     - minor
     - recorded at every corner; it stays under the kit's 1.6 V limit for
       sg13_lv (1.53 V at ff, schematic), so the select is unchanged.
     - row ``bl_peak`` at every corner
   * - R9: a good wl_underdrive_mv near zero was taken as a figure lacking
       its unit prefix.
     - minor
     - ``as_printed = ["wl_underdrive_mv"]`` on the column bench.
     - row ``wl_underdrive`` measured at every corner
   * - R10: ``make test`` stopped at once in a fresh Python environment.
     - minor
     - ``make test`` installs the pinned ``requirements.txt`` first; CI
       uses the same file.
     - ``make test`` in a fresh virtual environment
