* yansa_wl_driver: wordline driver, one inverter a row.
* Ports: WLB (active-low row select from the controller) WL (to the row's cells)
* VWL (wordline supply from yansa_wl_supply: VDD, or VWLM in test mode) VDD VSS.
* VDD is not used inside; the port keeps every periphery cell on one pattern.
* Load: the cell's two access gates (0.28/0.13 each), 1 fF wire, own drains.
* Sizes:
*  - xmp 0.5/0.30: PMOS source and n-well on VWL, so at VWL = 0.6 V the device
*    sees no body effect and still conducts (about 45 uS/um at 10 mV, ss -40 C).
*    L = 0.30 gives the best drive per leak of the lengths tried (0.2-0.5):
*    about 0.34 nA off across 1.32 V at ff 85 C, so sixteen rows take 5.4 nA;
*    0.5 um wide keeps the WL 10-90% rise near 100 ps at ss, 1.08 V, -40 C.
*  - xmn 0.15/0.13 (minimum): pulls WL to VSS. It is on in standby, so its
*    gate area is what leaks (about 5 nA/um2 of NMOS gate at ff 85 C, carried by
*    the WLB driver); minimum width still gives a WL fall well under 100 ps.
.subckt yansa_wl_driver WLB WL VWL VDD VSS
xmp WL WLB VWL VWL sg13_lv_pmos w=0.5u l=0.30u
xmn WL WLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends yansa_wl_driver
