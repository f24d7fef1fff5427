Yansa standby leakage: the whole column idle, from a transient
* Standby: CLK low (precharge on, bitlines at VDD), SAE, WE, D and TM low, all
* WLB high (every wordline low), VWLM at its 0.6 V floor behind the open
* transmission gate. Cells hold 0101, the DOUT latch 0. The column settles for
* 20 ns from that stated start, then the current is averaged over 20-40 ns:
* standby_na = current drawn from VDD plus any current drawn from VWLM (a
* current that VWLM sinks is already counted in VDD's). Run at ff, 1.32 V, 85 C.
.include spice/yansa_col16.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvwlm vwlm_s 0 0.6
Rvwlm vwlm_s vwlm 50
* inputs held by kit buffers on the bench supply
Vlo lo 0 0
Vhi hi 0 {vdd}
xblo lo_b lo vbench 0 sg13g2_buf_4
xbhi hi_b hi vbench 0 sg13g2_buf_4
xcol vdd 0 vwlm lo_b lo_b lo_b lo_b lo_b dout hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b hi_b yansa_col16
xld dout_ld dout vbench 0 sg13g2_inv_1
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(xcol.vwl)={vdd}
.ic v(xcol.xdl.q)=0 v(xcol.xdl.qb)={vdd}

.control
set num_threads=1
save i(vdd) i(vvwlm)
tran 50p 40n
meas tran idd avg i(vdd) from=20n to=40n
meas tran iwm avg i(vvwlm) from=20n to=40n
let drawn = -idd + (-iwm)*(-iwm gt 0)
let standby_na = drawn*1e9
echo "standby_na = $&standby_na"
.endc
.end
