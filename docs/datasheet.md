# Yansa datasheet: 16-row SRAM column slice, IHP SG13G2

Yansa is one column of an embedded SRAM on IHP SG13G2, built from the kit's
sg13_lv devices. It holds sixteen 6T cells on a bitline pair, with a
precharge and equalise trio, an NMOS write driver behind a column select, a
cross-coupled latch sense amplifier with an NMOS tail and PMOS isolation, a
DOUT latch, and an inverter wordline driver per row. The wordline drivers run
from VWL, which a test pin (TM) switches from VDD to an underdrive rail
(VWLM). With it a tester can find each cell's write trip on silicon, which is
how the main figure, write yield at 1.08 V as the mean/sigma of the
accelerated write noise margin (AWNM), is measured.

The slice contains no logic. Every pulse (CLK, SAE, WE, D, TM, the sixteen
WLB) comes from outside, from the benches here and from the macro's control
in a product, so the logic checks and the place-and-route flow of the
sign-off do not apply to it.

## Block diagram

```
 TM, VWLM --> yansa_wl_supply --> VWL --+          (TM high: VWL = VWLM >= 0.45 V)
 WLB<15:0> -> yansa_wl_driver x16 ------+--> WL<i>
                                            |
   yansa_array16 ====== BL / BLB == yansa_sense -- DT/DC --> yansa_dout_latch --> DOUT
                           ^        precharge trio (CLK),
 D --> yansa_write_driver - WBL/WBLB column select (WE): NMOS and PMOS pairs,
                                    isolation held from SAE or WE to precharge,
                                    latch with gated tail (SAE)
```

The sense core (yansa_sense) is drawn from the kit's device cells, 25.3 by
31.4 um, DRC clean and LVS matched; every result below that involves it uses
its extraction. Its own configuration, signoff/yansa_sense.toml, also holds
the wiring of its two latch nodes to a match:

<!-- begin make docs: core -->
From `signoff run signoff/yansa_sense.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF PASS. Values in docs/runs/yansa_sense.csv.

| Figure | Limit | Result, worst case | Netlist |
|---|---|---|---|
| Extracted wiring of sal against salb | +-2 % | 0.04 % (every corner) | core extracted |
| Wiring between sal and salb (R12) | <= 1 fF | 0.91 fF (every corner) | core extracted |
| A clocked net's coupling to BL against BLB, or sal against salb, largest (R11) | <= 0.1 fF | 0.05 fF (every corner) | core extracted |
<!-- end make docs: core -->

![Sense core layout](yansa_sense_layout.png)

The bit cell (yansa_bitcell) is drawn on the kit's layers as a thin cell,
4.50 by 1.51 um, so 6.80 um2 a bit. The kit's own SRAM macro cell takes
about 3.5 um2 a bit (its 16 by 2 tile of 5.92 by 18.92 um). The right half
is the left half turned by 180 degrees, so both inverters and both access
devices are drawn alike. BL and BLB run on Metal2 from edge to edge, the
wordline on Metal3 across, VDD on Metal2 down the middle and VSS on Metal2
at both side edges with a Metal3 rail along the bottom. The NMOS bodies sit
on the substrate pin VSUB and the PMOS on the well pin VNW, apart from VSS
and VDD. Every cell carries its own substrate and well tap, which the lone
cell needs for the latch-up rules (LU.a, LU.b) and for LVS of its body
pins; rows that meet top edge to top edge share them.

Sixteen cells, odd rows mirrored, make yansa_array16, 4.50 by 24.16 um, with
row 0 at the far end, the wordline pins on Metal3 at the driver's edge, the
bitline and supply pins on Metal2 at the sense core's edge, and eight
Metal3 VSS straps across. Its configuration, signoff/yansa_array.toml,
holds DRC, LVS and extraction of both cells, the drawn cell's AWNM row, the
array's bitline match and the wordlines' coupling to the two bitlines; its
planted fault places one row without its mirror, which LVS refuses.
Extracted, each bitline carries 12.05 fF of wiring at the array's pins
(BL 12.052, BLB 12.029 fF, no coupling between them), against the 6.4 fF
that the column's netlist still assumes for the sixteen pitches; the access
devices' junctions, some 4 fF a bitline, stay in their device models.

<!-- begin make docs: array -->
From `signoff run signoff/yansa_array.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; every cell extracted. Its verdict was SIGNOFF PASS. Values in docs/runs/yansa_array.csv.

| Figure | Limit | Result, worst case | Netlist |
|---|---|---|---|
| AWNM mean/sigma, 100 samples, on the drawn cell | >= 6.0 | 12.9 (sf) | cell and array extracted |
| Extracted wiring of BL against BLB at the array's pins | +-1 % | 0.19 % (every corner) | cell and array extracted |
| A wordline's coupling to BL against BLB, largest | <= 0.1 fF | 0.0006 fF (every corner) | cell and array extracted |
<!-- end make docs: array -->

The drawn cell's AWNM mean/sigma at sf, 12.9 over the row's 100 samples, is
lower than the schematic cell's 16.6 (awnm_mu_sigma), though its nominal
margin is the same. The difference is in the draw, not in the drawing. The
extracted netlist names and orders its devices differently, so each sample
gives its devices other random offsets. Over 300 samples of each (`signoff
sim signoff/yansa_array.toml cell_margin --corner sf --samples 300`, and the
same of signoff/yansa.toml, 2026-12-25) the mean AWNM is 649 mV drawn and
647 mV schematic, with sigma 45.9 and 38.2 mV (mean/sigma 14.1 and 16.9).
The offsets that the same seeds give, printed from the kit's model in an
operating-point run, have a sigma of 22.4 mV on the drawn cell's q-side
access device and 19.1 mV on the schematic's, against the kit's 20 mV for
that size. The access device sets most of the AWNM's spread, so the two
sigmas differ by about that ratio.

![Bit cell layout](yansa_bitcell_layout.png)

![Sixteen-row array layout](yansa_array16_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, nominal 1.20 V |
| VWLM | supply | wordline underdrive rail in the test mode, 0.45 V to VDD; tie to VDD in normal use |
| TM | input | test mode: high runs the wordlines from VWLM |
| CLK | input | low precharges and equalises the bitlines and ends the latch's isolation |
| WE | input | write enable: column select and isolation |
| D | input | write data (D = 0 pulls BL low) |
| SAE | input | sense enable in the bench-timed mode: isolates the latch and fires its tail |
| WLB0..WLB15 | input | row select, active low, one at a time |
| RWLB | input | replica row select, active low: falls and rises with the row's WLB in a self-timed read; it may fall with WLB in writes too (the column keeps the replica off while WE is high); high in the bench-timed mode |
| STE | input, static | timing mode: low, SAE from its pin (bench-timed); high, from the replica bitline (self-timed) |
| TRIM | input, static | self-timed margin: low, two replica cells pull RBL down; high, one (more split, slower read) |
| VDDR | supply | the replica's own supply: tie to VDD; a pin of its own so that its charge and leakage can be measured |
| DOUT | output | read data, held until the next read decides |

The inputs are gates of the slice's own devices. Over the pattern the bench
buffers deliver 0.045 pJ per access into them at tt (input_energy_pj, CI run
of 2026-12-23), which is not counted in the slice's own energy.

## Cycle

A cycle is 10 ns. Times are from the cycle start T at the bench sources,
which drive the pins through kit buffers.

| Event | Write | Read, bench-timed | Read, self-timed |
|---|---|---|---|
| CLK rises (precharge off) | T + 0.2 ns | T + 0.2 ns | T + 0.2 ns |
| D valid | T | - | - |
| WE high | T + 0.5 to T + 4.6 ns | low | low |
| WLB low | T + 1.0 to T + 3.8 ns | from T + 0.8 ns until SAE rises | T + 0.8 to T + 3.8 ns |
| RWLB low | high, or with WLB | high | T + 0.8 to T + 3.8 ns |
| SAE rises | low | T + 1.2 ns, 0.40 ns after WLB falls | low (the replica times the enable) |
| CLK falls, SAE falls | T + 5.7 ns | T + 5.7 ns | T + 5.7 ns |

In the bench-timed mode (STE low) the sense-enable delay is one number,
0.40 ns after WLB falls, at every corner, and the wordline falls as SAE
rises. In the self-timed mode (STE high) the column ends the wordline itself
when the replica fires; WLB and RWLB must rise before CLK falls, or the
wordline returns during precharge. CLK must stay low at least 1.5 ns: KILL
falls within 0.24 ns of CLK falling at every corner and at ss at both ends,
and a read after a write through a 1.5 ns CLK-low phase keeps its split
(row self_short_split). WE must fall at least 0.3 ns before
CLK, to avoid a fight between precharge and the write path. In the test
mode, TM and VWLM change only while every wordline is low, at least 2 ns
(t_tm_wl) before the next wordline rises, and VWLM takes at least 1 ns from
the floor to VDD or back: a faster step kicks the underdrive supply's
transmission gates past the kit's 1.6 V through their overlap.

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VWLM | 0.45 V to VDD, never above VDD; at least 1 ns from the floor to VDD |
| Corners judged | tt 1.20 V 27 C; ss 1.08 V -40 C (read timing also 85 C); ff 1.32 V 85 C; sf 1.08 V -40 C; fs 1.08 V 85 C |

## Results by corner

The bit cell's margins come from 100 mismatch samples of its schematic a
corner. Where the run missed a row, the corner of its worst value is in
bold, and a dash marks a corner at which the row is not set. `make docs`
writes these tables from the runs in docs/runs/.

<!-- begin make docs: cell -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; every cell as a schematic. The bit-cell rows of the run below. Values in docs/runs/yansa_cell.csv.

| Figure | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma | >= 6.0 | 25.2 | 17.0 | 32.7 | 16.6 | 25.3 | cell, schematic |
| AWNM sigma (mV) | - | 39.4 | - | - | - | - | cell, schematic |
| Read SNM mean/sigma, smaller lobe | >= 5.0 | 22.4 | 24.2 | 17.2 | 24.1 | 17.1 | cell, schematic |
| Read SNM mean/sigma, Q = 1 lobe | >= 5.0 | 17.8 | 20.3 | 13.5 | 19.9 | 13.7 | cell, schematic |
| Read SNM mean/sigma, Q = 0 lobe | >= 5.0 | 16.2 | 18.2 | 12.6 | 17.8 | 12.6 | cell, schematic |
| Fit window inside each sample's linear range, least | >= 0 mV | 40 | 75 | 10 | 50 | 20 | cell, schematic |
| Linear range to the WL grid's ends, least | >= 100 mV | 245 | 155 | 115 | 160 | 270 | cell, schematic |
| Linear range to a write neck on the sweep's end, least | >= 100 mV | 245 | 155 | 115 | 160 | 270 | cell, schematic |
| Samples' alpha against the table, mean | +-1 % | 0.15 | 0.60 | -0.07 | 0.64 | 0.10 | cell, schematic |
<!-- end make docs: cell -->

The column benches run the extracted sense core with the other cells as
schematics, and the offset rows take 40 mismatch samples of the extracted
core:

<!-- begin make docs: column -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF OPEN: only write_bl failed, which is on the pending list with its out_of_reach records. Values in docs/runs/yansa.csv.

| Figure | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| Offset sigma, 40 samples | <= 10 mV | 5.76 | 5.53 | 5.99 | 5.56 | 5.79 | core extracted |
| Offset mean, 40 samples | +-2 mV | -1.14 | -1.09 | -1.08 | -1.08 | -1.11 | core extracted |
| Wrong bits over the pattern | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Energy per access, against the limit and 15% under it | <= 0.25 pJ, <= 0.2125 pJ | 0.211 | - | - | - | - | core extracted |
| WE falling to CLK falling at the core (D2) | >= 0.3 ns | 1.10 | 1.10 | 1.10 | 1.10 | 1.10 | core extracted |
| Low bitline while the wordline writes (D3) | <= 10 mV | 9.8 | 7.4 | **13.5** | 8.3 | 9.0 | core extracted |
| Highest bitline in a write over VDD, mV (R14) | <= 100 mV | 77 | 81 | 77 | 70 | 72 | core extracted |
| Devices past one of the kit's operating limits (R14) | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Writes that disturb DOUT (R5) | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Isolation off before the tail conducts, ps (D10) | >= 0 | 92 | 174 | 56 | 135 | 127 | core extracted |
| WL against VWLM at mid-pulse, floor and VDD (D6) | <= 10 mV | 0 | 0.66 | 0.014 | 0.0039 | 0.004 | core extracted |
| WL over VWLM after a TM or VWLM change (R3) | <= 10 mV | 3.3 | 5.2 | 2.8 | 4.3 | 3.1 | core extracted |
| WL over VWLM in the trip staircase (R3) | <= 10 mV | 3.3 | 3.7 | 3.0 | 3.0 | 3.1 | core extracted |
| WL over VDD in normal writes and reads (R3) | <= 10 mV | 2.6 | 4.2 | 2.4 | 4.5 | 2.4 | core extracted |
| WL rise, 10-90% | <= 150 ps | 89 | 114 | 71 | 91 | 122 | core extracted |
| Trip search: every step 30 mV above the DC trip flips (R1) | >= 1 | 1 | 1 | 1 | 1 | 1 | core extracted |
| Trip search: no step below the DC trip flips (R1) | >= 1 | 1 | 1 | 1 | 1 | 1 | core extracted |
| Lowest step that flipped, above the DC trip | <= 30 mV | 11.2 | 13.3 | 9.4 | 13.3 | 13.5 | core extracted |
| Highest step that held, below the DC trip | <= 30 mV | 8.8 | 6.7 | 10.6 | 6.7 | 6.5 | core extracted |
| Standby leakage, VWLM at VDD | <= 30 nA (stretch) | - | - | **184** | - | - | core extracted |
| Amplifier input noise, .noise estimate | <= 1 mV (stretch) | 0.84 | 0.74 | 0.91 | 0.75 | 0.93 | core extracted |
| Noise bench: VDD less iso at the operating point, over VDD | >= 0.9 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | core extracted |
| Noise bench: latch node capacitance from the tracking noise | 10 to 50 fF | 20.3 | 20.1 | 20.5 | 20.3 | 20.1 | core extracted |
| 16 kbit macro write failure, error model | <= 32.3 ppm | 32.1 | 32.1 | 32.1 | 32.1 | 32.1 | model of the schematic cell and the extracted core |
<!-- end make docs: column -->

Read timing is judged at the slow corner, at both ends of the temperature
range:

<!-- begin make docs: read -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF OPEN: only write_bl failed, which is on the pending list with its out_of_reach records. Values in docs/runs/yansa.csv.

| Figure | Limit | ss, -40 C | ss, 85 C | Netlist |
|---|---|---|---|---|
| Bitline split at SAE, against the limit and the read budget | >= 60 mV, >= 120 mV | 141 | 134 | core extracted |
| Read access, WL 50% to DOUT 50% | <= 3 ns | 1.371 | 1.346 | core extracted |
| DOUT at the opposite rail before the timed read (D1) | >= 1 | 1 | 1 | core extracted |
| Lean: half the read-0 split less the read-1 split (R11) | +-2 mV | -0.54 | -0.54 | core extracted |
<!-- end make docs: read -->

The 40 offset samples lie high. Over 200 samples at tt the offset sigma is
5.78 mV (`signoff sim signoff/yansa_sense.toml sa_offset --corner tt
--samples 200`, 2026-12-23), and the error model's estimate below is lower
still. The leakage is dominated by the write driver's 10 um pull-downs and
the column select, both sized for the low bitline while writing. The noise
is an estimate from `.noise` in the tracking phase, with the isolation pair
on as precharge leaves it (D13 in doc/design_review.rst).

A read of a 0 at the slowest read corner, with the extracted core (made by
`make read-plot`, tools/plot_read.py): BL develops its split by the time
SAE rises, the isolation pair lifts sal and salb as it turns off, and the
latch resolves within 0.3 ns.

![Read at ss, 85 C](read_ss.png)

## Self-timed read

With STE high a replica row and bitline time the sense enable and end the
wordline. The replica row is a copy of the row driver on the replica's own
supply VDDR, with a row's load: two of the cell's discharging halves (one
with TRIM high) on RBL, which carries only their and the detector's own
load, about 4 fF. The detector KILL = inv(RBL) drives the rows' NOR inputs
directly, so every wordline ends one driver's fall after the trip; SAEC
follows KILL by two small gates, and CLK falling pulls KILL down through a
PMOS whose gate is CLK. In writes (WE high) the replica row cannot fire,
whatever RWLB does. The design, its energy budget and the first design's
faults are in doc/self_timed_read.md; the review cases are R26-R32 in
doc/design_review.rst.

<!-- begin make docs: self -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF OPEN: only write_bl failed, which is on the pending list with its out_of_reach records. Values in docs/runs/yansa.csv.

| Figure | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| Split at the replica's enable, TRIM low | >= 120 mV | 354 | 334 | 342 | 271 | 347 | core extracted |
| Read row's wordline rise, 10-90% (R27) | <= 150 ps | 93 | 120 | 73 | 97 | 121 | core extracted |
| CLK falling to KILL falling (R28) | <= 0.4 ns | 0.145 | 0.234 | 0.103 | 0.178 | 0.181 | core extracted |
| Wrong bits over the pattern, self-timed, RWLB with every WLB (R29) | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Writes that disturb DOUT, self-timed | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Energy per access, self-timed (R26) | <= 0.25 pJ | 0.245 | - | - | - | - | core extracted |
<!-- end make docs: self -->

<!-- begin make docs: self-points -->
From `signoff run signoff/yansa.toml` of 2026-12-25 on a clean clone of the design with the noise bench's isolation state seeded (commit a06aba7), with an empty HOME, in .ci/run; yansa_sense extracted, the other cells as schematics. Its verdict was SIGNOFF OPEN: only write_bl failed, which is on the pending list with its out_of_reach records. Values in docs/runs/yansa.csv.

| Figure | Limit | Result, worst case | Netlist |
|---|---|---|---|
| Split at the replica's enable, TRIM low, ss at both ends | >= 120 mV | 320 mV (ss, 85 C) | core extracted |
| Split at the replica's enable, TRIM low, ff, 1.32 V, -40 C | >= 120 mV | 368 mV (ff, -40 C, 1.32 V) | core extracted |
| Split at the replica's enable, TRIM high, ss, 1.08 V, 85 C | >= 120 mV | 345 mV (ss, 85 C) | core extracted |
| Split at the replica's enable, TRIM high, ff, 1.32 V, -40 C | >= 120 mV | 402 mV (ff, -40 C, 1.32 V) | core extracted |
| Split after a write and the least CLK-low time, ss and ff at both ends (R28) | >= 120 mV | 319 mV (ss, 85 C) | core extracted |
| Read access, self-timed, WLB at the pin to DOUT (R30) | <= 3 ns | 1.995 ns (ss, -40 C) | core extracted |
| Read row's wordline rise, ss at both ends (R27) | <= 150 ps | 134 ps (ss, 85 C) | core extracted |
| CLK falling to KILL falling, ss at both ends (R28) | <= 0.4 ns | 0.236 ns (ss, 85 C) | core extracted |
| Split reading 0, 40 mismatch samples, sigma (R30) | <= 45 mV | 40.8 mV (ss, -40 C) | core extracted |
| Split reading 1, 40 mismatch samples, sigma (R30) | <= 45 mV | 34.9 mV (ss, -40 C) | core extracted |
| Split reading 0, 40 mismatch samples, mean less 3 sigma (R30) | >= 195 mV | 211 mV (ss, -40 C) | core extracted |
| Split reading 1, 40 mismatch samples, mean less 3 sigma (R30) | >= 195 mV | 231 mV (ss, -40 C) | core extracted |
| Trip search with STE high and RWLB with every WLB: steps 30 mV above flip (R29) | >= 1 | 1 (tt) | core extracted |
| Trip search with STE high and RWLB with every WLB: no step below flips (R29) | >= 1 | 1 (tt) | core extracted |
| Idle column with its replica, STE low (R31) | <= 186.6 nA | 184.1 nA (ff) | core extracted |
<!-- end make docs: self-points -->

The energy per access in the two modes, from the run named above
(column and column_self at tt, each averaged over the 64 accesses of the
pattern): the slice's own supplies (VDD, VWLM and, self-timed, VDDR) take
0.211 pJ bench-timed and 0.245 pJ self-timed; the charge that the
input pins' sources deliver adds 0.051 pJ bench-timed (the SAE pin charges
the core's SAE gates) and 0.038 pJ self-timed, 0.262 and
0.284 pJ in all. The replica's own supply takes 0.035 pJ an
access of the self-timed figure (about 67 fJ a read at tt in read_self,
SAEC included). On the estimated bitline the specification's energy row
holds in both modes. On the drawn array's extraction the self-timed mode
misses it (Not yet met).

Idle at ff, 1.32 V, 85 C (the leakage bench of the same run), the column
with its replica takes 184.1 nA with STE low (row standby_idle, at most
186.6 nA), 7.2 nA of it from the replica's own supply; with STE high it
takes 190.2 nA, 13.6 nA of it the replica's, and no row is set on it.

The split at the replica's enable is what the bitline gathers from the
wordline's rise to its end: RWL's lag on WL, RBL's short fall to the trip,
KILL's rise and the array driver's own fall. As KILL crosses 50% the split
is 55-65% of its final value (read_self's trip_split_mv). The split at SAE
over the five corners and the six crossings, bench-timed and self-timed,
is in docs/crossings.md, with its spread:

![Split at SAE over the eleven points](split_points.png)

## Yield from the error model

The error model (yansa/model.py, run by the model bench at every corner)
takes the nominal cell and the sense core, moves each device's mismatch
parameters (delvto, factuo, w and l, with the kit's sigmas) by one sigma
either way, and treats each figure as a Gaussian with sigma = sqrt(sum of
the squared slopes). Each read SNM lobe is its own Gaussian, and a figure
whose two one-sided slopes differ by more than 10% is refused. The figures
below are from `signoff sim signoff/yansa.toml model` at each corner
(2026-12-23), model figures on the schematic cell and the extracted core.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| AWNM mean (mV) | 989 | 630 | 1337 | 647 | 969 |
| AWNM sigma (mV) | 42.3 | 39.6 | 43.7 | 41.7 | 41.2 |
| AWNM mean/sigma | 23.4 | 15.9 | 30.6 | 15.5 | 23.5 |
| Offset sigma (mV) | 5.51 | 5.41 | 5.64 | 5.41 | 5.51 |

The model's 16 kbit macro write failure at each corner is the row
macro_write_yield in the results by corner. Its bound is what an AWNM
mean/sigma of exactly 6.0 would give over 16 kbit written both ways. The
model also checks that the nominal cell still follows the table's line (its
own slope within 10% of alpha, 0.3-0.4% at every corner). A changed cell
that does not is reported as a failed macro until its own table is made with
`make wlm-table`. Against 1000 transistor samples (`make mc-1000`) the
model's AWNM sigma agrees with the Monte Carlo within its sampling error at
tt and sf (docs/mc1000.md). The specification's goal holds the model's sigma
at tt within 15% of the 100 transistor samples' sigma (the AWNM sigma in the
bit-cell table). The model's split at SAE is optimistic, because it holds
the read current constant over a fixed 0.2 ns; its sense failure is shown
for completeness, and the measured split in the results is the figure to
use.

Conventional WNM at WL = VDD is the wrong measure of write yield here: its
small sigma (docs/mc1000.md) comes from the access device in its linear
region and says nothing about the tail that matters at low wordline. On
normal-probability axes conventional WNM shows no tail on its small side in
1000 samples, at tt or sf.

![WNM and AWNM on normal-probability axes](wnm_normal_probability.png)

## Write margin and its measurement

The write noise margin WNM(WL) is the smallest square in the write channel of
the cell's two transfer curves, negative once they cross. The curve of the
inverter that drives Q is taken with QB forced from -0.35 VDD to VDD, not from
0 V (benches/cell_margin.sp). In the upper part of the linear range the write
channel's neck lies below ground, and curves stopped at 0 V bend WNM(WL)
upward above the trip, so the WLm and alpha table below applies only to
curves so extended. Below a corner's
WLm the access device is saturated in every sample and WNM falls linearly
with WL, with slope alpha. AWNM is WNM at WLm extrapolated to VDD:
AWNM = WNM(WLm) + alpha (VDD - WLm). WLm and alpha come from 100 samples a
corner on seeds disjoint from CI's (benches/cell_margin_wlm.csv, made by
`make wlm-table`):

| Corner | WLm (V) | alpha | Fit window (V) | Range common to all samples (V) |
|---|---|---|---|---|
| tt | 0.780 | 2.236 | +-0.020 | 0.700-0.860 |
| ss | 0.830 | 2.145 | +-0.020 | 0.730-0.935 |
| ff | 0.740 | 2.245 | +-0.010 | 0.705-0.780 |
| sf | 0.840 | 2.242 | +-0.020 | 0.745-0.930 |
| fs | 0.665 | 2.180 | +-0.020 | 0.605-0.725 |

![WNM against WL](wnm_vs_wl.png)

On silicon a tester sets TM high and steps VWLM. At each step it writes the
opposite data into a row (the wordline now rises only to VWLM) and reads the
row back at full wordline with TM low. The lowest VWLM that still flips the
cell is its write trip, the WL at which its WNM(WL) crosses zero. The
nominal cell's DC trip lies inside the common linear range at every corner,
from 0.636 V at fs to 0.791 V at sf (trip_dc_mv, printed by write_trip in the
signoff run of 2026-12-24). So a trip WL_trip converts to AWNM through the
corner's line, AWNM = alpha (VDD - WL_trip), and the trips of many cells
give the mean/sigma. The test-mode bench (benches/write_trip.sp) runs exactly this
search on the nominal cell in 20 mV steps about its DC trip. The results by
corner show that every step below the DC trip held and every step 30 mV or
more above it flipped, with the nearest steps on either side and the
wordline's kick over VWLM in the underdrive pulses.

## Not yet met

signoff/pending lists every open item with its reason and attempts. At this
release:

- The low bitline while writing (row write_bl) misses its 10 mV limit at ff
  and is out of reach in this write path: three recorded sizings of select
  and driver, and an analysis in signoff/yansa.toml, show that 10 mV at ff
  needs select and driver about 37% wider, some 9 fJ an access more at tt,
  where the energy row leaves 1.6 fJ. A write assist is the way to it.
- The self-timed split spreads 164 mV over the five corners and six
  crossings (271-435 mV, docs/crossings.md), against the design review's
  aim of 60 mV; every point holds the 120 mV read budget. The fixed delays
  that the energy row leaves carry most of the split
  (doc/self_timed_read.md, Spread over the corners).
- The bit cell and the sixteen-row array are drawn and signed off alone,
  but the column still simulates the schematic cell with the estimated
  bitline (pending row yansa_column_extracted). A scratch run of the column
  on their extraction (2026-12-25, tt and ss) put the bitline's 12 fF of
  drawn wiring in place of the 6.4 fF estimate and missed energy_margin
  (0.217 pJ against 0.2125 pJ), energy_self (0.251 against 0.25 pJ) and the
  120 mV read budget at ss, 85 C (103 mV; the specification's 60 mV holds).
