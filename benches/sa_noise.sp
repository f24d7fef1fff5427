* sa_noise: input-referred noise of the sense core, an estimate (D13)
*
* What is estimated, and how:
* 1. Tracking phase (noise_track_mv). The core as in a read before SAE: CLK
*    high (precharge off), SAE and WE low (isolation on, tail off), each
*    bitline held 50 mV below VDD by a bench source through 3 kohm (a cell's
*    read path) with 30 fF of wire estimate. .noise integrates the
*    differential noise on sal - salb from 100 MHz (slower noise is drift,
*    indistinguishable from offset over a 10 ns cycle) to 100 GHz. Tracking
*    gain from BL to sal is one, so this is input-referred already; it is the
*    kT/C noise that the latch nodes freeze when the isolation turns off
*    (about sqrt(2 kT / C) for a node capacitance C). The node capacitance
*    is backed out as csal_ff = 2 kT / noise_track^2.
* 2. Input pair with the loop broken (noise_pair_mv). A copy of the latch
*    NMOS pair (4.0/0.3 each, as in yansa_sense) on a copy of its tail
*    (2.0/0.13, gate at VDD), gates at the switching point (0.75 VDD, where
*    the transient regenerates), drains to VDD through noiseless 1 kohm
*    readout resistors (the bench's, not the latch's). An .ac run gives the
*    pair's gm (gain / 1 kohm); .noise integrates the input-referred noise
*    from 100 MHz to the latch's noise bandwidth gm / (4 C), with C = csal.
* noise_mv = sqrt(noise_track^2 + noise_pair^2), rms, input-referred.
* The sizes of the copied pair and tail follow spice/yansa_sense.spice.
* (The solver is the default one: KLU breaks .noise.)

vdd vdd 0 {vdd}

* ---- 1. the core in the tracking phase ----
* control pins: DC bench levels through 1 kohm
vclks clks 0 {vdd}
rclk clks clk 1k
vsaes saes 0 0
rsae saes sae 1k
vwes wes 0 0
rwe wes we 1k
* write path idle: WBL/WBLB at VDD through the driver's resistance
rwbl wbl vdd 150
rwblb wblb vdd 150
* bitlines: bench sources through 3 kohm; vin is the noise input on BL
vbls bls 0 {vdd-0.05}
vin bls2 bls dc 0 ac 1
rbl bls2 bl 3k
vblbs blbs 0 {vdd-0.05}
rblb blbs blb 3k
* wire estimate: bitline 30 fF each
cbl bl 0 30f
cblb blb 0 30f
xsa bl blb clk sae we wbl wblb dt dc vdd 0 yansa_sense
xdl dt dc sae dout vdd 0 yansa_dout_latch
* wire estimate 2 fF plus 5 fF of load on DOUT
cdout dout 0 7f
* stated states for the operating point: latch nodes precharged, DOUT low.
* With CLK high the isolation control's keeper holds iso either way; seed the
* state that precharge leaves (iso low, isob high), else the operating point
* may settle with the isolation pair off and the latch nodes floating.
.nodeset v(xsa.sal)={vdd-0.05} v(xsa.salb)={vdd-0.05} v(xdl.q)=0 v(xdl.qb)={vdd}
.nodeset v(xsa.iso)=0 v(xsa.isob)={vdd}

* ---- 2. the latch NMOS pair with the loop broken ----
vg1 g1 0 dc {0.75*vdd} ac 1
vg2 g2 0 dc {0.75*vdd}
xp1 d1 g1 tl 0 sg13_lv_nmos w=4.0u l=0.3u
xp2 d2 g2 tl 0 sg13_lv_nmos w=4.0u l=0.3u
xpt tl vdd 0 0 sg13_lv_nmos w=2.0u l=0.13u
rl1 vdd d1 1k noisy=0
rl2 vdd d2 1k noisy=0

.control
set num_threads=1
* each analysis makes its own plot: results are carried in variables
* 1. tracking phase, after its operating point's isolation state
op
let isd = (v(vdd) - v(xsa.iso)) / v(vdd)
set isodrive = $&isd
noise v(xsa.sal, xsa.salb) vin dec 20 1e8 1e11
let vt = onoise_total
set vtrack = $&vt
* 2. pair gm from its gain into the readout resistors
ac lin 1 1e6 1e6
let g = abs(v(d1) - v(d2)) / 1000
set gmv = $&g
setplot const
let kt = 1.380649e-23 * ($temp + 273.15)
let csal = 2 * kt / $vtrack^2
let fn = $gmv / (4 * csal)
noise v(d1, d2) vg1 dec 20 1e8 $&fn
let vp = inoise_total
set vpair = $&vp
setplot const
let nt = $vtrack * 1000
let np = $vpair * 1000
let cf = csal * 1e15
let gmu = $gmv * 1e3
let fng = fn / 1e9
let ntot = sqrt(nt^2 + np^2)
echo iso_drive_frac = $isodrive
echo noise_track_mv = $&nt
echo csal_ff = $&cf
echo pair_gm_ms = $&gmu
echo pair_bw_ghz = $&fng
echo noise_pair_mv = $&np
echo noise_mv = $&ntot
.endc
.end
