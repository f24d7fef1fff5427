* yansa_replica: replica bitline, detector and timing-mode switch
.subckt yansa_replica RWLB CLK STE TRIM SAE SAEC KILL VWL VDD VSS

* mode
xstp stb STE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xstn stb STE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica rows
* Each row is a row of the array: a wordline driver, 1 fF of wire and two
* access gates, so RWL rises with WL. Eight rows in two groups of four, each
* group one node (four drivers in parallel, mult=4, on 4 fF and eight access
* gates). The replica never fires while STE is low. Rows 0-3 (rwla) are
* always on, rows 4-7 (rwlt) only while TRIM is low: 16 cells pull RBL down
* with TRIM low, 8 with TRIM high.
xrda RWLB stb rwla VWL VDD VSS yansa_wl_driver mult=4
crwla rwla VSS 4f
xrdt RWLB stb rwlt VWL VDD VSS yansa_wl_driver mult=4
crwlt rwlt VSS 4f

* active cells: the bitcell's access and pull-down, eight cells a group (m=8)
* The pull-downs' gates fall once KILL rises, so RBL stops short of the
* rail.
xaa RBL rwla ma VSS sg13_lv_nmos w=0.28u l=0.13u m=8
xda ma pdg VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=8
xat RBL rwlt mt VSS sg13_lv_nmos w=0.28u l=0.13u m=8
xdt mt pdt VSS VSS sg13_lv_nmos w=0.50u l=0.13u m=8

* sixteen cell loads, each a cell storing 1 on the RBL side (access gate at 0)
xl RBL VSS VDD VSS sg13_lv_nmos w=0.28u l=0.13u m=16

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
