* yansa_wl_driver: wordline driver, one a row
.subckt yansa_wl_driver WLB KILL SK WL VWL VDD VSS
* SK: the NOR's pull-up supply. Each group of four array rows shares its
* headers (in yansa_replica), which in the self-timed mode turn SK off while
* KILL is high; the replica row's driver takes its enable there.

* input stage, sel = NOR(WLB, KILL)
* Minimum WLB devices: the PMOS channel couples WLB's fast edge into sel,
* which reaches WL through xmt while the row sits at a low VWLM (a 0.45/0.2
* PMOS lifted WL 12.9 mV over VWLM at ss, against 10), and off in idle it
* leaks least (0.3/0.13 in every row added 14 nA to the idle column at ff,
* 1.32 V, 85 C). Its source SK is shared by four rows behind their headers
* (in yansa_replica), whose 1.0 um STE header keeps WLB to WL fast in the
* bench-timed mode.
xi1p sel WLB SK VDD sg13_lv_pmos w=0.15u l=0.13u
xi1n sel WLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi1m sel KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-down gate, fast so xmn conducts before xmp turns off
xi2p pdn sel VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xi2n pdn sel VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-up gate
* Its fall sets the WL rise at ss, VWL = VDD (113 ps 10-90%, budget
* 150 ps). The weak PMOS turns xmp off only after xmn has taken WL.
xi3p pub sel VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xi3n pub sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output stage
* n-well on VWL, so at a low VWLM the PMOS has no body effect; L 0.2 halves the
* gate area (and the channel charge it sheds into WL) of a 0.5/0.30 device.
xmp WL pub VWL VWL sg13_lv_pmos w=0.4u l=0.2u
* minimum: its overlap couples pdn's rise into WL before it conducts
xmn WL pdn VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* low-VWLM pull-up and turn-off order
* At VWLM = 0.45 V, ss, -40 C the PMOS has Vsg = VWLM and carries about
* 0.1 uA, so xmt (gate at VDD, Vgs about 0.6 V) brings WL to VWLM by mid-pulse.
* sel falls one gate delay before pdn rises. Through xmt and xmq it pulls WL
* down first, so the charge that xmn and xmp couple in cannot lift WL above
* VWL. Without xmq the wordline kicks 26 mV over VDD at ss.
xmt WL sel VWL VSS sg13_lv_nmos w=0.3u l=0.13u
xmq WL sel VSS VWL sg13_lv_pmos w=0.15u l=0.13u
.ends yansa_wl_driver
