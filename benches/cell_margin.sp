Yansa cell_margin: write and read butterflies of one 6T cell, forced inner nodes
* One sample of the schematic cell. Four DC sweeps, each writing a rawfile that
* benches/cell_margin_post.py reads:
*   wr_a.raw  write Q to 0 (BL = 0, BLB = VDD): QB forced -0.35 VDD..VDD, Q read  (inverter A)
*   wr_b.raw  same bitlines: Q forced 0..VDD, QB read                             (inverter B)
*             both over a wordline grid WL = VDD-0.85 .. VDD+0.10 V in 5 mV, so
*             the grid holds WL = VDD and runs well past every sample's linear
*             range in WL (at least 100 mV, a project row).
*   rd_a.raw, rd_b.raw  read: BL = BLB = WL = VDD, the same two forcings over 0..VDD.
* QB is forced below ground because in the upper part of the linear range the
* write channel's neck lies at QB < 0 on inverter A's curve (down to -0.31 V at
* ss in 100 schematic samples). A sweep stopped at 0 V cut the channel short
* there, and WNM(WL) bent upward about 100 mV above zero. With the neck found,
* the range reaches 1.02-1.03 V at ss and sf, so the grid runs 0.1 V above VDD.
* The forcing source reaches the inner node through 1 mohm; the idle one is
* parked at 1e15 ohm, so each sweep sees the cell with one node forced and the
* other free. One instance: both curves come from the same mismatch draw.

xcell bl blb wl vdd 0 vdd 0 yansa_bitcell

Vdd vdd 0 {vdd}
* bitlines: BL = vdd * v(nbl) (0 in a write, 1 in a read), BLB = VDD
Ebl bl 0 nbl 0 {vdd}
Vnbl nbl 0 0
Vblb blb 0 {vdd}
* wordline = VDD + Vwls
Vwl0 wl0 0 {vdd}
Vwls wl wl0 0
* forcing sources: node = vdd * v(nf.), in 1/120 steps (10 mV at 1.2 V)
Efa fa 0 nfa 0 {vdd}
Vnfa nfa 0 0
Rfa fa xcell.qb 1e15
Efb fb 0 nfb 0 {vdd}
Vnfb nfb 0 0
Rfb fb xcell.q 1e15

.control
set num_threads=1
alter Rfa 1e-3
dc Vnfa -0.35 1.0001 0.008333333333 Vwls -0.85 0.1001 0.005
write wr_a.raw v(wl) v(xcell.q) v(xcell.qb)
alter Rfa 1e15
alter Rfb 1e-3
dc Vnfb 0 1.0001 0.008333333333 Vwls -0.85 0.1001 0.005
write wr_b.raw v(wl) v(xcell.q) v(xcell.qb)
alter Vnbl dc=1
alter Vwls dc=0
dc Vnfb 0 1.0001 0.004166666667
write rd_b.raw v(wl) v(bl) v(xcell.q) v(xcell.qb)
alter Rfb 1e15
alter Rfa 1e-3
dc Vnfa 0 1.0001 0.004166666667
write rd_a.raw v(wl) v(bl) v(xcell.q) v(xcell.qb)
echo "cell_margin_sweeps = 4"
.endc
.end
