* yansa_dout_latch: the read data latch.
* Ports: DT DC SAE DOUT VDD VSS. Storage nodes q and qb (benches set them
* with .ic v(xdl.q)). DOUT = inv(qb) = q.
* A set-reset latch gated by SAE: a pair of cross-coupled inverters holds q/qb;
* a series NMOS pair (DT, SAE) pulls qb low (sets q) and a pair (DC, SAE) pulls
* q low (resets it). The pulls act only while SAE is high, so DOUT moves only
* once the amplifier has decided, and the inverters hold the bit through the
* rest of the cycle (SAE low, DT = DC = 0 while the bitlines precharge).
* Two gate delays from DT to DOUT, three from DC (through qb).
.subckt yansa_dout_latch DT DC SAE DOUT VDD VSS
* Set and reset stacks: 3.0/0.13 each, about three times the keeper PMOS's
* current at ss, -40 C, so a stack overrides the held state in tens of ps.
xsn1 qb DT s1 VSS sg13_lv_nmos w=3.0u l=0.13u
xsn2 s1 SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u
xrn1 q DC r1 VSS sg13_lv_nmos w=3.0u l=0.13u
xrn2 r1 SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u
* Keeper inverters: PMOS 1.0/0.13 weak against the stacks; NMOS 0.5/0.13
* hold the low node firmly while SAE is low.
xqp q qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xqn q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbp qb q VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xbn qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Output inverter on qb, and an equal dummy inverter on q (output open) so
* that both storage nodes carry the same load: 1.0/0.8 drives 2 fF of wire
* plus about 5 fF of load in tens of ps.
xop DOUT qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xon DOUT qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdp qd q VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xdn qd q VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends yansa_dout_latch
