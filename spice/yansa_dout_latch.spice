* yansa_dout_latch: read data latch, set and reset only while SAE is high
.subckt yansa_dout_latch DT DC SAE DOUT VDD VSS
* set and reset stacks
* Data NMOS 1.0/0.13, SAE NMOS 0.5/0.13: the SAE gates are part of SAEC's
* load, which the column's own supply charges in the self-timed mode (1.0 um
* there cost about 2 fJ a read). By width and mobility a stack still carries
* about twice the 0.3 um keeper PMOS's current, so it overrides the held bit
* in tens of ps. While SAE is low DOUT cannot move, so it changes only once
* the amplifier has decided.
xsn1 qb DT s1 VSS sg13_lv_nmos w=1.0u l=0.13u
xsn2 s1 SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrn1 q DC r1 VSS sg13_lv_nmos w=1.0u l=0.13u
xrn2 r1 SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* keeper, q = DOUT
* PMOS 0.3 weak against the stacks; NMOS 0.5 hold the low node while SAE is low
xqp q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqn q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbp qb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbn qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output
* 1.0/0.8 drives 2 fF of wire and about 5 fF of load in tens of ps
xop DOUT qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xon DOUT qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends yansa_dout_latch
