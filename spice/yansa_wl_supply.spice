* yansa_wl_supply: wordline supply, VDD or the underdrive rail VWLM
.subckt yansa_wl_supply TM VWLM VWL VDD VSS
* header
* 2 um refills VWL (wire and sixteen driver wells) after a row draws its WL
* charge, within 10 mV of VDD well before mid-pulse. It is on in standby.
xmh VWL hg VDD VDD sg13_lv_pmos w=2u l=0.13u
* transmission gate
* The PMOS (n-well on VWL, Vsg = VWLM) carries VWLM from about 0.6 V up; at
* 0.6 V, ss, -40 C a 2 um device left WL 23 mV short at mid-pulse, 8 um 4.6 mV.
* Below that the NMOS carries it: with Vgs = VDD - VWLM it is the stronger
* device at the 0.45 V floor, and at L 0.30 it gives four times the current of
* L 0.13 there (reverse short-channel effect). Both are off in standby.
* When TM rises, VWL must discharge from VDD into VWLM before a wordline rises,
* hence the rule t_tm_wl = 2 ns. The least time that keeps WL within 10 mV of
* a 0.45 V VWLM (50 ohm source) is 0.95 ns at ss and fs, 0.85 ns sf, 0.8 ns tt
* and 0.7 ns ff, mostly the break-before-make delay.
xtp VWL tgp VWLM VWL sg13_lv_pmos w=8u l=0.20u
xtn VWL tgn VWLM VSS sg13_lv_nmos w=2u l=0.30u
* break-before-make loop
* The header turns on only once the gate is off and the gate only once the
* header is off, so VDD never feeds VWLM. For leakage the logic PMOS are at
* L 0.30 (in this kit a longer NMOS leaks more). Three PMOS that are on in
* standby are at L 0.13 and hold their node against a kick: xi1p and xa1p
* against TM's rise, xi4p against VWL's through xtp's 8 um gate as the header
* turns on (at L 0.30 tmb and tgp overshot VDD by 0.23 V at ff). Gates whose output is high in standby pull down through
* one NMOS: a stack's middle node, floating once both are off, was kicked
* 0.3-0.4 V under VSS, and the upper device saw up to 1.71 V (ss, 1.32 V,
* -40 C), past the kit's 1.6 V.
xi1p tmb TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xi1n tmb TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* a = NOR(TM, tgn)
xa1p a1 TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xa2p a tgn a1 VDD sg13_lv_pmos w=0.6u l=0.30u
* 0.15 um: the drive of the two-device stack it replaces
xa1n a TM VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa2n a tgn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* header gate and its echo
xi2p hg a VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xi2n hg a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi3p ad hg VDD VDD sg13_lv_pmos w=0.3u l=0.30u
xi3n ad hg VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* b = NOR(tmb, ad)
xb1p b1 tmb VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xb2p b ad b1 VDD sg13_lv_pmos w=0.6u l=0.30u
xb1n b tmb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb2n b ad VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* gate drive
xi4p tgp b VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xi4n tgp b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xi5p tgn tgp VDD VDD sg13_lv_pmos w=0.6u l=0.30u
xi5n tgn tgp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends yansa_wl_supply
