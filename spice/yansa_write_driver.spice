* yansa_write_driver: NMOS write driver for the column select.
* Ports: D (write data from the controller) WBL WBLB (to the column select) VDD VSS.
* D = 0 pulls WBL low, D = 1 pulls WBLB low; a PMOS holds the other side at VDD.
* Load each side: 1 fF wire plus the column select's junctions (4-6 um NMOS).
* Pull-down: one NMOS each side, 10 um in eight fingers at L 0.13:
*  - on-resistance about 80 ohm at sf, 1.08 V, -40 C, so that with the column
*    select (8/0.13, about 75 ohm) the low bitline stays under 10 mV while a
*    cell flips (its peak current is 50-100 uA for tens of ps) and far under it
*    in the 20-40 uA that follows; the path budget is 300 ohm (D3), but 200 ohm
*    left 10-12 mV at the flip.
*  - one device, not a stack of two: a stack of the same resistance has four
*    times the gate area, and D toggles on every write of the 0101 pattern, so
*    the stack cost about 90 fJ a toggle (energy, D14) for no leakage gain:
*    the stack's lower off-current is eaten by the gate tunnelling of its larger
*    on side (about 5 nA/um2 at ff 85 C).
*  - L 0.13, not longer: in this kit NMOS off-current grows with L (halo), about
*    1.9 nA/um at 0.13 and 4.3 nA/um at 0.18 (ff 1.32 V 85 C); 1.3 um fingers
*    leak less per um than one wide device (narrow-width Vth).
* Holder PMOS 1.5/0.30: releases its side to 90% of VDD within 0.67 ns of D at
* ss (about 15 fF with the stack's and the column select's junctions); L 0.30
* for leakage (0.55 nA/um off).
* Pre-drivers: dn = not D in one stage and dp = D in two, so each big gate
* (a 10 um gate, about 18 fF) moves within about 0.3 ns at ss and
* the write path is set before WE rises (D at T+0, WE at T+0.5, WL at T+0.8).
* PMOS at L 0.30 and NMOS of 0.6 um keep their off-leakage near 1 nA each.
.subckt yansa_write_driver D WBL WBLB VDD VSS
* x1 = not D (small: it only drives xi2)
xi1p x1 D VDD VDD sg13_lv_pmos w=1.0u l=0.30u
xi1n x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* dp = D, drives the WBLB side
xi2p dp x1 VDD VDD sg13_lv_pmos w=2.0u l=0.30u
xi2n dp x1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* dn = not D, drives the WBL side
xi3p dn D VDD VDD sg13_lv_pmos w=2.0u l=0.30u
xi3n dn D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* WBL side: low for D = 0
xhp WBL dn VDD VDD sg13_lv_pmos w=1.5u l=0.30u
xn1 WBL dn VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
* WBLB side: low for D = 1
xhpb WBLB dp VDD VDD sg13_lv_pmos w=1.5u l=0.30u
xn2 WBLB dp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
.ends yansa_write_driver
