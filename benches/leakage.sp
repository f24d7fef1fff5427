Yansa standby leakage: the whole column idle, from a transient
* CLK low, SAE, WE, D, TM, STE and TRIM low, every WLB and RWLB high; cells
* hold 0101, the DOUT latch 0. standby_na is the column in normal use (VWLM
* held at VDD); standby_floor_na is a second copy with VWLM at the test
* mode's floor, where the open transmission gate adds its off-current;
* standby_self_na a third with STE high (the self-timed mode, idle). Each
* counts the current drawn from VDD and the replica's supply VDDR plus any
* drawn from VWLM (a current that VWLM sinks is already in VDD's), averaged
* over 20-40 ns after the stated start. replica_na and replica_self_na are
* VDDR's share in the first and the third copy.
.include spice/yansa_col16.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vwlm_floor=0.45
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
Vdds vdds 0 {vdd}
* each column's replica on a supply source of its own
Vddr vddr 0 {vdd}
Vddrf vddrf 0 {vdd}
Vddrs vddrs 0 {vdd}
Vbench vbench 0 {vdd}
Vvwlm vwlm_s 0 {vdd}
Rvwlm vwlm_s vwlm 50
Vvwlmf vwlmf_s 0 {vwlm_floor}
Rvwlmf vwlmf_s vwlmf 50
Vvwlms vwlms_s 0 {vdd}
Rvwlms vwlms_s vwlms 50
* inputs held by kit buffers on the bench supply
Vlo lo 0 0
Vhi hi 0 {vdd}
xblo lo_b lo vbench 0 sg13g2_buf_4
xbhi hi_b hi vbench 0 sg13g2_buf_4
xcol vdd 0 vwlm lo_b lo_b lo_b lo_b lo_b dout hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b lo_b lo_b vddr yansa_col16
xld dout_ld dout vbench 0 sg13g2_inv_1
xcolf vddf 0 vwlmf lo_b lo_b lo_b lo_b lo_b doutf hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b lo_b lo_b vddrf yansa_col16
xldf doutf_ld doutf vbench 0 sg13g2_inv_1
xcols vdds 0 vwlms lo_b lo_b lo_b lo_b lo_b douts hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b lo_b vddrs yansa_col16
xlds douts_ld douts vbench 0 sg13g2_inv_1
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcolf.xc0.q)=0 v(xcolf.xc0.qb)={vdd} v(xcolf.xc1.q)={vdd} v(xcolf.xc1.qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcolf.xc2.q)=0 v(xcolf.xc2.qb)={vdd} v(xcolf.xc3.q)={vdd} v(xcolf.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcolf.xc4.q)=0 v(xcolf.xc4.qb)={vdd} v(xcolf.xc5.q)={vdd} v(xcolf.xc5.qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcolf.xc6.q)=0 v(xcolf.xc6.qb)={vdd} v(xcolf.xc7.q)={vdd} v(xcolf.xc7.qb)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcolf.xc8.q)=0 v(xcolf.xc8.qb)={vdd} v(xcolf.xc9.q)={vdd} v(xcolf.xc9.qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcolf.xc10.q)=0 v(xcolf.xc10.qb)={vdd} v(xcolf.xc11.q)={vdd} v(xcolf.xc11.qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcolf.xc12.q)=0 v(xcolf.xc12.qb)={vdd} v(xcolf.xc13.q)={vdd} v(xcolf.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcolf.xc14.q)=0 v(xcolf.xc14.qb)={vdd} v(xcolf.xc15.q)={vdd} v(xcolf.xc15.qb)=0
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(xcol.vwl)={vdd}
.ic v(xcolf.bl)={vdd} v(xcolf.blb)={vdd} v(xcolf.vwl)={vdd}
.ic v(xcol.xdl.q)=0 v(xcol.xdl.qb)={vdd}
.ic v(xcolf.xdl.q)=0 v(xcolf.xdl.qb)={vdd}
.ic v(xcols.xc0.q)=0 v(xcols.xc0.qb)={vdd} v(xcols.xc1.q)={vdd} v(xcols.xc1.qb)=0
.ic v(xcols.xc2.q)=0 v(xcols.xc2.qb)={vdd} v(xcols.xc3.q)={vdd} v(xcols.xc3.qb)=0
.ic v(xcols.xc4.q)=0 v(xcols.xc4.qb)={vdd} v(xcols.xc5.q)={vdd} v(xcols.xc5.qb)=0
.ic v(xcols.xc6.q)=0 v(xcols.xc6.qb)={vdd} v(xcols.xc7.q)={vdd} v(xcols.xc7.qb)=0
.ic v(xcols.xc8.q)=0 v(xcols.xc8.qb)={vdd} v(xcols.xc9.q)={vdd} v(xcols.xc9.qb)=0
.ic v(xcols.xc10.q)=0 v(xcols.xc10.qb)={vdd} v(xcols.xc11.q)={vdd} v(xcols.xc11.qb)=0
.ic v(xcols.xc12.q)=0 v(xcols.xc12.qb)={vdd} v(xcols.xc13.q)={vdd} v(xcols.xc13.qb)=0
.ic v(xcols.xc14.q)=0 v(xcols.xc14.qb)={vdd} v(xcols.xc15.q)={vdd} v(xcols.xc15.qb)=0
.ic v(xcols.bl)={vdd} v(xcols.blb)={vdd} v(xcols.vwl)={vdd}
.ic v(xcols.xdl.q)=0 v(xcols.xdl.qb)={vdd}

.control
set num_threads=1
save i(vdd) i(vvwlm) i(vddf) i(vvwlmf) i(vddr) i(vddrf) i(vdds) i(vvwlms) i(vddrs)
tran 50p 40n
meas tran idd avg i(vdd) from=20n to=40n
meas tran iwm avg i(vvwlm) from=20n to=40n
meas tran iddf avg i(vddf) from=20n to=40n
meas tran iwmf avg i(vvwlmf) from=20n to=40n
meas tran idr avg i(vddr) from=20n to=40n
meas tran idrf avg i(vddrf) from=20n to=40n
meas tran idds avg i(vdds) from=20n to=40n
meas tran iwms avg i(vvwlms) from=20n to=40n
meas tran idrs avg i(vddrs) from=20n to=40n
let standby_na = (-idd - idr + (-iwm)*(-iwm gt 0))*1e9
let standby_floor_na = (-iddf - idrf + (-iwmf)*(-iwmf gt 0))*1e9
let standby_self_na = (-idds - idrs + (-iwms)*(-iwms gt 0))*1e9
let replica_na = -idr*1e9
let replica_self_na = -idrs*1e9
echo "standby_na = $&standby_na"
echo "replica_na = $&replica_na"
echo "standby_floor_na = $&standby_floor_na"
echo "standby_self_na = $&standby_self_na"
echo "replica_self_na = $&replica_self_na"
.endc
.end
