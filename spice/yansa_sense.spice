* yansa_sense: the column's sense core.
* Ports: BL BLB CLK SAE WE WBL WBLB DT DC VDD VSS.
*  - precharge/equalise PMOS trio on BL/BLB, on while CLK is low;
*  - cross-coupled PMOS bitline keeper that holds the high bitline at VDD;
*  - column select NMOS pair BL-WBL, BLB-WBLB, on while WE is high, its gate
*    csel = AND(WE, iso) so that it conducts only once the latch is isolated;
*  - isolation PMOS pair BL-sal, BLB-salb, off while SAE or WE is high
*    (gate iso = OR(SAE, WE), a NOR and an inverter), so a write never reaches
*    the latch;
*  - cross-coupled latch on sal/salb, NMOS sources on a tail NMOS, PMOS sources
*    on VDD; sal/salb are precharged from the bitlines through isolation;
*  - tail enable ten = AND(SAE, iso) (NAND and inverter): the tail can only
*    conduct after the isolation gate has risen, at every corner;
*  - one inverter on each latch node: DT = inv(salb), DC = inv(sal). Reading
*    Q = 1, BLB falls, salb falls and DT rises. DT = DC = 0 while precharged.
* Latch nodes sal/salb are named for benches (xsa.sal, xsa.salb).
.subckt yansa_sense BL BLB CLK SAE WE WBL WBLB DT DC VDD VSS
* Precharge and equalise: 1.0/0.13 restores a fully swung 35 fF bitline
* (written to 0 V) well within the 4.5 ns CLK-low time at ss, 1.08 V, -40 C;
* the equaliser 0.5/0.13 ties the pair to within a mV before CLK rises.
xpc1 BL CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xpc2 BLB CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xeq BL CLK BLB VDD sg13_lv_pmos w=0.5u l=0.13u
* Bitline keeper: a cross-coupled PMOS pair, each gated by the other
* bitline. In a write the column select's gate overlap (about 6 fF at 8 um)
* kicked the floating high bitline to VDD + 0.24 V at tt, the cell's node
* and wordline followed it above VDD; the keeper on the high side is on
* (its gate is the low bitline) and pulls it back to VDD (from VDD + 0.19 V
* to VDD + 10 mV in about 0.3 ns at tt, before the wordline rises).
* In a read both gates start at VDD, so the pair is off until the split
* passes |Vtp| (after SAE), and it then only holds the high line up.
* 0.5/0.13: small, so that in a read it adds little to the bitline load.
xkp1 BL BLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xkp2 BLB BL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* Column select: 8/0.13 is about 75 ohm at sf, 1.08 V, -40 C, so that with
* the write driver (about 80 ohm) the low bitline stays under 10 mV while a
* cell flips, its peak current 50-100 uA for tens of ps (D3; 6/0.13 with a
* 100 ohm driver gave 12 mV at tt). L 0.13: in this kit a longer NMOS leaks more, not less
* (halo implants), and its larger gate would cost energy on every write.
* Gate csel = AND(WE, iso) (below): the bitline can only fall once the
* isolation pair is off, so a write never reaches sal/salb.
xcs1 BL csel WBL VSS sg13_lv_nmos w=8u l=0.13u ng=6
xcs2 BLB csel WBLB VSS sg13_lv_nmos w=8u l=0.13u ng=6
* Isolation: 1.0/0.13 gives sal a time constant of a few tens of ps behind the
* bitline while it develops; small so its charge injection (and the mismatch
* of that charge) into sal/salb stays below a mV when it turns off.
xiso1 BL iso sal VDD sg13_lv_pmos w=1.0u l=0.13u
xiso2 BLB iso salb VDD sg13_lv_pmos w=1.0u l=0.13u
* Latch NMOS: 4.0/0.3 = 1.2 um2 each, sigma(Vth) = 3.9 mV um / sqrt(1.2 um2)
* = 3.6 mV, 5.0 mV differential, inside the 7 mV offset budget; the nodes
* start at VDD with the PMOS off, so this pair alone makes the decision.
* Its gate area also gives sal/salb over 10 fF each (kT/C noise).
xmn1 sal salb tail VSS sg13_lv_nmos w=4.0u l=0.3u
xmn2 salb sal tail VSS sg13_lv_nmos w=4.0u l=0.3u
* Latch PMOS: 1.0/0.3 = 0.3 um2 each; they conduct only once a node has
* fallen by |Vtp|, after the decision, and restore the winning node to VDD.
xmp1 sal salb VDD VDD sg13_lv_pmos w=1.0u l=0.3u
xmp2 salb sal VDD VDD sg13_lv_pmos w=1.0u l=0.3u
* Tail: 6.0/0.13 pulls the latch common mode down fast, so that SAE to DT
* stays near 0.4 ns at ss, 1.08 V, -40 C (a common-mode move; its mismatch
* does not enter the offset).
xmt tail ten VSS VSS sg13_lv_nmos w=6.0u l=0.13u
* Isolation control: isob = NOR(SAE, WE), iso = inv(isob). NOR: series PMOS
* 1.0, parallel NMOS 1.0 for a fast fall on SAE; the inverter (PMOS 2.0 for a
* fast rise, NMOS 0.5) drives the isolation gates and two NAND inputs.
xnrp1 nr1 SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xnrp2 isob WE nr1 VDD sg13_lv_pmos w=1.0u l=0.13u
xnrn1 isob SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xnrn2 isob WE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
xisp iso isob VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xisn iso isob VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Tail enable: tenb = NAND(SAE, iso), ten = inv(tenb). The NAND waits for iso
* to pass its trip point, past the isolation devices' off level, so the tail
* conducts only once the latch is isolated (two gate delays of margin:
* isolation gate at VDD - 0.45 V to tail gate at 0.45 V is 50 ps at tt, 68 ps
* at fs 85 C, 32 ps at ff 85 C). Series NMOS 2.0 and the inverter's PMOS 4.0
* drive the 6 um tail gate.
xnap1 tenb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xnap2 tenb iso VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xnan1 tenb SAE na1 VSS sg13_lv_nmos w=2.0u l=0.13u
xnan2 na1 iso VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xtep ten tenb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xten ten tenb VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Column select enable: cselb = NAND(WE, iso), csel = inv(cselb). The
* inverter 3.0/1.5 drives the two select gates (about 25 fF) in well under
* the 0.3 ns from WE to the wordline at ss.
xcsp1 cselb WE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcsp2 cselb iso VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcsn1 cselb WE cs1 VSS sg13_lv_nmos w=1.5u l=0.13u
xcsn2 cs1 iso VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xcsip csel cselb VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xcsin csel cselb VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* Output inverters, one on each latch node, equal loads: skewed low (PMOS
* 0.6, NMOS 2.0, trip near 0.4 V) so that the common-mode dip of both nodes
* (to about 0.6 V) early in regeneration does not lift DT and DC together;
* the PMOS drives the DOUT latch's 3 um set/reset gate in about 0.1 ns.
xdtp DT salb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdtn DT salb VSS VSS sg13_lv_nmos w=2.0u l=0.13u
xdcp DC sal VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdcn DC sal VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends yansa_sense
