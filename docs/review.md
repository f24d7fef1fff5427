# Yansa review table

The design review of the plan found D1-D14. This table names, for each, what
the design does and the test or run that shows it, or why it waits for a later
part. Figures name the run that made them and say whether they come from the
schematic or from the drawn sense core, extracted;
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
| D7 | Linear sensitivities break on two-sided figures | cell_margin prints each read SNM lobe; project rows hold each lobe's mean/sigma to 5.0 on its own; the model takes each lobe as its own Gaussian and refuses a slope whose one-sided values differ by more than 10% | rows rsnm_q1_mu_sigma and rsnm_q0_mu_sigma; pytest tests/test_model.py (unequal slopes refused in both orders, lobes apart) | shown in the CI run and by pytest |
| D8 | Near-minimum cell misses AWNM at sf cold | Access 0.28/0.13, pull-down 0.50/0.13, pull-up 0.15/0.20 | awnm_mu_sigma at every corner, 100 samples | shown in the CI run |
| D9 | The agreement budget sits in sampling noise | `make mc-1000` runs 1000 fixed-seed samples of the cell at tt and sf (tools/mc_1000.py, record in docs/mc1000.md and docs/mc1000.csv) | the model bench against them: AWNM sigma +2.7% at tt and +2.2% at sf (Monte Carlo standard error 2.2%); against CI's 100 samples +7.3% (goal 15%) | measured, 2026-12-23 |
| D11 (cont.) | CI budget with the extracted core | sa_offset resolves 0.3 mV (8 steps over +-40 mV) in place of 0.02 mV, with a 20 ps step limit over its longer 5.6 ns window | CI on a clean clone, 8 cores: 1008 s, then 1285 s with the error model's bench and its fault, 1247 s with the lower-energy core (2026-12-23), in the README | measured |
| D10 | Offset budget and isolation mismatch | Latch NMOS 4.0/0.3 (1.2 um2), PMOS 1.0/0.3, drawn dummy-ABBABAAB-dummy with the PMOS and isolation pairs as mirror images; tail enabled by AND(SAE, iso) | read_timing prints iso_tail_gap_ps (row iso_before_tail, every corner; 54-169 ps with the extracted core, CI run); sa_offset, 40 samples at every corner on the extracted core, with the mean held to +-2 mV (row sa_offset_mean); latch_caps holds the extracted sal/salb wiring within 2% (0.19%, signoff run signoff/yansa_sense.toml); offset sigma 6.2-6.7 mV over 40 samples a corner, 5.78 mV over 200 at tt | extracted in the CI run; sa_offset reads DOUT at the end of SAE's high time (an earlier read kept the previous bit and leant +5.7 mV at ss) |
| D11 | CI budget | One ngspice run per sample (sa_offset's trim search by alterparam in one run); the circuit fault aims at read_timing, the layout fault at LVS | CI on a clean clone: 1247 s, both configurations (faults caught: swapped DOUT inputs by read_access, the pull-up width typo by macro_write_yield, the latch pattern typo by LVS) | shown by the CI run of 2026-12-23 |
| D12 | Leakage split | Driver PMOS 0.5/0.30, logic PMOS at L 0.30; NMOS at L 0.13 (in this kit a longer NMOS leaks more) | leakage bench at ff (stretch row): 185 nA in the CI run of 2026-12-23, core extracted | measured; the stretch row misses, open below |
| D13 | .noise of a clocked latch misses the sampled noise | noise_mv = tracking-phase .noise on sal/salb (kT/C) with the input pair's noise, loop broken, as an estimate; the drawn core puts about 12 fF of wiring on each of sal and salb | sa_noise (stretch row, an estimate): 0.69 mV worst (sf) in the CI run of 2026-12-23, core extracted | met as an estimate |
| D14 | Energy budget counted wrongly | energy_pj from VDD and VWLM only; input charge apart (input_energy_pj) | column at tt, rows energy and energy_margin | shown in the CI run (0.207 pJ); above the plan's 0.10 pJ budget, open below |

## Open

- D3: the low bitline reaches 13.5 mV at ff (CI run, core extracted) while a cell flips (the flip's
  peak current of about 110 uA at 1.32 V); three sizings recorded in
  signoff/pending.
- D12: the periphery leaks above its 15 nA budget at ff (the write driver's
  10 um pull-downs and the column select); the standby row is a stretch row.
- D14: energy per access is above the plan's 0.10 pJ budget (within the
  specification's 0.25 pJ); the column-select gate and the full write swing
  dominate. It is 0.207 pJ at tt, inside the 15% margin of R7 (row
  energy_margin, 0.2125 pJ); docs/failures.md has the breakdown by net.

## Review of the first landed column

| ID | What the design does now | Test or run that shows it | State |
|---|---|---|---|
| R1 | benches/write_trip.sp writes the opposite data through the underdrive path on a 20 mV VWLM staircase centred on the nominal cell's DC trip (its WNM(WL) zero crossing, from forced sweeps in the same deck) and reads each step back at full wordline through DOUT | rows write_trip_flips, write_trip_fails, write_trip_flip_gap and write_trip_hold_gap (transient trip within 30 mV of the DC trip, argued from the pulse width and the step beside the rows) at every corner; on the schematic the lowest step that flipped lay 9.5-13.5 mV above the DC trip and the highest that held 6.5-10.6 mV below it (signoff sim write_trip, every corner) | shown by the CI run |
| R2 | Floor 0.45 V, 0.15 V below the lowest fit window; a per-row NMOS pull-up and a 2/0.30 gate NMOS carry WL to VWLM at ss, -40 C | rows wl_underdrive and wl_peak_over at the new floor, every corner (schematic: 0.54 and 5.3 mV worst, ss) | shown by the CI run |
| R3 | The wordline driver orders its own turn-off (sel pulls WL down first, then the pull-down turns on, then the PMOS turns off); wl_peak_over judges each pulse until WL is below 10% of VDD | rows wl_peak_over, wl_peak_over_steps, wl_peak_vdd (10 mV) and wl_rise (150 ps) at every corner; kick 2.7-5.3 mV at the floor, 2.3-2.9 mV at VDD (schematic) | shown by the CI run; standby leakage rose by 41 nA at ff (stretch row) |
| R4 | The write sweep forces QB from -0.35 VDD, so the write neck stays on both curves, and a neck on a curve's end is kept out of the linear range; the table comes from seeds 10001-10100 (signoff sim --seed 1), its window 25 mV inside the common range | pytest (tests/test_margins.py, test_awnm.py, test_make_wlm_table.py); rows awnm_fit_window, awnm_range_end, awnm_neck_clear, awnm_alpha_track on the CI draw (seeds 1-100); common range 65-205 mV over the corners, up from 25-60 mV | shown by the CI run; ff's common range is the narrowest |
| R5 | The isolation gate is a set-reset stage: SAE or WE pulls isob low, and its pull-up needs CLK, SAE and WE all low, so isolation stays off from WE until precharge (a keeper holds isob between; the write flag that did this before cost 14 fJ an access) | row write_dout_hold: DOUT checked at the end of every write | shown by the CI run |
| R6 | The 50% divider is on the bench supply; standby runs with VWLM at VDD, the floor case printed apart (standby_floor_na) | rows energy and standby_leakage | shown by the CI run |
| R7 | The wordline falls as SAE rises, 0.40 ns after WLB (0.25 ns left 48 mV at ss with the drawn core and the three-stage driver). For energy, the write flag became part of the isolation gate (set by SAE or WE, reset only while CLK is low), the tail, output and DOUT-latch devices were made smaller, and the control row sits between the select and isolation rows it drives | row split_budget (at least 120 mV at ss, both ends: 152 and 157 mV, CI run, extracted core); row energy_margin (at most 0.2125 pJ, 15% under the limit) on the extracted core: 0.207 pJ, CI run | met |
| R8 | The column prints bl_over_vdd_mv and bl_peak_v over every write; the kick stays below the kit's 1.6 V limit for sg13_lv (VDS_MAX, VGS_MAX in the model parameters), 1.53 V at ff on the schematic, so no driven high side was added (a 2 um PMOS select halved the kick for 5 fJ an access) | row bl_peak at every corner | shown by the CI run |
| R9 | as_printed = ["wl_underdrive_mv"] on the column bench | row wl_underdrive measured at every corner | shown by the CI run |
| R10 | make test installs requirements.txt (pinned) before pytest; .ci/run uses the same file | make test in a fresh virtual environment (66 tests passed) | shown |
