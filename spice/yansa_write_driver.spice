* yansa_write_driver: NMOS write driver for the column select (D = 0 pulls WBL low)
.subckt yansa_write_driver D WBL WBLB VDD VSS
* Pre-drivers: dn = not D in one stage, dp = D in two, each driving a 10 um
* gate (about 18 fF). A write line that rises after precharge turns off (0.2
* ns after D) kicks its floating bitline by about 56 mV through the core's
* wiring, so the edges that release a line are the fast ones: x1's PMOS at
* L 0.13 and dp's 2.0 um NMOS for D falling, dn's 1.0 um NMOS for D rising.
* The two PMOS that turn a pull-down on stay at L 0.30 for leakage.
xi1p x1 D VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xi1n x1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p dp x1 VDD VDD sg13_lv_pmos w=1.0u l=0.30u
xi2n dp x1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xi3p dn D VDD VDD sg13_lv_pmos w=2.0u l=0.30u
xi3n dn D VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Holders 2.0/0.13: a released line reaches 90% of VDD before precharge
* turns off at tt and ff, and 0.5 ns after D at ss (1.5/0.30 took 0.94 ns).
* Less gate area than 1.5/0.30 (0.26 against 0.45 um2); an off holder leaks
* about 8 nA at ff, 85 C.
xhp WBL dn VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xhpb WBLB dp VDD VDD sg13_lv_pmos w=2.0u l=0.13u
* Pull-downs 10/0.13 in eight fingers: about 80 ohm at sf, 1.08 V, -40 C, so
* with the 75 ohm select the low bitline stays near 10 mV while a cell flips
* (50-100 uA peak, D3). One device, not a stack: a stack of the same
* resistance has four times the gate area (about 90 fJ a toggle of D) and no
* leakage gain once its on side's gate tunnelling counts. L 0.13: a longer
* NMOS leaks more in this kit (1.9 nA/um at 0.13, 4.3 at 0.18, ff 85 C).
xn1 WBL dn VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
xn2 WBLB dp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
.ends yansa_write_driver
