# Self-timed read

In the bench-timed mode SAE comes from its pin 0.40 ns after WLB falls, a
delay set by the slow corner. In the self-timed mode (STE high) a replica
row and bitline in yansa_replica time the sense enable and end the
wordline. This note describes the replica as built and how it got there:
the first design (R18-R25 in doc/design_review.rst) worked but cost almost
twice the specification's energy row and doubled the idle leakage; the
second (this one) answers the review of the first as built (R26-R32). Its
figures are in the datasheet's self-timed section, which names its run.

## Blocks and pins

| Block | Ports | Contents |
|---|---|---|
| yansa_replica | RWLB CLK STE WE TRIM SAE SAEC KILL SK0-SK3 VDDR VDD VSS | replica row and bitline RBL, detector, the array's KILL and its NOR supplies, mode switch |
| yansa_wl_driver | WLB KILL SK WL VWL VDD VSS | input stage a NOR of WLB and KILL, its pull-up fed from SK |
| yansa_col16 | adds RWLB STE TRIM VDDR | xrep between the SAE pin and the core |

Column pins: RWLB (input, falls and rises with the row's WLB; it may fall in
writes too), STE (static: high selects the self-timed mode), TRIM (static:
the margin step) and VDDR (the replica's supply, tied to VDD in use; a pin
of its own so that the replica's charge and leakage can be measured).

## How it works

- The replica row is one copy of yansa_wl_driver on VDDR with a row's load
  (1 fF and two access gates), so RWL rises as an array wordline does,
  without loading the array's VWL (R27). Both access gates are active
  cells: the bitcell's access device in series with its pull-down. TRIM
  high turns the second pull-down off, so one cell pulls RBL instead of two.
- RBL is only what those cells, the detector's gates and the precharge put
  on it, about 4 fF against BL's 35 fF. It falls through the trip within
  tens of ps of RWL, so RBL's own swing costs little and the split is not
  carried by a bitline ratio but by the time from the wordline's rise to
  its end: RWL's lag on WL, RBL's fall to the trip, KILL's rise and the
  array driver's fall. Each is a gate or a device like those of the array's
  own read, so the split follows the corners as a read does, and the rows
  below hold it.
- The detector is KILL = inv(RBL) itself: a 1.0 um PMOS pull-up, stacked
  with STE's PMOS, against a 0.15 um NMOS, so the trip sits above mid-rail.
  KILL drives the sixteen rows' NOR inputs, the array's NOR supplies'
  headers, the replica row's own kill and its enable directly. CLK falling
  pulls KILL down through a PMOS whose gate is CLK, whatever RBL is doing
  (R28); RBL's precharge then lets the NMOS hold it.
- The array rows' NOR supplies come in four groups of four rows (SK0-SK3).
  Each group has a 0.3 um header gated by KILL, alone in the self-timed mode,
  and a 1.0 um header gated by STE, on only in the bench-timed mode, where
  WLB to WL sets the split at the fixed SAE delay. One header for all
  sixteen rows held the wordline 190 ps after KILL, because the read row's
  sel had to drain a column-high SK track.
- The replica row's NOR supply is sr = NOR(KILL, WE, STE low). In a write
  sr is low and the row cannot fire, however RWLB moves (R29); with STE low
  it never switches.
- SAEC follows KILL by two small inversions through a stack with STE's
  devices; with STE low a transmission gate passes the SAE pin instead. By
  the time SAEC rises the wordline is ending and the bitlines hold their
  split, so SAEC's driver is small.
- Everything that idles in an off state sits in a stack that is off while
  the column idles, or is thick-oxide (the static STE and TRIM gates), so
  the replica adds a few nA to the idle column (R31).

## Spread over the corners

The split at SAEC lies between 271 mV (sf, 1.08 V, -40 C) and 435 mV (fs,
1.32 V, -40 C) over the five corners and six crossings (docs/crossings.md,
`make crossings` of 2026-12-25, schematic cells, core extracted): a spread
of 164 mV, against 554 mV bench-timed. The review's aim of 60 mV or less is
not met, and the first design spread 72 mV (146-218 mV). Because RBL trips
within tens of ps, most of the split is gathered over fixed delays (RWL's
lag, the detector, KILL, the array driver's fall) that run at a bitline
slope varying about 2.5 times over the points, and the split grows with VDD.
At KILL's 50% point the split is 55-66% of its final value (read_self's
trip_split_mv), and from there to SAEC takes 133-364 ps. Fewer fixed delays
need faster detector and KILL drivers or more replica cells on a larger RBL,
both charge that the 0.25 pJ row does not leave (see Energy). The least
point keeps 151 mV over the 120 mV budget. The spread stands in
signoff/pending.

## Energy

Every fF that switches in a read costs about 1.4 fJ at 1.2 V. KILL (about
13 fF with its track, sixteen NOR gates and four headers) and SAEC (about
15 fF) must switch; the replica row, RBL and the few gates between add the
rest. In a write only sr switches, and in the bench-timed mode nothing. The
road there is in docs/failures.md; wider detector and SAEC drivers shorten
the read but cost more charge than the bitline saves.

## What the first design's words got wrong

The first design's comments and datasheet said the detector's trip "sits
high" (it sat at 0.33-0.59 V), that RBL carried "about 35 fF" (about 62 fF),
that KILL carried "about 25 fF" (about 46 fF), that "TRIM high switches four
rows off" (their drivers fired whatever TRIM was), and that a replica that
stops at its trip was the next step for energy (it would have saved at most
about 55 fJ of 380). Those circuits are gone; the present comments give the
present design's figures.

## Sequences

- Read, self-timed: CLK rises, WLB and RWLB fall together, the row and RBL
  fall, KILL rises and ends the read row and the replica row, SAEC rises
  (the isolation pair turns off and the tail fires), DOUT settles. WLB and
  RWLB rise at 3.8 ns, CLK falls at 5.7 ns and pulls KILL, then SAEC, low.
- Read, bench-timed (STE low): SAE through its transmission gate; KILL
  stays low and the STE headers feed the rows.
- Write: WE high keeps sr low, so the replica row cannot fire even if RWLB
  falls with WLB; KILL stays low and DOUT holds.
- CLK low: at least 1.5 ns (the datasheet's least CLK-low time); the read
  after a write through that short a precharge is the read_self_short bench.
