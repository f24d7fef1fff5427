* latch_caps: a small extracted-style netlist with known loads on sal and salb
.subckt core sal salb tail VDD VSS
X0 tail salb sal VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.3u
X1 tail sal salb VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.3u
C0 sal salb 2e-15
C1 sal VSS 3.5f
Cw2 salb VSS 1.5e-15
c3 SAL tail
+ 0.5fF
C4 salb VDD 1p
C5 tail VSS 7e-15
.ends core
