Yansa design review
===================

Each case below was found by reading the design against its requirements and
is kept with its fix and the run or row that covers it. Rows named here are
in ``signoff/yansa.toml`` or ``signoff/yansa_sense.toml``. The figures of the
present design are in the result tables of ``docs/datasheet.md``, which name
their run; a figure given here belongs to the case or to the history of its
fix and says where it comes from.

Cases from the design review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 32 28 12

   * - Failing case
     - Fix
     - Test or run
     - State
   * - D1: the sense latch and DOUT followed the bitlines without a
       decision, so a write with SAE low could set DOUT and a latch could
       power up mid-rail.
     - The isolation gate is set by SAE or WE (a set-reset stage since R5),
       and the column select is gated by the isolation, so a bitline falls
       only once the latch is isolated. The DOUT latch's set and reset
       stacks are gated by SAE, and every bench sets cells and latches with
       ``.ic``.
     - ``read_timing`` reads an opposite-data row first and withholds
       ``access_ns`` unless DOUT starts within 10% of the opposite rail (row
       ``dout_pre``, ss at -40 and 85 C); the column writes and then reads
       row 15 back to back; row ``pattern_tt``.
     - shown; R13 found that ``dout_pre`` passes without the first read
   * - D2: WE overlapped precharge, so precharge fought the column select
       and driver in every write.
     - WE rises 0.3 ns after CLK and falls 1.1 ns before it.
     - row ``we_clk_gap`` (at least 0.3 ns at the core's pins), every corner
     - shown
   * - D3: the real write path lifts the low bitline, while ``cell_margin``
       assumes 0 V.
     - Column select 8/0.13 (about 75 ohm at sf) and driver 10/0.13 (about
       80 ohm). The write's wordline rises 0.5 ns after WE, once the bitline
       is down, and a PMOS pass pair (gate cselb) holds the high bitline to
       the driver's line, which is at VDD.
     - row ``write_bl`` (at most 10 mV), every corner
     - open: missed at ff, on ``signoff/pending`` with three sizings
   * - D4: the largest square in one opening is the wrong write margin and
       jumps at zero.
     - ``yansa.margins.wnm`` takes the minimum of the signed 45-degree gap
       over the channel past its mouth, over sqrt(2); read SNM reports each
       lobe.
     - ``tests/test_margins.py``: a pair shifted through touching gives one
       line through zero in both curve orders, known squares in both orders,
       asymmetric lobes not swapped
     - shown by pytest
   * - D5: a per-sample alpha changes the statistic, and the fit window can
       leave the linear range.
     - One WLm and alpha per corner in ``benches/cell_margin_wlm.csv``, made
       by ``make wlm-table``; the WL grid runs in 5 mV steps from VDD - 0.85 V
       to VDD + 0.02 V.
     - rows ``awnm_fit_window``, ``awnm_range_end`` and
       ``awnm_alpha_track``, every corner; ``docs/wnm_vs_wl.png``
     - shown; the common range is under R4
   * - D6: the underdrive path dies at low VWLM.
     - The driver PMOS and the gate's PMOS have their n-well on VWL, the
       header's well is on VDD, and the gate PMOS is 8/0.20; ``t_tm_wl`` =
       2 ns. The floor is 0.45 V since R2.
     - rows ``wl_underdrive`` and ``wl_peak_over``, every corner
     - shown
   * - D7: linear sensitivities break on two-sided figures.
     - ``cell_margin`` prints each read SNM lobe and each lobe's mean/sigma
       is held to 5.0. The model takes each lobe as its own Gaussian and
       refuses a slope whose one-sided values differ by more than 10%.
     - rows ``rsnm_q1_mu_sigma`` and ``rsnm_q0_mu_sigma``;
       ``tests/test_model.py`` (unequal slopes refused in both orders, lobes
       apart)
     - shown
   * - D8: a near-minimum cell misses AWNM at sf, cold.
     - Access 0.28/0.13, pull-down 0.50/0.13, pull-up 0.15/0.20.
     - row ``awnm_mu_sigma``, 100 samples, every corner
     - shown
   * - D9: the agreement budget sits inside the sampling noise of a
       100-sample sigma.
     - ``make mc-1000`` runs 1000 fixed-seed samples of the cell at tt and sf
       (``docs/mc1000.md`` and ``docs/mc1000.csv``).
     - the model against the 1000 samples in ``docs/mc1000.md``; the goal
       ``model_awnm_sigma_error_pct`` against the 100 samples of the run
     - measured
   * - D10: the offset budget needs a large latch, and isolation mismatch
       leaks in.
     - Latch NMOS 4.0/0.3 (1.2 um2) and PMOS 1.0/0.3, drawn
       dummy-ABBABAAB-dummy with the PMOS and isolation pairs as mirror
       images; the tail is enabled by AND(SAE, iso).
     - rows ``iso_before_tail``, ``sa_offset_sigma`` and
       ``sa_offset_mean`` (40 samples, every corner, extracted core);
       ``latch_cap_match`` in ``signoff/yansa_sense.toml``
     - shown; ``sa_offset`` reads DOUT at the end of SAE's high time (an
       earlier read kept the previous bit and leant +5.7 mV at ss)
   * - D11: the CI budget of 10 minutes was not credible.
     - One ngspice run per sample (``sa_offset``'s trim search by
       alterparam), resolving 0.3 mV in 8 steps over +-40 mV with a 20 ps
       step limit. The circuit faults aim at ``read_timing`` and the model,
       the layout fault at LVS.
     - CI on a clean clone with an empty HOME, its time in the README
       (faults caught: swapped DOUT inputs by ``read_access``, the pull-up
       width typo by ``macro_write_yield``, the latch pattern typo by LVS)
     - measured
   * - D12: the leakage split between cells and periphery was wrong.
     - Driver PMOS 0.5/0.30 and logic PMOS at L 0.30; NMOS at L 0.13, because
       in this kit a longer NMOS leaks more.
     - row ``standby_leakage`` (stretch) at ff
     - open: the stretch row misses; the write driver's 10 um pull-downs and
       the column select dominate
   * - D13: a ``.noise`` run of a clocked latch misses the sampled noise.
     - ``noise_mv`` is a tracking-phase ``.noise`` on sal and salb (kT/C)
       with the input pair's noise, loop broken. The drawn core puts about
       12 fF of wiring on each of sal and salb.
     - row ``sa_noise`` (stretch, an estimate), every corner
     - met as an estimate
   * - D14: the energy budget counted the write twice and the read short.
     - ``energy_pj`` comes from VDD and VWLM only; the input charge is
       reported apart (``input_energy_pj``).
     - rows ``energy`` and ``energy_margin`` at tt
     - shown; above the plan's 0.10 pJ budget, inside the specification's
       limit (the breakdown by net is in ``docs/failures.md``)

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 24 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Read SNM scored by the smaller lobe: the minimum of two
       anti-correlated Gaussians has a smaller spread than either lobe, so
       lobes at 4.3 sigma each read about 5.0 as a minimum.
     - major
     - ``cell_margin`` prints each lobe; each lobe is held to mean/sigma 5.0
       on its own.
     - rows ``rsnm_q1_mu_sigma`` and ``rsnm_q0_mu_sigma`` at every corner
     - shown
   * - A committed alpha that no row compares with the present cell: a
       changed cell moves the true alpha while the table stays, and the
       extrapolation over VDD - WLm overstates AWNM.
     - major
     - each sample fits its own alpha over the table's window and prints
       ``alpha_dev_pct``.
     - row ``awnm_alpha_track`` (mean within +-1 %) at every corner
     - shown
   * - The test mode writing above VWLM right after a switch: a wordline
       that rises soon after TM rises starts above VWLM while VWL discharges.
     - major
     - a stated least time ``t_tm_wl`` = 2 ns from any TM or VWLM change to
       the next wordline rise.
     - row ``wl_peak_over``: the column bench switches exactly ``t_tm_wl``
       before the wordline
     - shown

Cases from the review of the first landed column
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 24 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1: the test mode never flips a cell; its cycles rewrote the data the
       row already held.
     - major
     - ``benches/write_trip.sp`` writes the opposite data through the
       underdrive path on a 20 mV VWLM staircase around the nominal cell's DC
       trip (its WNM(WL) zero crossing, from forced sweeps in the same deck)
       and reads each step back at full wordline through DOUT.
     - rows ``write_trip_flips``, ``write_trip_fails``,
       ``write_trip_flip_gap`` and ``write_trip_hold_gap``, every corner
     - shown
   * - R2: the 0.6 V underdrive floor lay inside the fs fit window, so no
       trip below WLm could be searched there.
     - major
     - floor 0.45 V; a per-row NMOS pull-up and a 2/0.30 gate NMOS carry
       WL to VWLM at ss, -40 C.
     - rows ``wl_underdrive`` and ``wl_peak_over`` at the new floor
     - shown
   * - R3: the wordline kicked above VWLM as each pulse ended (0.72 V at a
       0.6 V floor, 1.38 V at VDD, tt), so a trip within 0.12 V above VWLM
       could be written in the kick.
     - major
     - the driver orders its turn-off (WL pulled down before the PMOS
       turns off); the peak is judged until WL is below 10% of VDD.
     - rows ``wl_peak_over``, ``wl_peak_over_steps``, ``wl_peak_vdd``,
       ``wl_rise``, every corner
     - shown; the standby leakage rose by 41 nA at ff with it
   * - R4: the AWNM window was made from the CI seeds, so its rows passed by
       construction; each sample's linear section ended about 100 mV above
       WNM = 0.
     - major
     - QB is forced from -0.35 VDD so the neck stays on both curves, and a
       neck on a curve's end is kept out of the linear range; the table
       comes from seeds 10001-10100 with a 25 mV guard band.
     - rows ``awnm_fit_window``, ``awnm_range_end``, ``awnm_neck_clear``,
       ``awnm_alpha_track`` on the CI seeds; pytest
     - shown; the common range is 65-205 mV wide over the corners (25-60 mV
       before), narrowest at ff
   * - R5: after every write, isolation reconnected a latch node to the
       floating low bitline for about 1 ns (0.60 V at tt), and DT/DC rose
       while SAE was low.
     - major
     - the isolation gate, set by SAE or WE and reset only while CLK, SAE
       and WE are all low, holds isolation off until precharge; a keeper
       holds its node between.
     - row ``write_dout_hold``: the column bench checks DOUT after every
       write, at every corner
     - shown
   * - R6: the 50% divider hung on the IP's VDD (3% of energy), and standby
       was measured with VWLM at the floor.
     - minor
     - the divider is on the bench supply; standby runs with VWLM at VDD,
       and the floor case is printed apart (``standby_floor_na``).
     - rows ``energy`` and ``standby_leakage``
     - shown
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
     - met
   * - R8: the column select's gate overlap kicks the floating high bitline
       above VDD in every write (1.40 V at tt).
     - minor
     - recorded at every corner; it stayed under the kit's 1.6 V limit for
       sg13_lv (1.53 V at ff on the schematic), so the select was unchanged.
     - row ``bl_peak`` at every corner
     - shown; reopened as R14
   * - R9: a good wl_underdrive_mv near zero was taken as a figure lacking
       its unit prefix.
     - minor
     - ``as_printed = ["wl_underdrive_mv"]`` on the column bench.
     - row ``wl_underdrive`` measured at every corner
     - shown
   * - R10: ``make test`` stopped at once in a fresh Python environment.
     - minor
     - ``make test`` installs the pinned ``requirements.txt`` first; CI
       uses the same file.
     - ``make test`` in a fresh virtual environment
     - shown

Cases from the review of the drawn core, the model and the datasheet
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 24 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R11: the drawn core leans by about 8 mV towards reading 0 (ss,
       1.08 V, 85 C). As CLK rises BLB is kicked 8.0 mV more than BL,
       because the extraction gives BLB-CLK 0.79 fF against BL-CLK 0.28 fF,
       and the read-0 and read-1 splits differ by 14 mV at ss, -40 C. The
       offset rows cannot see it, because ``sa_offset`` drives the bitlines
       through 3 kohm.
     - major
     - the precharge row's gate tracks (CLK, cselb) span the axis, each on
       its own level; the precharge and select rows mirror their tracks' spans;
       grounded Metal3 columns flank BL and BLB through the control row.
       Largest difference of a clocked net's coupling 0.05 fF (ten, to BL
       and BLB), from 0.51 fF (CLK).
     - row ``read_lean`` within +-2 mV at ss, both ends: -0.82 and -0.81 mV
       (from 7.19 and 6.99 mV on the old core, same deck); row
       ``clock_coupling_match`` (``latch_caps``) within 0.1 fF; planted
       layout fault ``bitline_shields_one_side`` fails it
     - fixed
   * - R12: the latch nodes are coupled to each other by 4.6 fF of wiring
       (about 11 fF from each node to everything else). While isolation
       conducts it drags the high side down with the low one, and it slows
       regeneration (ss, 85 C). ``latch_cap_match`` compares only each
       node's total.
     - major
     - grounded Metal2 tracks between the latch row's sal and salb levels,
       grounded Metal3 columns between and beside the sal and salb columns,
       a grounded Metal1 strip between the pair's facing drains, the
       crossovers replaced by one Metal4 link a net over a supply rail, and
       the isolation row reordered so that no sal drain faces a salb one.
       0.91 fF, with 11.8 fF from each node to the rest (was 4.64 and 7.3);
       the differential load falls from 16.6 to 13.6 fF.
     - row ``latch_cross_cap`` at most 1 fF; planted layout fault
       ``latch_shield_dropped`` fails it (1.67 fF); ``read_timing`` at ss
     - fixed
   * - R13: ``dout_pre`` passes whatever the first read does; with the
       first read removed, ``read_timing`` at ss, 85 C still prints
       ``dout_pre_ok = 1`` from the values that ``.ic`` sets.
     - major
     - DOUT start state: each DOUT latch starts at the value the timed read
       will produce, so the first read must flip it and ``dout_pre`` can
       fail.
     - the run with the first read removed (ss, 85 C, extracted core):
       DOUT sits at 0 and 1.08 V where it must be at the opposite rails, the
       timed read finds no DOUT edge, and ``dout_pre`` is not measured, so
       it fails; with the read in place ``dout_pre_ok = 1`` at both ends
     - fixed
   * - R14: the bitline kick was recorded, not reduced. At ff, 1.32 V the
       high bitline peaks 11 mV under the kit's 1.6 V (VGD_MAX, VDB_MAX for
       sg13_lv) in every write, and the fifteen unselected access devices
       see it.
     - major
     - high bitline within VDD + 0.1 V: a driven or clamped high side, a
       slower column-select edge or less select overlap: the keepers gave way to a 1.5/0.13 PMOS pass pair beside the select
       (gate cselb, on before csel rises), the select inverter's PMOS went
       from 3.0 to 1.75 um for a slower csel edge, the write driver releases
       its line before precharge turns off, and the underdrive supply's
       standby holders moved to L 0.13 with single NMOS pull-downs.
     - row ``bl_peak`` (``bl_over_vdd_mv``) at most 100 mV at every corner:
       77 mV at tt and ff, 81 mV at ss, 80 mV at ff, 1.32 V, -40 C; row
       ``soa_clear`` (``soa_excursions``, devices past the kit's limits in the
       column's transient, SWSOA=1) 0 at every corner and that crossing
       (``signoff sim signoff/yansa.toml column``, core extracted; the
       crossings of 2026-12-25 count lines from rejected Newton steps
       there, see ``docs/crossings.md``); the low
       bitline while writing (``write_bl``) stays missed at ff, 13.7 mV,
       on ``signoff/pending``
     - fixed
   * - R15: the 16 kbit figures rest on a Gaussian extrapolated far past
       where it was checked. At tt a cell fails only once its trip moves
       442 mV, 340 mV past the top of the fitted linear range, while the
       1000-sample run checks the Gaussian to about 3.2 sigma; the mean
       leaves out the write path's systematic terms.
     - major
     - model yields stated as bounds over the checked range (for example
       below 32.3 ppm, mean/sigma at least 15.5, Gaussian checked to
       3.2 sigma), with the systematic terms in the mean.
     - the model reads no tail beyond mean/sigma 6.001 (the specification's
       own extrapolation; the 1000-sample run checks 3.17), so every yield
       is a bound; its write mean is AWNM less a 15 mV low bitline and a
       30 mV transient trip times alpha. pytest caps a tail at z = 20 and
       picks the worse of two lobes in both orders; the datasheet's yield
       table
     - fixed
   * - R16: figures stated in several documents disagreed (standby leakage,
       noise, the low bitline, the model's error), each labelled as the same
       CI run.
     - minor
     - the result tables of the README and the datasheet are written by
       ``tools/make_docs.py`` (``make docs``) from one run's values in
       ``docs/runs/``, each naming its run; every other figure is stated
       once.
     - ``make docs``; ``.ci/run`` fails when the tables differ from the
       generator and the committed values
     - fixed
   * - R17: on a fresh clone ``make column`` stopped with "there is no file
       build/layout/yansa_sense.gds", because nothing built the drawn core
       first (CI runs ``make layout`` itself).
     - minor
     - every make target that simulates the core (``column``,
       ``crossings``, ``read-plot``, ``signoff``) depends on ``layout``.
     - ``make test`` and ``make column`` on a fresh clone with an empty HOME
     - fixed
   * - The noise bench's operating point left iso high at four corners, so
       the latch floated and the noise read 7-10 times low.
     - minor
     - ``.nodeset`` seeds iso low and isob high, as precharge leaves them.
     - rows ``sa_noise_iso_on`` and ``sa_noise_csal``
     - fixed

Cases from the review of the self-timed read plan
-------------------------------------------------

The plan is ``doc/self_timed_read.md``. The figures below come from the
review's own runs: the column with the extracted core and a replica built
to the first plan's text (four active cells, one replica driver, a NAND
mux, an inverter pair as detector).

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 22 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R18: the detector was an inverter pair on RBL, so det followed RBL
       and sat high through precharge. With STE high, SAEC and KILL were
       high in every idle and write cycle: no wordline could rise and DOUT
       moved with no wordline up.
     - major
     - det is a latch with one inversion from RBL: n1 = NAND(RBL, n2),
       n2 = NAND(n1, CLK), det = n1, set by RBL's fall and reset by CLK.
     - rows ``pattern_self`` and ``write_hold_self`` (the pattern in the
       self-timed mode), every corner; planted fault
       ``replica_enable_inverted`` (one inversion too many) fails
       ``self_split``
     - fixed
   * - R19: a NAND mux in front of the core put the charge of the core's
       SAE gates and the DOUT latch's stacks on the slice's VDD in the
       bench-timed mode: 20.7 fJ a read at tt, 10.4 fJ an access, against
       1.8 fJ left under ``energy_margin``.
     - major
     - transmission gates selected by STE: the SAE pin's source still
       charges SAEC in the bench-timed mode.
     - row ``energy_margin`` at tt with the replica in place and STE low
       (0.210 pJ in ``signoff sim signoff/yansa.toml column --corner tt``
       with the first NOR sizes)
     - fixed
   * - R20: the split budget left out the delay terms. With k = 4 the split
       at SAEC was 446 mV at ss, 85 C (281 mV at det) and 401-624 mV over
       five points: the replica wordline's lag (70 ps), the detector's
       delay past its trip (140 ps) and the path to SAEC (93-224 ps) each
       multiply a bitline slope of 0.7-0.8 mV/ps at ss, 85 C.
     - major
     - the budget is the sum of dV_R / k and each delay times the slope;
       the replica wordline is matched, the detector and switch are fast,
       and k is set by simulation.
     - rows ``self_split`` (at least 120 mV) every corner and
       ``self_split_ends`` at ss, both ends; 16 cells gave 162 mV at ss,
       85 C, from 295 mV with the first replica (failures.md)
     - fixed
   * - R21: the 60 mV spread aim cannot be met on the plan's own figures
       (75 mV), and the review measured 223 mV over five points. The
       detector's trip alone moves dV_R / 4 from 123 mV (sf, 1.08 V, -40 C)
       to 168 mV (fs, 1.32 V, -40 C).
     - major
     - short delays after the trip; the spread is stated with its figure
       and the aim may stay missed.
     - ``make crossings`` in the self-timed mode, the split at eleven
       points and its spread in ``docs/crossings.md``
     - shown
   * - R22: RBL swung to the rail, because the replica's wordline fell
       300-400 ps after the trip: 120 fJ a read at tt and 147 fJ at ff,
       1.32 V, -40 C, far above the first estimate and above the main
       bitline's saving at every corner.
     - major
     - the replica pull-downs' gate is en and not det, so RBL stops one
       gate after the trip; the latch holds det. The plan now expects
       ``energy_self`` above ``energy`` at tt.
     - ``energy_self`` at tt, with RBL's lowest level printed
       (``read_self``'s ``rbl_min_mv``): RBL still reaches the rail,
       because sixteen cells pull it down faster than the detector and
       KILL act; the datasheet states the cost
     - shown
   * - R23: one replica driver carried five access gates against a row's
       two and 1 fF, so RWL's 50% point lagged WL's by 70 ps at ss, 85 C
       (about 55 mV of split that follows the slope, not the ratio).
     - major
     - replica rows: one copy of ``yansa_wl_driver`` for each two active
       cells and 1 fF, a row's exact load.
     - ``read_self`` prints ``rwl_lag_ps``, RWL's 50% point after WL's:
       5-8 ps over the corners
     - fixed
   * - R24: the NOR input (stacked 0.3 um PMOS) delayed WL's 50% point by
       59 ps at ss, 85 C and 39 ps at tt, and the switch adds about 40 ps
       to SAE, so the bench-timed split would lose 15-25 mV.
     - minor
     - a wide KILL PMOS on the VDD side, the WLB PMOS at the output; WLB to
       WL within 10 ps of the present driver.
     - ``read_timing`` (``bitline_split``, ``split_budget``,
       ``read_access``) and ``wl_rise`` with the new driver, STE low: split
       159 mV at ss, 85 C (164 mV before the NOR)
     - fixed
   * - R25: the plan put about 30 fF of BL's 35 fF in the column, but
       ``yansa/model.py`` puts 13.2 fF there and about 22 fF in the core
       (10 fF of it the latch node's gates). A 5 fF lumped load for the
       core dropped the split at det from 281 to 215 mV at ss, 85 C, and a
       capacitor would not follow the corners. The trim moved the split
       by only about 27 mV against a 130-220 mV corner spread.
     - minor
     - RBL carries copies of the core's BL-side devices and a latch-node
       load; the trim's purpose and its split are stated.
     - ``self_split`` at both TRIM settings at ss, 85 C and ff, 1.32 V,
       -40 C (rows ``self_split_trim_slow``, ``self_split_fast``,
       ``self_split_trim_fast``); TRIM high switches half the cells off,
       about 55 mV more split
     - fixed

Cases from the review of the self-timed read as built
-----------------------------------------------------

The first self-timed design (R18-R25) met its rows but was read again with
every part of the replica on its own current probe. Its repair is the
second design described in ``doc/self_timed_read.md``. The figures under
"Test or run" come from ``signoff sim signoff/yansa.toml`` of the repaired
design (replica_mc, column, read_timing, read_self, read_trim,
read_self_short, column_self, leakage, write_trip, write_trip_self; core
extracted, other cells as schematics); the result tables of
``docs/datasheet.md`` hold the same rows from the CI run they name.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 24 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R26: a self-timed access cost 0.403 pJ at tt against the
       specification's 0.25 pJ: the replica took about 380 fJ of a 560 fJ
       read (RBL precharge 92, row drivers 61, replica wordlines 45, KILL
       74, enable and SAEC 68, pull-down gate inverters 26, detector 16).
     - major
     - one replica row of two cells on its own supply, RBL only the cells'
       and detector's own load, the detector itself driving KILL, SAEC two
       small inversions behind it, static pull-down and trim gates, nothing
       switching in writes but the row's enable sr; the array rows' NOR
       supplies in four groups, each with a 0.3 um KILL header and a
       1.0 um STE header for the bench-timed mode; the SAE pin's gate and
       the DOUT latch's SAE devices halved.
     - row ``energy_self`` at most 0.25 pJ at tt, the specification's row
       and figure: 0.245 pJ (bench-timed ``energy`` 0.211 pJ);
       ``read_self`` prints ``replica_fj``, the replica's own supply
       charge a read: 67 fJ at tt, SAEC included
     - fixed
   * - R27: the replica drivers loaded VWL and slowed the read row's
       wordline to 192 ps 10-90% at tt, 278 ps at ss, 85 C.
     - major
     - the replica row's driver on VDDR, the replica's own supply pin.
     - rows ``self_wl_rise`` (five corners) and ``self_wl_rise_ends`` (ss
       at both ends), at most 150 ps: 121 ps at fs, 134 ps at ss, 85 C
     - fixed
   * - R28: SAEC stayed high 1.24 ns and KILL 1.66 ns after CLK fell at
       ss, 85 C, because the detector reset only as RBL recharged.
     - major
     - CLK falling pulls KILL down at once through a PMOS whose gate is CLK;
       SAEC follows KILL. The datasheet states a least CLK-low time of
       1.5 ns.
     - rows ``kill_reset`` (five corners) and ``kill_reset_ends`` (ss at
       both ends), at most 0.4 ns: 0.236 ns at ss, 85 C; row
       ``self_short_split``: a read after a write through a 1.5 ns CLK-low
       phase, at least 120 mV at ss and ff at both ends: 319 mV at ss,
       85 C
     - fixed
   * - R29: nothing stopped the replica in a write; with RWLB falling with
       every WLB the replica would end each write's wordline.
     - major
     - the replica row's NOR supply sr = NOR(KILL, WE, STE low): the row
       cannot fire while WE is high.
     - ``column_self`` drops RWLB with every WLB, writes included (rows
       ``pattern_self``, ``write_hold_self`` and ``energy_self``); the
       trip staircase with STE high and RWLB with every WLB
       (``write_trip_self``): its seven rows at tt in CI, all met; run
       once at every corner (runs below)
     - fixed
   * - R30: three self-timed rows could not fail: the mismatch row needed
       one sample in 40 about 6 sigma low; pattern_self reads right on any
       positive split; self_access (from WL 50%) failed only if SAEC never
       rose.
     - major
     - the mismatch rows hold sigma at most S = 45 mV and mean less 3
       sigma at least 60 + 3 S = 195 mV, reading 0 and 1, at ss at both
       ends, so mean less 6 sigma is at least 60 mV; self_access is timed
       from WLB at the column's pin.
     - rows ``replica_mc_sigma_0/1`` and ``replica_mc_3sigma_0/1``: sigma
       40.8 mV and mean less 3 sigma 211 mV (reading 0, ss, -40 C);
       ``self_access`` 1.99 ns. The failing case of each, run once from a
       deliberate bug in tests/faults/ (review_*.patch): runs below
     - fixed
   * - R31: the replica doubled the idle column's leakage, 176.6 to
       332.7 nA at ff, 1.32 V, 85 C.
     - major
     - the replica's wide pull-ups in stacks that are off while the
       column idles, its static gates thick-oxide, its cells' pull-downs
       off with STE low; the rows' WLB PMOS back at 0.15 um, its speed in
       the bench-timed mode from the STE headers.
     - row ``standby_idle`` at most 186.6 nA at ff, 1.32 V, 85 C: 184.1 nA,
       the replica's own supply 7.2 nA (leakage bench); with STE high the
       idle column takes 190.2 nA, printed as ``standby_self_na``
     - fixed
   * - R32: about 60% of the split came after the detector tripped, and
       the comments disagreed with the runs.
     - minor
     - RBL is now only about 4 fF and crosses the trip within tens of ps
       of RWL; the split is what the bitline gathers from WL's rise to its
       end, through RWL's lag, the detector, KILL and the array driver's
       own fall. The comments give the present figures; the first design's
       wrong ones are listed in ``doc/self_timed_read.md``.
     - ``read_self`` prints ``trip_split_mv`` (the split as KILL crosses
       50%: 155-287 mV over the eleven points, 55-66% of the split at
       SAEC) and ``trip_saec_ps`` (133-364 ps); ``make crossings``: the
       split at SAEC 271-435 mV over the eleven points, a spread of
       164 mV (``docs/crossings.md``)
     - open: the 60 mV spread aim is not met, and the spread is wider than
       the first design's 72 mV; the fixed delays that the energy row left
       carry most of the split (``doc/self_timed_read.md``, Spread);
       listed in ``signoff/pending``

Runs recorded for R29 and R30
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each was run once, 2026-12-25, with ``signoff sim signoff/yansa.toml``,
schematic cells with the sense core extracted, from the design committed
with this table (the failing cases in a clone with the patch applied).

- R29, ``write_trip_self`` at the other four corners (CI runs it at tt):
  ``--corner ss,ff,sf`` and ``--corner fs``. All seven rows met at every
  corner. Worst over the five corners, tt from the CI run: lowest step that
  flipped 13.5 mV over the DC trip (fs, limit 30), highest step that held
  10.6 mV under it (ff, limit 30), wordline over VWLM in the steps 3.7 mV
  (ss, limit 10), over VDD 4.5 mV (sf, limit 10), wordline rise 125.8 ps
  (fs, limit 150).
- R30, failing case of ``pattern_self``: ``tests/faults/review_saec_never.patch``
  (SAEC's top PMOS on STE, so SAEC never rises), ``column_self`` at tt:
  ``pattern_self`` 16 wrong bits (limit 0), missed.
- R30, failing case of ``self_access``: ``tests/faults/review_saec_slow.patch``
  (SAEC's pull-up stack 0.15/0.7), ``read_self`` at ss at both ends: SAEC
  crosses 50% 2.96 ns after WLB at the column's pin and DOUT does not move
  within the cycle, so ``self_access`` gets no value and fails.
- R30, failing case of the mismatch rows: ``tests/faults/review_kill_fast.patch``
  (the detector's PMOS stack 4.0 um in place of 1.0 um, so KILL rises
  sooner), ``replica_mc`` at ss at both ends, 40 samples each:
  ``replica_mc_3sigma_0`` 151.2 mV and ``replica_mc_3sigma_1`` 166.7 mV
  (ss, -40 C; limit 195), missed; the sigma rows met (28.5 and 23.9 mV).

These three patches are records for this review, not CI faults: the CI
faults are the ``[[fault]]`` entries of ``signoff/yansa.toml``.
