# Yansa review table

The design review of the plan found D1-D14. This table names, for each, what
the design does and the test or run that shows it, or why it waits for a later
part. Figures are from the schematic (no block is drawn yet) in the run named;
"CI run" is `signoff run signoff/yansa.toml` as .ci/run calls it, whose table
lands in build/signoff/yansa/ (spec/table.md).

| ID | Finding | What the design does | Test or run that shows it | State |
|---|---|---|---|---|
| D1 | Sense latch and DOUT follow the bitlines without a decision | Isolation gate = OR(SAE, WE) (NOR and inverter); column select gated AND(WE, iso), so the bitline falls only once the latch is isolated; the DOUT latch's set/reset stacks are gated by SAE; every bench sets cells and latches with .ic | read_timing reads an opposite-data row first and withholds access_ns unless DOUT starts within 10% of the opposite rail (project row dout_pre at ss, -40 and 85 C); column writes then reads the same row back to back (row 15, twice); pattern_tt | shown in the CI run |
| D2 | WE overlaps precharge | Cycle: WE rises 0.3 ns after CLK, falls 1.1 ns before it | column prints we_clk_gap_ns at the core's pins; project row we_clk_gap >= 0.3 ns at every corner | shown in the CI run |
| D3 | The write path lifts the low bitline | Column select 8/0.13 (about 75 ohm at sf) and driver 10/0.13 (about 80 ohm); the write's wordline rises 0.5 ns after WE, once the bitline is down; a PMOS keeper holds the high bitline at VDD | column prints write_bl_mv (highest low bitline while the wordline is high, the flip's current peak included); project row write_bl <= 10 mV at every corner | met at tt, ss, sf, fs (7.1-9.6 mV); missed at ff (13.2 mV), on the pending list |
| D4 | Largest square in one opening is the wrong write margin | yansa.margins.wnm: minimum of the signed 45-degree gap over the channel past its mouth, over sqrt(2); read SNM reports each lobe | pytest tests/test_margins.py: a pair shifted through touching gives one line through zero in both orders; known squares in both orders; asymmetric lobes not swapped | shown by pytest |
| D5 | Per-sample alpha; fit window outside the linear range | One WLm and alpha per corner in benches/cell_margin_wlm.csv, made by `make wlm-table` (tools/make_wlm_table.py) from 100 samples a corner; WL grid in 5 mV from VDD - 0.85 V to VDD + 0.02 V | project rows awnm_fit_window (window inside every sample's range), awnm_range_end (>= 100 mV from each range to the grid's ends), awnm_alpha_track (samples' mean alpha within 1% of the table's) at every corner; the plot docs/wnm_vs_wl.png | shown in the CI run; the common range is narrow at fs (20 mV) and ss, ff, sf (40 mV): open below |
| D6 | The underdrive path dies at low VWLM | Driver PMOS and the gate's PMOS with n-well on VWL, header well on VDD; gate PMOS 8/0.20; floor 0.6 V; t_tm_wl = 2 ns | column prints wl_underdrive_mv at the floor and at VDD (project row <= 10 mV at every corner) and wl_peak_over_mv after each TM or VWLM change made exactly t_tm_wl before the wordline (project row <= 10 mV) | shown in the CI run |
| D7 | Linear sensitivities break on two-sided figures | cell_margin prints each read SNM lobe; project rows hold each lobe's mean/sigma to 5.0 on its own | rows rsnm_q1_mu_sigma and rsnm_q0_mu_sigma; the model's refusal of a nonlinear sensitivity waits for the model | lobes shown in the CI run; the model is not built (pending) |
| D8 | Near-minimum cell misses AWNM at sf cold | Access 0.28/0.13, pull-down 0.50/0.13, pull-up 0.15/0.20 | awnm_mu_sigma at every corner, 100 samples | shown in the CI run |
| D9 | The agreement budget sits in sampling noise | The 1000-sample Monte Carlo make target comes with the model | - | waits for the model (pending) |
| D10 | Offset budget and isolation mismatch | Latch NMOS 4.0/0.3 (1.2 um2), PMOS 1.0/0.3; tail enabled by AND(SAE, iso), so it conducts 32-86 ps after isolation is off over the corners (direct ngspice transients of the sense core while it was designed, schematic; not a committed bench); latch nodes about 15 fF (the same runs) | sa_offset, 40 samples at every corner, signed | shown in the CI run on the schematic; the extracted core waits for its layout (pending) |
| D11 | CI budget | One ngspice run per sample (sa_offset's trim search by alterparam in one run); the fault aims at read_timing | CI's time, measured, in the README | shown by CI |
| D12 | Leakage split | Driver PMOS 0.5/0.30, logic PMOS at L 0.30; NMOS at L 0.13 (in this kit a longer NMOS leaks more) | leakage bench at ff (stretch row) | measured; the stretch row misses, open below |
| D13 | .noise of a clocked latch misses the sampled noise | noise_mv = tracking-phase .noise on sal/salb (kT/C) with the input pair's noise, loop broken, as an estimate; sal/salb about 15 fF | sa_noise (stretch row, an estimate) | measured; misses 1 mV at ff and fs, open below |
| D14 | Energy budget counted wrongly | energy_pj from VDD and VWLM only; input charge apart (input_energy_pj) | column at tt, row energy | shown in the CI run; above the 0.10 pJ budget, open below |

## Open

- D3: the low bitline reaches 13.2 mV at ff while a cell flips (the flip's
  peak current of about 110 uA at 1.32 V); three sizings recorded in
  signoff/pending.
- D5: the range common to all 100 samples is 20 mV at fs and 40 mV at ss, ff
  and sf. The linear section ends above the zero crossing where the write
  channel's neck moves to the end of the forced curve; the samples' spread in
  WL nearly fills it at fs (fs, 85 C: WNM sigma about 38 mV at WL 0.62 V).
- D12: the periphery leaks above its 15 nA budget at ff (the write driver's
  10 um pull-downs and the column select); the standby row is a stretch row.
- D13: noise_mv misses 1 mV at the hot corners by about 8%; 5 fF more on each
  latch node would meet it at the cost of latch speed.
- D14: energy per access is above the plan's 0.10 pJ budget (within the
  specification's 0.25 pJ); the column-select gate and the full write swing
  dominate.
- The wordline kicks about 0.13 V above VWLM for some tens of ps as WLB rises
  at the end of a test-mode pulse (coupling through the driver's overlap); it
  is outside the pulse that wl_peak_over_mv judges.
