* yansa_replica: replica bitline, detector and timing-mode switch
.subckt yansa_replica RWLB CLK STE TRIM SAE SAEC KILL VWL VDD VSS

* mode
xstp stb STE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xstn stb STE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica rows
* Each row is a row of the array: a wordline driver, 1 fF of wire and two
* access gates, so RWL rises with WL. The replica never fires while STE is
* low. Rows 0-3 are always on, rows 4-7 only while TRIM is low: 16 cells
* pull RBL down with TRIM low, 8 with TRIM high.
xrd0 RWLB stb rwl0 VWL VDD VSS yansa_wl_driver
crwl0 rwl0 VSS 1f
xrd1 RWLB stb rwl1 VWL VDD VSS yansa_wl_driver
crwl1 rwl1 VSS 1f
xrd2 RWLB stb rwl2 VWL VDD VSS yansa_wl_driver
crwl2 rwl2 VSS 1f
xrd3 RWLB stb rwl3 VWL VDD VSS yansa_wl_driver
crwl3 rwl3 VSS 1f
xrd4 RWLB stb rwl4 VWL VDD VSS yansa_wl_driver
crwl4 rwl4 VSS 1f
xrd5 RWLB stb rwl5 VWL VDD VSS yansa_wl_driver
crwl5 rwl5 VSS 1f
xrd6 RWLB stb rwl6 VWL VDD VSS yansa_wl_driver
crwl6 rwl6 VSS 1f
xrd7 RWLB stb rwl7 VWL VDD VSS yansa_wl_driver
crwl7 rwl7 VSS 1f

* active cells: the bitcell's access and pull-down
* The pull-downs' gates fall once KILL rises, so RBL stops short of the
* rail.
xa0a RBL rwl0 m0a VSS sg13_lv_nmos w=0.28u l=0.13u
xd0a m0a pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa0b RBL rwl0 m0b VSS sg13_lv_nmos w=0.28u l=0.13u
xd0b m0b pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa1a RBL rwl1 m1a VSS sg13_lv_nmos w=0.28u l=0.13u
xd1a m1a pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa1b RBL rwl1 m1b VSS sg13_lv_nmos w=0.28u l=0.13u
xd1b m1b pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa2a RBL rwl2 m2a VSS sg13_lv_nmos w=0.28u l=0.13u
xd2a m2a pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa2b RBL rwl2 m2b VSS sg13_lv_nmos w=0.28u l=0.13u
xd2b m2b pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa3a RBL rwl3 m3a VSS sg13_lv_nmos w=0.28u l=0.13u
xd3a m3a pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa3b RBL rwl3 m3b VSS sg13_lv_nmos w=0.28u l=0.13u
xd3b m3b pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa4a RBL rwl4 m4a VSS sg13_lv_nmos w=0.28u l=0.13u
xd4a m4a pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa4b RBL rwl4 m4b VSS sg13_lv_nmos w=0.28u l=0.13u
xd4b m4b pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa5a RBL rwl5 m5a VSS sg13_lv_nmos w=0.28u l=0.13u
xd5a m5a pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa5b RBL rwl5 m5b VSS sg13_lv_nmos w=0.28u l=0.13u
xd5b m5b pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa6a RBL rwl6 m6a VSS sg13_lv_nmos w=0.28u l=0.13u
xd6a m6a pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa6b RBL rwl6 m6b VSS sg13_lv_nmos w=0.28u l=0.13u
xd6b m6b pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa7a RBL rwl7 m7a VSS sg13_lv_nmos w=0.28u l=0.13u
xd7a m7a pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xa7b RBL rwl7 m7b VSS sg13_lv_nmos w=0.28u l=0.13u
xd7b m7b pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* sixteen cell loads, each a cell storing 1 on the RBL side
xl0 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl1 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl2 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl3 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl4 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl5 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl6 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl7 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl8 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl9 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl10 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl11 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl12 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl13 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl14 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u
xl15 RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u

* wire: the column's bitline estimate and the drawn core's BL wiring
crbl RBL VSS 10f
crblc RBL VSS 6.6f

* the core's BL-side devices, as in a read
xpc RBL CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xeq RBL VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcp RBL VDD VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xcs RBL VSS VDD VSS sg13_lv_nmos w=8u l=0.13u ng=8
xiso RBL VSS rsal VDD sg13_lv_pmos w=1.0u l=0.13u

* latch node: the pair's drains and gates, the output inverter and wiring
xlnd rsal VSS VSS VSS sg13_lv_nmos w=4.0u l=0.30u
xlpd rsal VDD VDD VDD sg13_lv_pmos w=1.0u l=0.30u
xlng VSS rsal VSS VSS sg13_lv_nmos w=4.0u l=0.30u
xlpg VDD rsal VDD VDD sg13_lv_pmos w=1.0u l=0.30u
xlog VSS rsal VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xlop VDD rsal VDD VDD sg13_lv_pmos w=0.3u l=0.13u
crsal rsal VSS 12.7f

* detector latch: det = n1, set as RBL falls, reset while CLK is low
* The RBL PMOS is wide against a narrow NMOS stack, so the trip sits high,
* and n1 drives only n2 and one gate.
xn1p n1 RBL VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xn1q n1 n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn1n n1 RBL n1s VSS sg13_lv_nmos w=0.3u l=0.13u
xn1m n1s n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn2p n2 n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2q n2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2n n2 n1 n2s VSS sg13_lv_nmos w=0.3u l=0.13u
xn2m n2s CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* enable: sb falls, sd rises, each edge through the wide device
* sd drives SAEC (the core's SAE gates, the DOUT latch's stacks and both
* transmission gates, about 15 fF) through the switch's 4 um PMOS.
xbp sb n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbn sb n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xdp sd sb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xdn sd sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* kill, off the enable's path, and from it the replica pull-downs' gates
* KILL's 3 um PMOS drives sixteen NOR inputs and 5 fF of track (about 25 fF);
* pdg and pdt each drive eight 0.5 um pull-down gates. Minimum-delay sizing
* here only saves replica energy, not split.
xkbp kb sd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xkbn kb sd VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xkp KILL kb VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xkn KILL kb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgp pdg KILL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xgn pdg KILL VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xtp1 pdt1 TRIM VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xtp2 pdt KILL pdt1 VDD sg13_lv_pmos w=1.0u l=0.13u
xtn1 pdt TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtn2 pdt KILL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* mode switch: STE low passes the SAE pin, STE high the detector
* Transmission gates, so that in the bench-timed mode the pin's source, not
* VDD, charges the core's SAE gates. SAEC rises through the PMOS.
xs1n SAE stb SAEC VSS sg13_lv_nmos w=1.0u l=0.13u
xs1p SAE STE SAEC VDD sg13_lv_pmos w=4.0u l=0.13u
xs2n sd STE SAEC VSS sg13_lv_nmos w=1.0u l=0.13u
xs2p sd stb SAEC VDD sg13_lv_pmos w=4.0u l=0.13u
.ends yansa_replica
