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
.ic v(xcol.xarr.xc0.q)=0 v(xcol.xarr.xc0.qb)={vdd} v(xcol.xarr.xc1.q)={vdd} v(xcol.xarr.xc1.qb)=0
.ic v(xcolf.xarr.xc0.q)=0 v(xcolf.xarr.xc0.qb)={vdd} v(xcolf.xarr.xc1.q)={vdd} v(xcolf.xarr.xc1.qb)=0
.ic v(xcol.xarr.xc2.q)=0 v(xcol.xarr.xc2.qb)={vdd} v(xcol.xarr.xc3.q)={vdd} v(xcol.xarr.xc3.qb)=0
.ic v(xcolf.xarr.xc2.q)=0 v(xcolf.xarr.xc2.qb)={vdd} v(xcolf.xarr.xc3.q)={vdd} v(xcolf.xarr.xc3.qb)=0
.ic v(xcol.xarr.xc4.q)=0 v(xcol.xarr.xc4.qb)={vdd} v(xcol.xarr.xc5.q)={vdd} v(xcol.xarr.xc5.qb)=0
.ic v(xcolf.xarr.xc4.q)=0 v(xcolf.xarr.xc4.qb)={vdd} v(xcolf.xarr.xc5.q)={vdd} v(xcolf.xarr.xc5.qb)=0
.ic v(xcol.xarr.xc6.q)=0 v(xcol.xarr.xc6.qb)={vdd} v(xcol.xarr.xc7.q)={vdd} v(xcol.xarr.xc7.qb)=0
.ic v(xcolf.xarr.xc6.q)=0 v(xcolf.xarr.xc6.qb)={vdd} v(xcolf.xarr.xc7.q)={vdd} v(xcolf.xarr.xc7.qb)=0
.ic v(xcol.xarr.xc8.q)=0 v(xcol.xarr.xc8.qb)={vdd} v(xcol.xarr.xc9.q)={vdd} v(xcol.xarr.xc9.qb)=0
.ic v(xcolf.xarr.xc8.q)=0 v(xcolf.xarr.xc8.qb)={vdd} v(xcolf.xarr.xc9.q)={vdd} v(xcolf.xarr.xc9.qb)=0
.ic v(xcol.xarr.xc10.q)=0 v(xcol.xarr.xc10.qb)={vdd} v(xcol.xarr.xc11.q)={vdd} v(xcol.xarr.xc11.qb)=0
.ic v(xcolf.xarr.xc10.q)=0 v(xcolf.xarr.xc10.qb)={vdd} v(xcolf.xarr.xc11.q)={vdd} v(xcolf.xarr.xc11.qb)=0
.ic v(xcol.xarr.xc12.q)=0 v(xcol.xarr.xc12.qb)={vdd} v(xcol.xarr.xc13.q)={vdd} v(xcol.xarr.xc13.qb)=0
.ic v(xcolf.xarr.xc12.q)=0 v(xcolf.xarr.xc12.qb)={vdd} v(xcolf.xarr.xc13.q)={vdd} v(xcolf.xarr.xc13.qb)=0
.ic v(xcol.xarr.xc14.q)=0 v(xcol.xarr.xc14.qb)={vdd} v(xcol.xarr.xc15.q)={vdd} v(xcol.xarr.xc15.qb)=0
.ic v(xcolf.xarr.xc14.q)=0 v(xcolf.xarr.xc14.qb)={vdd} v(xcolf.xarr.xc15.q)={vdd} v(xcolf.xarr.xc15.qb)=0
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(xcol.vwl)={vdd}
.ic v(xcolf.bl)={vdd} v(xcolf.blb)={vdd} v(xcolf.vwl)={vdd}
.ic v(xcol.xdl.q)=0 v(xcol.xdl.qb)={vdd}
.ic v(xcolf.xdl.q)=0 v(xcolf.xdl.qb)={vdd}
.ic v(xcols.xarr.xc0.q)=0 v(xcols.xarr.xc0.qb)={vdd} v(xcols.xarr.xc1.q)={vdd} v(xcols.xarr.xc1.qb)=0
.ic v(xcols.xarr.xc2.q)=0 v(xcols.xarr.xc2.qb)={vdd} v(xcols.xarr.xc3.q)={vdd} v(xcols.xarr.xc3.qb)=0
.ic v(xcols.xarr.xc4.q)=0 v(xcols.xarr.xc4.qb)={vdd} v(xcols.xarr.xc5.q)={vdd} v(xcols.xarr.xc5.qb)=0
.ic v(xcols.xarr.xc6.q)=0 v(xcols.xarr.xc6.qb)={vdd} v(xcols.xarr.xc7.q)={vdd} v(xcols.xarr.xc7.qb)=0
.ic v(xcols.xarr.xc8.q)=0 v(xcols.xarr.xc8.qb)={vdd} v(xcols.xarr.xc9.q)={vdd} v(xcols.xarr.xc9.qb)=0
.ic v(xcols.xarr.xc10.q)=0 v(xcols.xarr.xc10.qb)={vdd} v(xcols.xarr.xc11.q)={vdd} v(xcols.xarr.xc11.qb)=0
.ic v(xcols.xarr.xc12.q)=0 v(xcols.xarr.xc12.qb)={vdd} v(xcols.xarr.xc13.q)={vdd} v(xcols.xarr.xc13.qb)=0
.ic v(xcols.xarr.xc14.q)=0 v(xcols.xarr.xc14.qb)={vdd} v(xcols.xarr.xc15.q)={vdd} v(xcols.xarr.xc15.qb)=0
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
