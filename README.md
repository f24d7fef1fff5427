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

All figures are from the schematic (no block is drawn yet), made by
`signoff run signoff/yansa.toml` (the CI run, 2026-12-23; its table is
build/signoff/yansa/spec/table.md). Corners: tt 1.20 V 27 C; ss 1.08 V -40 C
(read timing also 85 C); ff 1.32 V 85 C; sf 1.08 V -40 C; fs 1.08 V 85 C.

| Figure | Limit | Result, worst corner | Source |
|---|---|---|---|
| AWNM mean/sigma, 100 samples | >= 6.0 | 17.0 (sf: mean 627 mV, sigma 36.7 mV); tt 25.1 (977 / 38.9 mV) | schematic |
| Read SNM mean/sigma, 100 samples (smaller lobe) | >= 5.0 | 17.1 (fs: 167 / 9.7 mV) | schematic |
| Read SNM each lobe, mean/sigma (project rows) | >= 5.0 | 12.6 (fs, Q = 0 lobe: 176 / 13.9 mV) | schematic |
| Sense-amplifier offset sigma, 40 samples | <= 10 mV | 5.09 mV (ff); mean -0.5 to -1.0 mV | schematic (extracted: pending) |
| Bitline split at SAE | >= 60 mV | 343 mV (ss, 85 C) | schematic |
| Read access, WL 50% to DOUT 50% | <= 3 ns | 0.970 ns (ss, -40 C) | schematic (amplifier extracted: pending) |
| Pattern 0101/1010, 16 rows, wrong bits | 0 | 0 at all five corners | schematic |
| Energy per access (VDD and VWLM) | <= 0.25 pJ | 0.221 pJ (tt); input charge 0.039 pJ apart | schematic |
| Model AWNM sigma against Monte Carlo | within 15% | not built (pending) | - |
| Standby leakage (stretch) | <= 30 nA | 163 nA (ff): missed | schematic |
| Amplifier input noise (stretch, estimate) | <= 1 mV | 1.08 mV (fs), 1.05 mV (ff): missed | schematic, .noise estimate |
| WE to CLK gap at the core (D2) | >= 0.3 ns | 1.09 ns (ss) | schematic |
| Low bitline while writing (D3) | <= 10 mV | 13.2 mV (ff): missed, pending; 9.6 mV tt | schematic |
| WL against VWLM at mid-pulse, floor and VDD (D6) | <= 10 mV | 8.7 mV (ss) | schematic |
| WL over VWLM after a TM or VWLM change, t_tm_wl = 2 ns | <= 10 mV | 9.7 mV (sf) | schematic |
| DOUT at the opposite rail before the timed read (D1) | 1 | 1 (ss, both ends) | schematic |
| AWNM fit window inside each sample's linear range (D5) | >= 0 mV | 0 mV (on the common range's edge by construction) | schematic |
| Linear range to the WL grid's ends (D5) | >= 100 mV | 115 mV (ff) | schematic |
| Samples' mean alpha against the table | +-1 % | within 0.002 % | schematic |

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
(schematic, `signoff sim signoff/yansa.toml column write_trip --corner
tt,ss,ff,sf,fs -j 2`):

| Corner | DC trip (mV) | lowest step flipped | highest step held | WL over VWLM, floor / VDD (mV) |
|---|---|---|---|---|
| tt | 757.9 | +11.2 | -8.8 | 3.4 / 2.6 |
| ss | 785.9 | +13.3 | -6.7 | 5.3 / 2.9 |
| ff | 724.5 | +9.5 | -10.6 | 2.7 / 2.3 |
| sf | 790.9 | +13.3 | -6.7 | 4.3 / 2.4 |
| fs | 635.6 | +13.5 | -6.5 | 3.1 / 2.4 |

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
HOME took 714 s (about 12 minutes; 2026-12-23), within the 30-minute aim;
its verdict was SIGNOFF OPEN, every failure on the pending list.

Outside CI: `make wlm-table` remakes benches/cell_margin_wlm.csv (WLm and alpha
per corner from 100 samples each, about 14 minutes on 3 cores) and
docs/wnm_vs_wl.png; `make netlists` remakes the generated netlist and decks;
`make layout` builds the sense core's GDS in build/layout (CI runs it);
`make crossings` runs each block's shortest bench at the six crossings
recorded in docs/crossings.md.

## Files

- spice/: the six leaf cells and the generated column.
- layout/yansa_sense.py: the sense core drawn from the kit's device cells (`make layout`; picture docs/yansa_sense_layout.png).
- benches/: plain ngspice decks (column, read_timing, write_trip and cell_margin
  with their post scripts, leakage, sa_noise) and one command bench (sa_offset, a trim search by
  alterparam in one ngspice run per sample); benches/cell_margin_wlm.csv is
  the committed AWNM table.
- yansa/: the measurement code (rawfile reader, margins, AWNM, statistics),
  tested by tests/ with pytest.
- signoff/: yansa.limits.toml (the specification's locked limits, a copy),
  yansa.toml (cells, benches, the project's rows and faults), pending.
- docs/review.md (the design review findings D1-D14 and what shows each),
  docs/failures.md (design failures, causes and fixes), doc/design_review.rst
  (cases from the second review of the plan), docs/wnm_vs_wl.png.
