* yansa_wl_driver: wordline driver, one a row
.subckt yansa_wl_driver WLB KILL WL VWL VDD VSS mult=1
* mult: so many drivers in parallel, each device m times (the replica's
* rows; an array row is one driver)

* input stage, sel = NOR(WLB, KILL)
* Small WLB devices: the PMOS channel couples WLB's fast edge into sel, which
* reaches WL through xmt while the row sits at a low VWLM. The KILL PMOS sits
* on the VDD side and is wide, so that WLB to WL stays near the one-PMOS
* inverter's delay (with 0.15 and 0.6 um the bench-timed split at ss, 85 C
* fell from 164 to 133 mV; with 0.3 and 1.0 um it is 159 mV).
xi1k sk KILL VDD VDD sg13_lv_pmos w=1.0u l=0.13u m={mult}
xi1p sel WLB sk VDD sg13_lv_pmos w=0.3u l=0.13u m={mult}
xi1n sel WLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}
xi1m sel KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* pull-down gate, fast so xmn conducts before xmp turns off
xi2p pdn sel VDD VDD sg13_lv_pmos w=0.3u l=0.13u m={mult}
xi2n pdn sel VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* pull-up gate
* Its fall sets the WL rise at ss, VWL = VDD (113 ps 10-90%, budget
* 150 ps). The weak PMOS turns xmp off only after xmn has taken WL.
xi3p pub sel VDD VDD sg13_lv_pmos w=0.15u l=0.13u m={mult}
xi3n pub sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={mult}

* output stage
* n-well on VWL, so at a low VWLM the PMOS has no body effect; L 0.2 halves the
* gate area (and the channel charge it sheds into WL) of a 0.5/0.30 device.
xmp WL pub VWL VWL sg13_lv_pmos w=0.4u l=0.2u m={mult}
* minimum: its overlap couples pdn's rise into WL before it conducts
xmn WL pdn VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={mult}

* low-VWLM pull-up and turn-off order
* At VWLM = 0.45 V, ss, -40 C the PMOS has Vsg = VWLM and carries about
* 0.1 uA, so xmt (gate at VDD, Vgs about 0.6 V) brings WL to VWLM by mid-pulse.
* sel falls one gate delay before pdn rises. Through xmt and xmq it pulls WL
* down first, so the charge that xmn and xmp couple in cannot lift WL above
* VWL. Without xmq the wordline kicks 26 mV over VDD at ss.
xmt WL sel VWL VSS sg13_lv_nmos w=0.3u l=0.13u m={mult}
xmq WL sel VSS VWL sg13_lv_pmos w=0.15u l=0.13u m={mult}
.ends yansa_wl_driver
