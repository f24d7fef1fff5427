* yansa_wl_supply: wordline supply switch with the underdrive test mode.
* Ports: TM (test mode, active high) VWLM (underdrive rail from the tester)
* VWL (supply of the sixteen wordline drivers) VDD VSS.
* TM low: PMOS header xmh connects VDD to VWL. TM high: transmission gate
* xtp/xtn connects VWLM to VWL. A local non-overlap loop on VDD breaks one path
* before it makes the other, in both directions, so VDD never feeds VWLM.
* VWLM range: 0.6 V (floor) to VDD; never above VDD. In normal operation hold
* VWLM at VDD (then the gate, off, carries no leakage).
*
* Timing rule: t_tm_wl = 2 ns, the minimum time from any TM or VWLM change to
* the next WL rise (WLB fall). Worst case TM rising with VWL at VDD and VWLM at
* the floor: VWL must first discharge into VWLM through the gate, or the row's
* WL rises above VWLM. Smallest time that keeps WL <= VWLM + 10 mV over the
* pulse: 0.95 ns at ss, 0.85 ns sf, 0.80 ns fs, 0.70 ns tt, 0.55 ns ff (a bench
* supply through 50 ohm on VWLM); 2 ns gives twice that. Both directions fit
* in the CLK-low phase (WL low from T+3.8 to T+10.8).
* Control loop (first break, then make):
*   a   = NOR(TM, tgn)   high: header may turn on (test mode off, gate is off)
*   hg  = not a          header gate
*   ad  = not hg         high once the header gate is low (header on)
*   b   = NOR(tmb, ad)   high: gate may turn on (test mode on, header is off)
*   tgp = not b, tgn = not tgp   gate's PMOS and NMOS gates
* The states are unique for each TM level (no latch, no start-up state).
* Logic devices are small, PMOS at L 0.30, for leakage: their delays only set
* the break-before-make gap (0.5-0.9 ns over corners, which sets t_tm_wl). The NMOS that are
* off in standby (TM low) are two-device stacks (0.13 nA against 0.53 nA for one
* device at ff 85 C); in this kit a longer NMOS leaks more, not less.
.subckt yansa_wl_supply TM VWLM VWL VDD VSS
* header: 2 um refills VWL (5 fF wire + sixteen driver sources) after a row
* draws its WL charge, so VWL is back within 10 mV of VDD well before mid-pulse;
* well on VDD; it is on in standby, so its own leakage does not count.
xmh VWL hg VDD VDD sg13_lv_pmos w=2u l=0.13u
* transmission gate: the PMOS carries the floor (its n-well on VWL, no body
* effect, Vsg = VWLM). At VWLM = 0.6 V, ss -40 C it is near threshold and must
* carry the selected row's WL charge while restoring VWL: 2 um left WL 23 mV
* short at mid-pulse, 4 um 9 mV, 8 um 4.6 mV; L 0.20 beats 0.13 there (less
* roll-off of Vth). It is off in standby (TM low).
* The NMOS (source at VWLM, body effect) helps from mid-rail down only.
xtp VWL tgp VWLM VWL sg13_lv_pmos w=8u l=0.20u
xtn VWL tgn VWLM VSS sg13_lv_nmos w=1u l=0.13u
* non-overlap loop
xi1p tmb TM VDD VDD sg13_lv_pmos w=0.3u l=0.30u
xi1na tmb TM si1 VSS sg13_lv_nmos w=0.3u l=0.13u
xi1nb si1 TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* a = NOR(TM, tgn)
xa1p a1 TM VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xa2p a tgn a1 VDD sg13_lv_pmos w=0.6u l=0.30u
xa1na a TM sa1 VSS sg13_lv_nmos w=0.3u l=0.13u
xa1nb sa1 TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xa2na a tgn sa2 VSS sg13_lv_nmos w=0.3u l=0.13u
xa2nb sa2 tgn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* hg drives the 2 um header gate
xi2p hg a VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xi2n hg a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi3p ad hg VDD VDD sg13_lv_pmos w=0.3u l=0.30u
xi3na ad hg si3 VSS sg13_lv_nmos w=0.3u l=0.13u
xi3nb si3 hg VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* b = NOR(tmb, ad)
xb1p b1 tmb VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xb2p b ad b1 VDD sg13_lv_pmos w=0.6u l=0.30u
xb1n b tmb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb2n b ad VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* tgp and tgn drive the gate's 8 um PMOS (stacked pull-down, 0.6 um each) and 1 um NMOS
xi4p tgp b VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xi4na tgp b si4 VSS sg13_lv_nmos w=0.6u l=0.13u
xi4nb si4 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xi5p tgn tgp VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xi5n tgn tgp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends yansa_wl_supply
