* yansa_write_driver: NMOS write driver for the column select (D = 0 pulls WBL low)
.subckt yansa_write_driver D WBL WBLB VDD VSS
* Pre-drivers: dn = not D in one stage, dp = D in two, so each 10 um gate
* (about 18 fF) moves within 0.3 ns at ss, before WE rises. PMOS at L 0.30
* and NMOS of 0.6 um keep their off-leakage near 1 nA each.
xi1p x1 D VDD VDD sg13_lv_pmos w=1.0u l=0.30u
xi1n x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi2p dp x1 VDD VDD sg13_lv_pmos w=2.0u l=0.30u
xi2n dp x1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xi3p dn D VDD VDD sg13_lv_pmos w=2.0u l=0.30u
xi3n dn D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* Holders 1.5/0.30: release their side to 90% of VDD within 0.67 ns of D at
* ss (about 15 fF); L 0.30 for leakage (0.55 nA/um off).
xhp WBL dn VDD VDD sg13_lv_pmos w=1.5u l=0.30u
xhpb WBLB dp VDD VDD sg13_lv_pmos w=1.5u l=0.30u
* Pull-downs 10/0.13 in eight fingers: about 80 ohm at sf, 1.08 V, -40 C, so
* with the 75 ohm select the low bitline stays near 10 mV while a cell flips
* (50-100 uA peak, D3). One device, not a stack: a stack of the same
* resistance has four times the gate area (about 90 fJ a toggle of D) and no
* leakage gain once its on side's gate tunnelling counts. L 0.13: a longer
* NMOS leaks more in this kit (1.9 nA/um at 0.13, 4.3 at 0.18, ff 85 C).
xn1 WBL dn VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
xn2 WBLB dp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
.ends yansa_write_driver
