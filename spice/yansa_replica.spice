* yansa_replica: replica bitline, detector, the array's KILL and the timing-mode switch
.subckt yansa_replica RWLB CLK STE WE TRIM SAE SAEC KILL SK0 SK1 SK2 SK3 VDDR VDD VSS
* VDDR: the replica's own supply pin (tied to VDD in use). Everything here
* runs on it except the array drivers' KILL headers and the SAE pin's
* transmission gate, so the replica row never loads the array's VWL and the
* replica's charge and leakage can be measured on their own.
* Energy: each fF that switches in a read costs about 1.4 fJ at 1.2 V, and
* KILL (about 13 fF) and SAEC (about 15 fF) must switch. So the rest is
* minimum-sized and few: in a read only the row, RBL, KILL, kb, sr, SAEC and
* clkb switch; in a write only clkb and sr; in the bench-timed mode nothing.
* Idle leakage: at ff, 1.32 V, 85 C an off sg13_lv PMOS leaks about 4 nA a
* um and an NMOS about 2, so the wide pull-ups sit in stacks that are off
* while the column idles, and the static gates are thick-oxide.

* static gates, thick-oxide (200 times less leakage; speed is no matter)
* stb = inv(STE); tre = NOR(TRIM, stb), the second cell's pull-down gate
xstp stb STE VDDR VDDR sg13_hv_pmos w=0.3u l=0.4u
xstn stb STE VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xtr1 tr1 TRIM VDDR VDDR sg13_hv_pmos w=0.6u l=0.4u
xtr2 tre stb tr1 VDDR sg13_hv_pmos w=0.6u l=0.4u
xtr3 tre TRIM VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xtr4 tre stb VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* row enable: sr = NOR(KILL, WE, stb), the replica row driver's NOR supply
* (its SK). The row takes RWLB as an array row takes WLB, so RWL tracks WL.
* It cannot fire in a write: with sr low its NOR cannot raise sel (WE rises
* before RWLB may fall and falls after it has risen). KILL, on the driver's
* kill input, ends the row with the array's. With STE low sr stays low, so
* nothing here switches in the bench-timed mode's writes.
xsr0 sr0 stb VDDR VDDR sg13_lv_pmos w=0.45u l=0.13u
xsr1 sr1 WE sr0 VDDR sg13_lv_pmos w=0.45u l=0.13u
xsr2 sr KILL sr1 VDDR sg13_lv_pmos w=0.45u l=0.13u
xsr3 sr KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xsr4 sr WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xsr5 sr stb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica row: a row of the array, one wordline driver on the replica's own
* supply, 1 fF of wire and two access gates, both of them active cells
xrd RWLB KILL sr rwl VDDR VDDR VSS yansa_wl_driver
crwl rwl VSS 1f

* active cells: the bitcell's access and pull-down
* The pull-downs' gates are static (STE, and tre for the trim), so with STE
* low each access device leaks into an off pull-down (a stack).
* TRIM low: two cells pull RBL down; TRIM high: one.
xaa RBL rwl ma VSS sg13_lv_nmos w=0.28u l=0.13u
xda ma STE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xab RBL rwl mb VSS sg13_lv_nmos w=0.28u l=0.13u
xdb mb tre VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* RBL: the two cells' junctions, the detector's gates and the precharge,
* about 4 fF against BL's 35 fF; RBL falls through the trip within tens of
* ps of RWL, so the split is set by the delay from WL's rise to its end
* (RWL, the detector and the array driver's fall), which every row tracks
* as the array's own wordline does.
xpc RBL CLK VDDR VDDR sg13_lv_pmos w=0.3u l=0.13u

* detector: KILL = inv(RBL), driving the array's KILL directly
* CLK high: KILL rises as RBL falls through the trip. CLK falling pulls KILL
* down at once through a PMOS whose gate is CLK itself, whatever RBL is
* doing, until RBL has recharged and the NMOS holds it. The PMOS pull-up is
* wide against a narrow NMOS, so the trip sits above mid-rail, and it drives
* KILL's sixteen 0.15 um NOR gates, four headers, the replica row's kill and
* sr, and 5 fF of track. It is a stack with stb's PMOS, off while STE is low.
xk1 k1 stb VDDR VDDR sg13_lv_pmos w=1.0u l=0.13u
xk2 KILL RBL k1 VDDR sg13_lv_pmos w=1.0u l=0.13u
xk3 KILL RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xk4 KILL CLK VSS VDDR sg13_lv_pmos w=0.3u l=0.13u

* the array drivers' NOR supplies SK0-SK3, one for each group of four rows
* When KILL rises, the read row's sel falls through its 0.15 um KILL NMOS and
* takes its group's SK down with it until its WLB PMOS cuts off. One header
* for all sixteen rows put a column-high track on that node and held the
* wordline 190 ps after KILL at tt; a quarter of it discharges in a few tens
* of ps and costs a quarter of the charge.
* Two headers a group: xkh, gated by KILL, alone in the self-timed mode,
* where every um of its gate is KILL's charge in every read; and xkb, gated
* by STE, on in the bench-timed mode only, where WLB to WL sets the split at
* the fixed SAE delay (with xkh alone at 0.4 um the bench-timed split at ss
* fell to 111 mV).
xkh0 SK0 KILL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkh1 SK1 KILL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkh2 SK2 KILL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkh3 SK3 KILL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkb0 SK0 STE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xkb1 SK1 STE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xkb2 SK2 STE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xkb3 SK3 STE VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* mode switch
* STE low: a transmission gate passes the SAE pin, so the pin's source, not
* VDD, charges the core's SAE gates. STE high: SAEC = KILL, two inversions
* later (kb, then a stack with STE's devices, so each side is off while STE
* is low and never fights the pin). The wordline is ending by then and the
* bitlines hold their split, so SAEC's driver can be small.
xbp kb KILL VDDR VDDR sg13_lv_pmos w=0.3u l=0.13u
xbn kb KILL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xs1n SAE stb SAEC VSS sg13_lv_nmos w=0.15u l=0.13u
xs1p SAE STE SAEC VDD sg13_lv_pmos w=0.6u l=0.13u
xs2a se1 stb VDDR VDDR sg13_lv_pmos w=0.6u l=0.13u
xs2b SAEC kb se1 VDDR sg13_lv_pmos w=0.6u l=0.13u
xs2c SAEC kb se2 VSS sg13_lv_nmos w=0.3u l=0.13u
xs2d se2 STE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends yansa_replica
