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
 WLB<15:0> ─► yansa_wl_driver x16 ───┴─► WL<i>    (each ends at KILL)
                                          ▼
   yansa_array16 ══════ BL / BLB ══ yansa_sense ── DT/DC ─► yansa_dout_latch ─► DOUT
   (16 x yansa_bitcell)    ▲        precharge trio (CLK),      ▲
 D ─► yansa_write_driver ─ WBL/WBLB column select (WE): NMOS and PMOS pairs,
                                    isolation (SAEC or WE),    │
                                    latch + buffered tail (SAEC)
                                           ▲ SAEC              │
 RWLB, STE, TRIM, SAE ─► yansa_replica ────┴───────────────────┘
 VDDR (tie to VDD)       replica row and bitline, detector, KILL ─► wordline drivers
                         (STE low: SAEC = SAE; STE high: SAEC from the replica)
```

One block a file in spice/; spice/yansa_col16.spice, the column with its wire
estimates, is made by tools/gen_netlists.py, which also writes the pattern
decks (bench-timed and self-timed), the read-timing decks (bench-timed,
self-timed at both TRIM settings, and self-timed after the least CLK-low
time), the replica's mismatch deck and the test-mode decks (bench-timed and
self-timed). Ports of the column: VDD VSS VWLM TM CLK SAE WE D DOUT
WLB0..15 RWLB STE TRIM VDDR.

## Results

The specification's rows at their worst corner, first the bit cell's and then
the column's; the datasheet has every row by corner, the project's own rows
from the design reviews among them. Every bench of the column simulates the
drawn sense core (yansa_sense) from its extraction, about 78 fF of wiring,
with the other cells as schematics. The bit cell and the sixteen-row array
are drawn too and signed off alone (signoff/yansa_array.toml); the column
does not simulate their extraction yet. signoff's own table labels such a mixed
netlist "schematic", so the Netlist column says which cell is extracted.
`make docs` writes the tables of both documents from the runs copied into
docs/runs/, and each table names its run.

<!-- begin make docs: results-cell -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; every cell as a schematic. The bit-cell rows of the run below. Values in docs/runs/yansa_cell.csv.

| Figure | Limit | Result, worst case | Netlist |
|---|---|---|---|
| AWNM mean/sigma, 100 samples | >= 6.0 | 16.6 (sf) | cell, schematic |
| Read SNM mean/sigma, smaller lobe, 100 samples | >= 5.0 | 17.1 (fs) | cell, schematic |
<!-- end make docs: results-cell -->

<!-- begin make docs: results -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF OPEN: only write_bl failed, which is on the pending list with its out_of_reach records. Values in docs/runs/yansa.csv.

| Figure | Limit | Result, worst case | Netlist |
|---|---|---|---|
| Sense-amplifier offset sigma, 40 samples | <= 10 mV | 5.99 mV (ff) | core extracted |
| Bitline split at SAE, against the limit and the read budget | >= 60 mV, >= 120 mV | 134 mV (ss, 85 C) | core extracted |
| Read access, WL 50% to DOUT 50% | <= 3 ns | 1.371 ns (ss, -40 C) | core extracted |
| Wrong bits over the 0101/1010 pattern | 0 | 0 (every corner) | core extracted |
| Energy per access (VDD and VWLM), against the limit and 15% under it | <= 0.25 pJ, <= 0.2125 pJ | 0.211 pJ (tt) | core extracted |
| Energy per access in the self-timed mode | <= 0.25 pJ | 0.245 pJ (tt) | core extracted |
| 16 kbit macro write failure, error model | <= 32.3 ppm | 32.1 ppm (every corner) | model of the schematic cell and the extracted core |
| Standby leakage, VWLM at VDD | <= 30 nA (stretch) | 184 nA (ff), missed | core extracted |
| Amplifier input noise, .noise estimate | <= 1 mV (stretch) | 0.93 mV (fs) | core extracted |

Rows missed in this run: standby_leakage (stretch), write_bl.
<!-- end make docs: results -->

The column on the drawn bit cell and array (a scratch run on their
extraction, 2026-12-25) misses energy_margin (0.217 pJ), energy_self
(0.251 pJ) and the 120 mV read budget (103 mV at ss, 85 C), as
signoff/pending lists.

The model's AWNM sigma against the Monte Carlo, the specification's goal, is
in the datasheet.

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
and result tables against their generators, runs `signoff run` on each
configuration in signoff/ and prints the pending list. On 8 cores of an
otherwise idle machine, a clean clone with an empty HOME took 1992 s (about 33
minutes; 2026-12-25, commit a06aba7): the column's spec check 1585 s, its
planted faults 256 s (their three copies share the cores two each, and the
model fault's five runs take three turns), the spec checks of the drawn cell
and array 81 s and of the sense core 41 s. The reworked self-timed read's runs
(write_trip_self at tt, read_self_short at four points, the replica's mismatch
at both temperature ends for both polarities, the leakage bench's three
copies) lengthened the column's spec check by 130 s (from the CI run of
commit 64a643d to that of 8c9d649). Before the
self-timed read CI took 1219 s; with the replica first built it took 2217 s
on a clean clone (docs/failures.md has what brought it down). The 30-minute
aim is not met here by 192 s. The verdicts were SIGNOFF
OPEN for yansa (only write_bl failed, on the pending list with its
out_of_reach records), SIGNOFF PASS for yansa_array (the drawn bit cell and
array: DRC, LVS, extraction, the drawn cell's AWNM row and the bitline and
wordline coupling rows) and SIGNOFF PASS for yansa_sense (the drawn core: DRC,
LVS, extraction, its offset at tt and the latch-capacitance rows).

Outside CI: `make wlm-table` remakes benches/cell_margin_wlm.csv (WLm and alpha
per corner from 100 samples each, about 14 minutes on 3 cores) and
docs/wnm_vs_wl.png; `make netlists` remakes the generated netlist and decks;
`make layout` builds the sense core's and the bit cell's and array's GDS in
build/layout (CI runs it);
`make crossings` runs each block's shortest bench at the six crossings and
writes docs/crossings.md; `make mc-1000` runs 1000 samples of the cell at tt
and sf (about 52 minutes on 4 cores) and writes docs/mc1000.md, its CSV and
the normal-probability plot; `make read-plot` draws docs/read_ss.png;
`make docs` rewrites the result tables from docs/runs/, into which
`tools/make_docs.py --take` copies a run's spec/values.csv and table.md
with the run's name (see its `--help`).

## Files

- spice/: the seven leaf cells, the sixteen-row array and the generated column.
- layout/yansa_sense.py: the sense core drawn from the kit's device cells (`make layout`; picture docs/yansa_sense_layout.png).
- layout/yansa_bitcell.py: the bit cell drawn on the kit's layers, its mirrored tiles and the sixteen-row array yansa_array16 (`make layout`; pictures docs/yansa_bitcell_layout.png and docs/yansa_array16_layout.png).
- benches/: plain ngspice decks (column, read_timing, write_trip and cell_margin
  with their post scripts, leakage, sa_noise) and two command benches (sa_offset, a trim search by
  alterparam in one ngspice run per sample, and model, the error model's own
  sensitivity runs); benches/cell_margin_wlm.csv is
  the committed AWNM table.
- yansa/: the measurement code (rawfile reader, margins, AWNM, statistics) and
  the linear error model (model.py),
  tested by tests/ with pytest.
- signoff/: yansa.limits.toml (the specification's locked limits, a copy),
  yansa.toml (cells, benches, the project's rows and faults), the drawn
  blocks' configurations yansa_sense.toml and yansa_array.toml with their
  locked limits, pending.
- tools/: the generators of the column netlist, the AWNM table, the
  Monte Carlo record, the crossings, the read plot and the result tables
  (make_docs.py); docs/runs/ holds the runs the tables come from.
- doc/design_review.rst (every review case, its fix and the test or run that
  shows it), docs/failures.md (design failures, causes and fixes),
  docs/wnm_vs_wl.png.
