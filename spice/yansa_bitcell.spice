* yansa_bitcell: 6T SRAM cell on sg13_lv devices (q high: BL stays high in a read)
.subckt yansa_bitcell BL BLB WL VDD VSS VNW VSUB
* Bodies stay on their own pins (VSUB substrate, VNW well), so that a raised
* cell ground or a lowered cell supply moves only the sources, as on silicon.
* access 0.28/0.13: sigma(Vth) 20 mV, a third under the minimum device's
* 28 mV, for a tighter write limit (AWNM, D8)
xma1 BL WL q VSUB sg13_lv_nmos w=0.28u l=0.13u
xma2 BLB WL qb VSUB sg13_lv_nmos w=0.28u l=0.13u
* pull-down 0.50/0.13: cell ratio 1.8, so a read holds the low node well
* under the other inverter's trip (read SNM)
xmd1 q qb VSS VSUB sg13_lv_nmos w=0.50u l=0.13u
xmd2 qb q VSS VSUB sg13_lv_nmos w=0.50u l=0.13u
* pull-up 0.15/0.20: minimum width, L 0.20 so the access device wins a write
* at sf, 1.08 V, -40 C (the hardest write)
xmu1 q qb VDD VNW sg13_lv_pmos w=0.15u l=0.20u
xmu2 qb q VDD VNW sg13_lv_pmos w=0.15u l=0.20u
.ends yansa_bitcell
