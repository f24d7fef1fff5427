* yansa_bitcell: 6T SRAM cell on sg13_lv devices.
* Ports: BL BLB WL VDD VSS. Inner nodes q (driven by xmd1/xmu1, reached from BL
* through xma1) and qb; benches force or probe them as xcell.q and xcell.qb.
* Q = 1 stored means BL stays high in a read and BLB is discharged.
* Sizes (first cut, direction of design review D8):
*  - access 0.28/0.13: sigma(Vth) = 3.9 mV um / sqrt(0.28*0.13) = 20 mV, a third
*    below the minimum device's 28 mV, for a tighter write limit (AWNM).
*  - pull-down 0.50/0.13: cell ratio 0.50/0.28 = 1.8 >= 1.5, so a read holds the
*    low node well under the other inverter's trip point (read SNM).
*  - pull-up 0.15/0.20: minimum width and L lengthened to 0.20 so the access
*    device beats it in a write at sf, 1.08 V, -40 C (the hardest write).
.subckt yansa_bitcell BL BLB WL VDD VSS
xma1 BL WL q VSS sg13_lv_nmos w=0.28u l=0.13u
xma2 BLB WL qb VSS sg13_lv_nmos w=0.28u l=0.13u
xmd1 q qb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xmd2 qb q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xmu1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.20u
xmu2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.20u
.ends yansa_bitcell
