# Self-timed read: plan

Today SAE comes from the bench 0.40 ns after WLB falls, a delay set by the
slow corner (split 152 mV at ss, 1.08 V, 85 C, but 707 mV at ff, 1.32 V,
-40 C; docs/crossings.md). We add a second timing mode in which a replica
bitline times the sense enable and ends the wordline, and a trim of its
margin. The bench-timed mode is still the mode the specification's rows are
judged in, and its rows are rerun with the new blocks in place. This plan
was reviewed before any circuit; the cases it had to answer are R18-R25 in
doc/design_review.rst.

## Blocks and pins

| Block | Ports | Contents |
|---|---|---|
| yansa_replica (new) | RWLB CLK STE TRIM SAE SAEC KILL VWL VDD VSS | replica bitline RBL, replica wordline drivers, detector latch, mode switch |
| yansa_wl_driver | WLB KILL WL VWL VDD VSS | input inverter becomes a NOR of WLB and KILL |
| yansa_col16 | adds RWLB STE TRIM | xrep between the SAE pin and the core |

New column pins: RWLB (input, falls and rises with the row's WLB in a
self-timed read, held high otherwise), STE (static: high selects the
self-timed mode) and TRIM (static: the margin step).

## Replica bitline

- RBL carries what BL carries, as devices where BL has devices: the
  column's wire estimate (6.4 + 3.6 fF) and the core's extracted BL wiring
  (6.6 fF) as capacitors; sixteen cell loads; and copies of the core's
  BL-side devices (precharge, equaliser half, pass-pair and select
  junctions, and an isolation PMOS held on into a latch-node load of the
  latch pair's gate sizes). So RBL follows BL's capacitance over corners,
  about 35 fF in all.
- A load is the bitcell's access device (0.28/0.13, gate VSS) with its cell
  node tied to VDD: a cell storing 1 on the RBL side.
- An active replica cell is the bitcell's discharging half: access 0.28/0.13
  on a replica wordline in series with the pull-down 0.50/0.13. The
  pull-downs' gate is en and not det, so RBL stops falling one gate after
  the detector trips (without it RBL swings to the rail, about 100 fJ a
  read).
- Replica wordlines come in rows like the array's: each copy of
  yansa_wl_driver drives two active cells and 1 fF, exactly a row's load,
  so RWL rises with WL (one driver on five cells lagged WL by 70 ps at ss).
- Precharge on CLK, as pc1.

## Detector and ratio

The detector is a latch: n1 = NAND(RBL, n2) and n2 = NAND(n1, CLK). While
CLK is high, det = n1 rises once RBL passes the NAND's trip and holds
until CLK falls, so RBL may stop just past the trip. det then passes to
SAEC through one strong inverter pair and a transmission gate.

The split at SAEC is the sum of terms, each a delay times the bitline's
slope except the first:

    split = dV_R / k + S_BL (t_rwl + t_det + t_mux)

with dV_R (VDD less the detector's trip) about 0.55 V at 1.08 V, S_BL 0.7 to
0.8 mV/ps at ss, 85 C, t_rwl the replica wordline's lag on WL (matched to
near zero), t_det the detector's delay past its trip and t_mux the path to
SAEC (together about 80 ps at ss, 85 C). The delay terms are of the same
size as dV_R / k, and they grow with the slope, so k is set by simulation
for at least 120 mV at every corner and both ss ends, with the least split
near 150 mV. That gave k = 16, eight replica rows. The spread over the
eleven points follows the delay terms. It is stated with its figure, and the
60 mV aim may be missed.

TRIM high switches four of the eight replica rows off (k = 8): the replica
slows and every split rises by about dV_R (1/8 - 1/16), some 50 mV. We state
the split for both settings. It lets a tester or a product trade margin for
access time on a column that reads marginally.

## Mode switch and the wordline's end

- STE low: a transmission gate passes the SAE pin to SAEC, so the pin's
  source still charges the core's SAE gates (a NAND mux would put about
  10 fJ an access on VDD, against 1.8 fJ left under energy_margin).
- STE high: a second transmission gate passes det's buffer to SAEC.
- KILL = det, buffered. Every row's driver has sel = NOR(WLB, KILL), with
  the KILL PMOS wide and on the VDD side so that WLB to WL stays within
  10 ps of today's driver. The wordline then falls within about 60 ps of
  det.
- The replica drivers take STEB as their KILL, so the replica never fires
  in the bench-timed mode.
- det resets when CLK falls. The bench raises WLB and RWLB before then,
  or the wordline would return during precharge.

## Sequences

- Read, self-timed: CLK rises, WLB and RWLB fall together, the row and
  RBL discharge, det sets, SAEC rises (the isolation pair turns off and the
  tail fires), KILL ends the wordline, the replica pull-downs stop, DOUT
  settles. WLB and RWLB rise at 3.8 ns, CLK falls at 5.7 ns, det resets.
- Read, bench-timed (STE low): as today, SAE through its transmission gate.
- Write: RWLB stays high, det and KILL stay low, and DOUT holds.
- Test mode (TM high): the replica drivers are on VWL. The trip search reads
  at TM low.
- Power-up: det is a latch and powers up either way. While CLK is low, n2 is
  high and det follows RBL, which precharge holds high, so det is low after
  the first precharge, as the column already needs.

## Rows and runs

self_split (at least 120 mV, both polarities, every corner and ss at both
ends), self_access (at most 3 ns at ss, both ends), pattern_self (0 wrong
bits, every corner), energy_self (printed beside energy at tt), the replica
path's mismatch (40 samples at ss, 85 C, every sample at least 60 mV, sigma
printed), self_split at both TRIM settings at ss, 85 C and ff, 1.32 V,
-40 C, and the self-timed mode at the six crossings with the spread of the
split over all eleven points. The bench-timed rows (energy_margin, split,
access, wl_rise) are rerun with the NOR driver and the switch. A planted
fault types the replica's cell count wrongly; self_split catches it.

## Expected cost

RBL swings about dV_R plus a gate's overshoot on about 35 fF in each
self-timed read, about 30 fJ at tt, against the main bitline's swing cut
from about 300 to about 150 mV (about 6 fJ saved). So energy_self is
expected above energy at tt; it is printed, not limited.
