# Yansa: 16-row SRAM column slice on IHP SG13G2

Yansa is a read/write column slice for the embedded SRAM of a low-voltage SoC
on IHP SG13G2, on the kit's sg13_lv devices: sixteen 6T cells, a
precharge/equalise trio, an NMOS write driver through column select, a
cross-coupled latch sense amplifier with NMOS tail and PMOS bitline isolation,
a DOUT latch, and inverter wordline drivers whose supply a pin (TM) switches to
an underdrive rail (VWLM) as a test mode. Its main figure is write yield at
1.08 V, stated as mean/sigma of the accelerated write noise margin (AWNM):
the write noise margin taken at a wordline WLm where the access device is
saturated in every sample, extrapolated to VDD with the slope alpha.

The datasheet, docs/datasheet.md, gives pins, cycle, operating range,
results by corner and the test-mode procedure. The slice contains no logic:
every pulse comes from the bench (from the macro's control in a product), so
the logic checks and the place-and-route flow do not apply.

## Block diagram

```
 TM, VWLM ─► yansa_wl_supply ─► VWL ─┐            (TM high: VWL = VWLM >= 0.45 V)
 WLB<15:0> ─► yansa_wl_driver x16 ───┴─► WL<i>
                                          ▼
   yansa_bitcell x16 ══ BL / BLB ══ yansa_sense ── DT/DC ─► yansa_dout_latch ─► DOUT
   (+ wire load)           ▲        precharge trio (CLK), bitline keeper,
 D ─► yansa_write_driver ─ WBL/WBLB column select (WE), isolation (SAE or WE),
                                    latch + buffered tail (SAE)
```

One block a file in spice/; spice/yansa_col16.spice, the column with its wire
estimates, is made by tools/gen_netlists.py, which also writes the two
pattern decks. Ports of the column: VDD VSS VWLM TM CLK SAE WE D DOUT WLB0..15.

## Results

Figures from the CI run of 2026-12-23 (`signoff run signoff/yansa.toml` on a
clean clone; its table is build/signoff/yansa/spec/table.md and
spec/values.csv). Corners: tt 1.20 V 27 C; ss 1.08 V -40 C (read timing also
85 C); ff 1.32 V 85 C; sf 1.08 V -40 C; fs 1.08 V 85 C. The sense core
(yansa_sense) is drawn: every bench of the column simulates its extraction
(about 78 fF of wiring) with the other cells as schematics. signoff's table
labels such a mixed netlist "schematic" (and the offset bench "configured");
the Netlist column here says which cell is extracted.

| Figure | Limit | Result, worst corner | Netlist |
|---|---|---|---|
| AWNM mean/sigma, 100 samples | >= 6.0 | 16.6 (sf); tt 25.2 (sigma 39.4 mV) | cell, schematic |
| Read SNM mean/sigma, 100 samples (smaller lobe) | >= 5.0 | 17.1 (fs) | cell, schematic |
| Read SNM each lobe, mean/sigma (project rows) | >= 5.0 | 12.6 (fs, Q = 0 lobe) | cell, schematic |
| Sense-amplifier offset sigma, 40 samples | <= 10 mV | 6.69 mV (ff); 6.15-6.69 mV over the corners; 5.78 mV at tt over 200 samples (`signoff sim signoff/yansa_sense.toml sa_offset --corner tt --samples 200`) | core extracted |
| Offset mean, 40 samples (project row) | +-2 mV | -0.13 to -0.50 mV | core extracted |
| Latch nodes' extracted wiring, sal against salb (project row) | <= 2% | 0.19% (`signoff run signoff/yansa_sense.toml`) | core extracted |
| Bitline split at SAE | >= 60 mV | 152 mV (ss, 85 C); 157 mV at -40 C | core extracted |
| Split budget, abs(mean) + 6 sigma and 120 mV (project row) | >= 120 mV | 152 mV (ss, 85 C) | core extracted |
| Read access, WL 50% to DOUT 50% | <= 3 ns | 1.178 ns (ss, -40 C); 1.168 ns at 85 C | core extracted |
| Pattern 0101/1010, 16 rows, wrong bits | 0 | 0 at all five corners | core extracted |
| Energy per access (VDD and VWLM) | <= 0.25 pJ | 0.207 pJ (tt) | core extracted |
| Energy 15% under the limit (project row, R7) | <= 0.2125 pJ | 0.207 pJ (tt) | core extracted |
| Model AWNM sigma against Monte Carlo | within 15% | 42.3 mV at tt against 39.4 mV (+7.4%, CI run); +2.7% against 1000 samples (docs/mc1000.md) | model, schematic cell |
| Model 16 kbit macro write failure (project row) | <= 32.3 ppm | 3e-44 ppm at most (sf), CI run | model, schematic cell |
| Standby leakage (stretch) | <= 30 nA | 165 nA (ff): missed | core extracted |
| Amplifier input noise (stretch, estimate) | <= 1 mV | 0.71 mV (ss) | core extracted, .noise estimate (signoff sim sa_noise, every corner) |
| WE to CLK gap at the core (D2) | >= 0.3 ns | 1.097 ns (ss) | core extracted |
| Low bitline while the wordline writes (D3) | <= 10 mV | 13.5 mV (ff): missed, pending; 9.7 mV tt | core extracted |
| DOUT kept through every write (R5) | 0 errors | 0 at all five corners | core extracted |
| Highest bitline in a write (R8) | <= 1.6 V | 1.58 V (ff) | core extracted |
| Isolation off before the tail conducts (D10) | >= 0 ps | 54 ps (ff) | core extracted |
| WL against VWLM at mid-pulse, floor and VDD (D6) | <= 10 mV | 0.56 mV (ss) | core extracted |
| WL over VWLM until WL is below 10% (R3), floor / steps / VDD | <= 10 mV | 5.3 / 3.8 / 4.6 mV (ss, ss, sf) | core extracted |
| WL rise 10-90% (project row) | <= 150 ps | 120 ps (fs) | core extracted |
| Test-mode trip search: flips above, holds below (R1) | 1 and 1 | 1 and 1 at all five corners | core extracted |
| Transient trip against the DC trip (R1) | <= 30 mV | 13.5 mV above (fs), 10.6 mV below (ff) | core extracted |
| DOUT at the opposite rail before the timed read (D1) | 1 | 1 (ss, both ends) | core extracted |
| AWNM fit window inside each sample's linear range (D5) | >= 0 mV | 10 mV | cell, schematic |
| Linear range to the WL grid's ends, neck clear of a curve's end (D5, R4) | >= 100 mV | 115 mV | cell, schematic |
| Samples' mean alpha against the table | +-1 % | within 0.64 % (sf) | cell, schematic |

The AWNM table, benches/cell_margin_wlm.csv (made by `make wlm-table`, 100
schematic samples a corner on seeds 10001-10100, disjoint from the CI run's
seeds 1-100; the fit window lies at least 25 mV inside the common range):

| Corner | WLm (V) | alpha | fit window (V) | range common to all samples (V) |
|---|---|---|---|---|
| tt | 0.780 | 2.236 | +-0.020 | 0.700-0.860 |
| ss | 0.830 | 2.145 | +-0.020 | 0.730-0.935 |
| ff | 0.740 | 2.245 | +-0.010 | 0.705-0.780 |
| sf | 0.840 | 2.242 | +-0.020 | 0.745-0.930 |
| fs | 0.665 | 2.180 | +-0.020 | 0.605-0.725 |

![WNM against WL](docs/wnm_vs_wl.png)

Underdrive floor: VWLM = 0.45 V, at least 0.14 V below every corner's fit
window.

The test mode at work: benches/write_trip.sp steps VWLM in 20 mV steps about
the nominal cell's DC trip (where its WNM(WL) crosses zero), writes 0 over 1
through the underdrive path at each step and reads the row back through DOUT.
Every step below the DC trip failed and every step above it by 30 mV flipped
(the CI run, core extracted; the WL-over columns from the column bench):

| Corner | DC trip (mV) | lowest step flipped | highest step held | WL over VWLM, floor / VDD (mV) |
|---|---|---|---|---|
| tt | 759.1 | +11.2 | -8.8 | 3.4 / 2.6 |
| ss | 789.2 | +13.3 | -6.7 | 5.3 / 4.3 |
| ff | 723.9 | +9.5 | -10.6 | 2.7 / 2.3 |
| sf | 794.2 | +13.3 | -6.7 | 4.3 / 4.7 |
| fs | 639.1 | +13.5 | -6.5 | 3.1 / 2.4 |

Conventional WNM at WL = VDD, for contrast:
mean 406-483 mV, sigma 9-11 mV over the corners (its small sigma is the
linear-access region that AWNM avoids).

## Cycle (10 ns; bench pulses through kit buffers on a bench supply)

From the start T of each cycle, at the bench sources: CLK rises at T+0.2 ns
(precharge off) and falls at T+5.7 ns. Write: D at T, WE high T+0.5..T+4.6 ns,
WLB low T+1.0..T+3.8 ns. Read: WLB falls at T+0.8 ns, SAE rises at T+1.2 ns
(**the sense-enable delay is 0.40 ns after WLB falls, the same at every
corner**), WLB rises with SAE, SAE falls with CLK. Test mode: TM and
VWLM change only while every WL is low, and at least **t_tm_wl = 2 ns** before
the next WL rise; VWLM from the 0.45 V floor to VDD, never above VDD, and at
VDD in normal use.

## Commands

The main job, the whole column writing 0101 then 1010 to all sixteen rows and
reading each back, at typical:

    make column

The measurement code's tests:

    make test

Sign-off needs `signoff` (the project's sign-off tool, installed on the
machine; see `signoff help`), ngspice 45 and the IHP SG13G2 kit under
$PDK_ROOT:

    signoff run signoff/yansa.toml

Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list (signoff/pending), which CI prints. `.ci/run` is
CI: it installs what it uses, runs `make test`, checks the generated netlists
against their generator, runs `signoff run` on each configuration in
signoff/ and prints the pending list. On 8 cores, a clean clone with an empty
HOME took 1247 s (about 21 minutes; 2026-12-23, with the error model's
bench and its fault), within the 30-minute aim; its verdicts were SIGNOFF
OPEN for yansa (every failure on the pending list) and SIGNOFF PASS for
yansa_sense (the drawn core: DRC, LVS, extraction, its offset at tt and the
latch-capacitance row).

Outside CI: `make wlm-table` remakes benches/cell_margin_wlm.csv (WLm and alpha
per corner from 100 samples each, about 14 minutes on 3 cores) and
docs/wnm_vs_wl.png; `make netlists` remakes the generated netlist and decks;
`make layout` builds the sense core's GDS in build/layout (CI runs it);
`make crossings` runs each block's shortest bench at the six crossings and
writes docs/crossings.md; `make mc-1000` runs 1000 samples of the cell at tt
and sf (about 52 minutes on 4 cores) and writes docs/mc1000.md, its CSV and
the normal-probability plot; `make read-plot` draws docs/read_ss.png.

## Files

- spice/: the six leaf cells and the generated column.
- layout/yansa_sense.py: the sense core drawn from the kit's device cells (`make layout`; picture docs/yansa_sense_layout.png).
- benches/: plain ngspice decks (column, read_timing, write_trip and cell_margin
  with their post scripts, leakage, sa_noise) and two command benches (sa_offset, a trim search by
  alterparam in one ngspice run per sample, and model, the error model's own
  sensitivity runs); benches/cell_margin_wlm.csv is
  the committed AWNM table.
- yansa/: the measurement code (rawfile reader, margins, AWNM, statistics) and
  the linear error model (model.py),
  tested by tests/ with pytest.
- signoff/: yansa.limits.toml (the specification's locked limits, a copy),
  yansa.toml (cells, benches, the project's rows and faults), pending.
- docs/review.md (the design review findings D1-D14 and what shows each),
  docs/failures.md (design failures, causes and fixes), doc/design_review.rst
  (cases from the second review of the plan), docs/wnm_vs_wl.png.
