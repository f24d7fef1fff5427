* yansa_sense: precharge, select, isolation and latch sense amplifier of the column
.subckt yansa_sense BL BLB CLK SAE WE WBL WBLB DT DC VDD VSS
* precharge and equalise
* 1.0/0.13 restores a fully written 35 fF bitline well inside the 4.5 ns
* CLK-low time at ss, 1.08 V, -40 C.
xpc1 BL CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpc2 BLB CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xeq BL CLK BLB VDD sg13_lv_pmos w=0.5u l=0.13u

* high-side pass, gate cselb
* The select's NMOS never conducts on the high side, so the kick of its 8 um
* gate (and of precharge and isolation turning off) would float that bitline
* up to 0.2 V over VDD; this pair holds it to the write line, which the
* driver's holder keeps at VDD. cselb falls before csel rises, so the pair
* conducts before the select's gate kicks. 1.5/0.13, drawn as two fingers.
xcp1 BL cselb WBL VDD sg13_lv_pmos w=1.5u l=0.13u
xcp2 BLB cselb WBLB VDD sg13_lv_pmos w=1.5u l=0.13u

* column select, gate csel = AND(WE, iso)
* 8/0.13 is about 75 ohm at sf, 1.08 V, -40 C: with the 80 ohm driver the low
* bitline stays near 10 mV while a cell flips (its peak current 50-100 uA).
* L 0.13 because a longer NMOS leaks more in this kit (halo). Drawn as eight
* 1.0 um fingers.
xcs1 BL csel WBL VSS sg13_lv_nmos w=8u l=0.13u ng=8
xcs2 BLB csel WBLB VSS sg13_lv_nmos w=8u l=0.13u ng=8

* isolation, off while iso is high
* 1.0/0.13: sal tracks the bitline within tens of ps, and the charge it
* injects at turn-off (and its mismatch) stays under a mV.
xiso1 BL iso sal VDD sg13_lv_pmos w=1.0u l=0.13u
xiso2 BLB iso salb VDD sg13_lv_pmos w=1.0u l=0.13u

* latch
* NMOS 4.0/0.3 = 1.2 um2: offset sigma 5.8 mV on the drawn core at tt, inside
* the 7 mV budget (3.0/0.3 in 0.75 um instances gave 7.3 mV at tt); the gate
* area also puts sal/salb above 10 fF for kT/C noise. The PMOS only conduct
* after a node has fallen by |Vtp|, after the decision, so 1.0/0.3 (the
* plan's 0.3 um2) restores the winner. The NMOS are drawn as four 1.0 um
* instances each, in the row dummy ABBABAAB dummy; each instance draws its
* own mismatch.
xmn1 sal salb tail VSS sg13_lv_nmos w=4.0u l=0.3u
xmn2 salb sal tail VSS sg13_lv_nmos w=4.0u l=0.3u
* dummies at both ends of the drawn NMOS pair, tied off (LVS drops them)
xmdum1 VSS VSS VSS VSS sg13_lv_nmos w=1.0u l=0.3u
xmdum2 VSS VSS VSS VSS sg13_lv_nmos w=1.0u l=0.3u
xmp1 sal salb VDD VDD sg13_lv_pmos w=1.0u l=0.3u
xmp2 salb sal VDD VDD sg13_lv_pmos w=1.0u l=0.3u
* tail: 2.0/0.13 brings SAE to DT within about 0.6 ns at ss, well inside the
* read budget; every extra um costs about 3 fJ an access. Its mismatch is
* common mode. Drawn as two halves, one beyond each dummy.
xmt tail ten VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* isolation control: iso = OR(SAE, WE), held until CLK falls
* SAE or WE pulls isob low; it rises again only once CLK, SAE and WE are all
* low, at precharge, so a write keeps the latch isolated from its bitline
* until precharge. Only the fall of isob on SAE is timed (NMOS 1.0). A weak
* keeper (0.15/0.3) holds isob between; its pull-down is cut while CLK is
* low, so the reset never fights it. iso toggles every access, so its
* inverter is small (1.0/0.3).
xnrp1 nr1 SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnrp2 nr2 WE nr1 VDD sg13_lv_pmos w=0.6u l=0.13u
xnrp3 isob CLK nr2 VDD sg13_lv_pmos w=0.6u l=0.13u
xnrn1 isob SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xnrn2 isob WE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xikp isob iso VDD VDD sg13_lv_pmos w=0.15u l=0.3u
xikn isob iso ik VSS sg13_lv_nmos w=0.15u l=0.3u
xikc ik CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xisp iso isob VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xisn iso isob VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tail enable: ten = AND(SAE, iso)
* The NAND waits for iso to pass its trip, past the isolation devices' off
* level, so the tail conducts only once the latch is isolated. Series NMOS
* 0.7 and the inverter's PMOS 1.4 drive the 2 um tail gate.
xnap1 tenb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xnap2 tenb iso VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xnan1 tenb SAE na1 VSS sg13_lv_nmos w=0.7u l=0.13u
xnan2 na1 iso VSS VSS sg13_lv_nmos w=0.7u l=0.13u
xtep ten tenb VDD VDD sg13_lv_pmos w=1.4u l=0.13u
xten ten tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* column select enable: csel = AND(WE, iso)
* The bitline can only fall once the latch is isolated. The 1.75 um PMOS
* drives both select gates (about 25 fF) inside the 0.5 ns from WE to the
* wordline at ss (1.5 um: the low bitline still 12 mV up as the wordline
* rises); a faster edge kicks the high bitline. csel falls with WE, a
* nanosecond before precharge, so its NMOS is 0.3.
xcsp1 cselb WE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcsp2 cselb iso VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcsn1 cselb WE cs1 VSS sg13_lv_nmos w=1.0u l=0.13u
xcsn2 cs1 iso VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xcsip csel cselb VDD VDD sg13_lv_pmos w=1.75u l=0.13u
xcsin csel cselb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output inverters, one per latch node, equal loads
* Skewed low (trip near 0.4 V) so the common-mode dip of both nodes early in
* regeneration does not lift DT and DC together; the PMOS drives the DOUT
* latch's 1 um set gate in about 0.1 ns. DT = inv(salb), DC = inv(sal).
xdtp DT salb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdtn DT salb VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xdcp DC sal VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdcn DC sal VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends yansa_sense
