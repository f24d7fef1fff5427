# Design failures

Each failure met while designing the column, with its cause and its fix.
Figures are from schematic runs made while designing (single benches through
`signoff sim`, or direct ngspice transients of one block) at the corner named;
none is from the CI run or from an extracted layout.

## Sense core: a write leaked into the latch
Cause: the column select was gated by WE directly, so BL fell about 0.1 ns
before the isolation pair turned off, and sal dropped about 0.25 V (tt).
Fix: the column select's gate is AND(WE, iso): the bitline can only fall once
the latch is isolated.

## DOUT latch: too slow from DT
Cause: a NAND-gated SR latch took 0.33-0.38 ns from DT at ss, -40 C, against
0.3 ns in the read budget.
Fix: an SAE-gated NMOS set/reset pair on cross-coupled inverters, stronger
stacks against weak keepers (0.10-0.25 ns).

## Sense core: slow tail enable
Cause: SAE to tail took 0.23 ns at ss through small NOR, NAND and driver devices.
Fix: wider gate devices and a 6 um tail; isolation still turns off 32-86 ps
before the tail conducts over the corners.

## sa_offset: the trim search lost its state
Cause: ngspice vectors made with `let` belong to the current plot, which each
`tran` replaces, so the bisection's bounds vanished after the first step.
Fix: the search keeps its state in the const plot and carries results with
`set` and `$&`.

## Wordline 26 mV below VWLM at mid-pulse (ss, VWLM = 0.6 V)
Cause: the 2 um transmission-gate PMOS sits near threshold at the floor and
must carry the row's charge while refilling VWL.
Fix: 8/0.20 (1.7 mV at ss).

## Leakage lengths: a longer NMOS leaks more in this kit
Cause: NMOS off-current grows with L here (halo): 1.9 nA/um at 0.13, 4.3 at
0.18, 13 at 0.5 (ff, 1.32 V, 85 C); narrow devices leak more per um.
Fix: NMOS at L 0.13 (fingers of about 1.2 um), stacks where a device is off in
standby; PMOS at L 0.30. The design review's "L about 0.18 for leakage" holds
for the PMOS only.

## Write driver: a stacked pull-down cost energy for nothing
Cause: two stacked 12 um NMOS per side (chosen for off-current) have four times
the gate of one device of the same resistance; D toggles on every write of the
0101 pattern, about 90 fJ a toggle (column energy 0.239 pJ at tt against 0.25).
The stack's lower off-current was eaten by the gate tunnelling of its larger on
side (about 5 nA/um2 at ff, 85 C).
Fix: one 10 um NMOS a side at L 0.13.

## Write: the bitline still falling when the wordline rose
Cause: WE to column select is four gate delays (NOR, inverter, NAND, inverter);
with WLB falling 0.3 ns after WE the low bitline was still 12 mV at the
wordline's rise at tt, more at ss.
Fix: a write's WLB falls at T+1.0 ns (a read's at T+0.8 ns).

## Bitline 15 mV up while a cell flips
Cause: the flipping cell's node discharges through access, column select
(5.5/0.18, 133 ohm at sf) and driver (133 ohm): a peak of 50-100 uA for tens
of ps at tt.
Fix: column select 8/0.13 (about 75 ohm at sf) and driver 10/0.13 (about 80 ohm); 6/0.13 with 8/0.13 still left 12.3 mV at tt.

## Sense enable too late: a full bitline swing on every read
Cause: with SAE 1.0 ns after WLB the split at SAE was 0.90-0.96 V at ss: the
bitline swung nearly fully, costing energy and 0.5 ns of access time.
Fix: SAE 0.45 ns after WLB: 0.35 V split at ss (limit 60 mV, budget 120 mV).

## The read kept discharging the bitline after SAE
Cause: the wordline stayed on 0.2 ns past SAE, so the low bitline fell to
about 0.1 V at tt after the latch had already decided, and the split at SAE
(343 mV at ss) was three times the 120 mV budget.
Fix: the wordline falls as SAE rises, and SAE rises 0.25 ns after WLB:
168-183 mV at ss, 1.08 V, -40 and 85 C (read_timing, schematic).

## A latch node dumped on the low bitline after every write
Cause: isolation followed WE, so when WE fell the isolation pair reconnected
sal/salb to the written low bitline, which floats until precharge; the node
sat at 0.60 V for about 1 ns (tt) and DT/DC rose to 25 mV while SAE was low.
Fix: a write flag, set by WE and reset while CLK is low, holds isolation off
until precharge. The column bench checks DOUT after every write.

## Sense control logic took 94 fJ an access
Cause: the isolation gate toggles on every access and its NOR and 2 um
inverter cost 35 fJ; the 6 um tail and its driver another 23 fJ (tt, the
column bench with each group on its own supply, schematic).
Fix: NOR PMOS 0.6, inverter 1.0/0.3, tail 3.0 um with a 2.0/0.5 driver:
24 and 12 fJ. Read access at ss went from 0.80 to 0.82 ns.

## Wordline supply: the test-mode switch needs a settling time
Cause: when TM rises with VWL at VDD and VWLM at the 0.6 V floor, VWL must
first discharge through the transmission gate; a wordline that rises too early
starts above VWLM. The least time that keeps WL within VWLM + 10 mV is 0.95 ns
at ss, 0.85 sf, 0.80 fs, 0.70 tt, 0.55 ff.
Fix: a stated rule t_tm_wl = 2 ns from any TM or VWLM change to the next WL
rise; the column bench switches exactly at that limit.

## Wordline peak check caught the turn-off kick
Cause: WLB rising couples into WL through the driver's gate-drain overlap; at
the 0.6 V floor WL kicks to about 0.73 V for a few tens of ps after WLB rises,
as the pulse ends. A window running past WLB's rise reported it as overshoot.
Fix: the pulse for wl_peak_over_mv runs from the TM or VWLM change to WLB's
rise at the bench source. The kick itself is case R3 in doc/design_review.rst.

## Write margin: the mouth of the channel taken at its far end
Cause: taking the mouth of the write channel at the largest gap moved it to
the far end of the overlap at WL = 1.2 V (519 mV instead of the neck's 479 mV).
Fix: the mouth is the first interior local maximum from the written end.

## Write margin: the sign taken from the biggest gap
Cause: a small q0 lobe in a lopsided read butterfly, or a sliver past the
written state, flipped the sign.
Fix: the inverters are told apart by their slopes at the q0 corner.

## Rawfile test passed a damaged file
Cause: the garbled-file test overwrote only the Date line, which no reader
checks.
Fix: the test overwrites the variable count and list.

## AWNM: the linear range common to all samples is narrow at fs
Cause: above the zero crossing, the write channel's neck moves to the end of
curve A (forced QB at 0 V) once WNM reaches 50-100 mV, which ends the linear
section; at fs, 1.08 V, 85 C the samples' zero crossings spread over 90 mV
(WNM sigma 38 mV at 0.62 V), against a 110 mV wide linear section. With a
10 mV WL grid only 0.60-0.61 V was common to all 100 samples.
Fix: a 5 mV WL grid; the table's fit window shrinks to the common range
(fs: WLm 0.605 V, window +-10 mV). Still narrow: cases D5 and R4 in doc/design_review.rst.

## AWNM: the forced sweep cut the write channel short
Cause: the neck of the entry above was a measurement artefact. Inverter A's
curve was forced over QB = 0..VDD only, while in the upper part of the linear
section the channel's narrowest point lies at QB < 0. The smallest gap then sat
on the end of that curve, and WNM(WL) bent upward there (tt, seed 1: the neck
inside the channel up to WL 0.83 V, WNM +100 mV, on the curve's end from
0.85 V). Every sample's linear range ended about 50 mV of WL above its zero
crossing, and the range common to 100 samples was 25-60 mV wide.
Fix: the bench forces QB from -0.35 VDD (the neck reaches QB = -0.31 V at ss),
and the WNM measure flags a minimum on a curve's end, which the linear range
never includes. The range now ends where the slope falls as the access device
leaves saturation, 40-160 mV of WL higher, and the common range is 75-205 mV
wide (schematic, cell_margin with 100 samples at each corner, seeds
20001-20100). Because the range reaches 1.03 V at ss, the WL grid runs to
VDD + 0.10 V.

## Write: the high bitline kicked 0.24 V above VDD
Cause: with precharge off, the high bitline of a write floats; the column
select's gate overlap (8 um) kicked it from VDD to VDD + 0.24 V at tt as WE
rose, and the NMOS select cannot pass it back to the driver's holder. The
cell's node and the wordline followed (WL 10 mV above VWLM = VDD in the test
mode, found by the wl_peak_over_mv figure of the column bench).
Fix: a cross-coupled PMOS keeper pair (0.5/0.13) in the sense core clamps the
high bitline to VDD. It acted only once the low side had fallen, and the kick
came back at ff (R14, below); a pass pair gated by cselb replaced it.

## DOUT latch: 18 fJ an access for one bit
Cause: 3 um set and reset stacks fought 1.0 um keepers, and a dummy inverter
on q doubled the output stage's switching while DOUT toggled on every read of
the pattern (tt, the column bench with the latch on its own supply, schematic).
Fix: 2 um stacks, 0.6 um keeper PMOS, no dummy inverter: 12 fJ, and read
access at ss 0.81 ns.

## Sense core layout: first DRC run
Cause: the gate bars of single-finger devices were under the Metal1 minimum
area (M1.d), the tap contacts were spread to the very ends of the tap's Activ
(Cnt.c), and the strap vias were 0.06 um apart (V1.b).
Fix: gate bars at least 0.4 um long, the tap contacts counted inside the
Activ's enclosure, and two strap vias 0.41 um apart.

## Sense core layout: latch nodes 1.4% apart
Cause: the first cut joined the left and right halves of sal and salb with
two full-width link tracks stacked above the latch row. The upper one (salb)
sat next to the VSS rail and the lower one (sal) nearer the tail track, so
Magic extracted 16.23 fF on sal against 16.46 fF on salb.
Fix: the halves meet in two crossovers on the axis, one above the devices and
one below, where sal jumps once and salb once. The same extraction gave
0.07%; the final layout measures about 1% (latch_caps).

## Sense core layout: Metal3 notch and area at the crossover
Cause: the jumper's two 0.29 um pads joined by a 0.2 um line left a 0.06 um
notch (M3.b), and the lone pad on the other side was under the Metal3 minimum
area (M3.d). Later the BL column at 0.4 um from the sal column broke M3.b.
Fix: one 0.4 um wide Metal3 bar between the jumper's vias, 0.4 um pads, and
the bitline columns moved out to +-3.2 um.

## Sense core layout: wiring pushed the access energy over 0.25 pJ
Cause: the first layout spread the control gates over two full rows and
brought iso, csel and ten down at the block's edges. Its 118 fF of extracted
wiring raised the column's energy per access to 0.289 pJ at tt (column bench,
extracted core), against 0.185 pJ with the core's wiring capacitors removed
from the same netlist. iso and isob, which switch on every access, were the
costliest: removing their 12 fF of wiring alone saved 23 fJ.
Fix, in part: iso on the axis (its crossovers jump on Metal4), the control
gates as PMOS-over-NMOS pairs on shared gate bars with their tracks between
the two rows, the output inverters moved into that block, and compact rows.
The column bench then gave the figure in the README; the row is still missed
and listed in signoff/pending.

## Control pairs: CLK shorted to WE
Cause: in the one pair whose PMOS and NMOS have different gates (wfr on CLK,
wfs on WE), the PMOS fingers' poly was drawn down to the NMOS gate bar.
Fix: the PMOS poly stops at its own bar; LVS caught the short.

## Control pairs: Metal1 slivers on narrow PMOS strips
Cause: the strip extension of a 0.15 um PMOS started at the top of its Activ
box, 0.02 um above the device cell's own strip, leaving a gap and a sliver
(M1.b, M1.d).
Fix: every extension starts from the far end of the device cell's strip.

## Wordline kick at the end of every pulse
Cause: the single-inverter driver took WLB straight from the controller. As
WLB rose, the channel charge of the 0.5/0.30 PMOS was pushed into the 2-3 fF
wordline before the 0.15 um NMOS conducted: WL reached VWLM + 0.13 V at the
0.6 V floor and 1.38 V at VDD (tt) for tens of ps. A wider NMOS made it worse
(1 um: 189 mV over VDD), and two inverters in front of the same stage only
slowed the edge (136 mV).
Fix: the driver sequences its own turn-off. sel (WLB inverted) falls first and
pulls WL down through xmt and a small PMOS xmq, the pull-down turns on next,
and the pull-up PMOS turns off last (column bench, schematic: 2.7-5.3 mV over
VWLM at the 0.45 V floor, 2.3-2.9 mV over VDD, over the five corners).

## Wordline kick through the input stage
Cause: with xmt on sel, the input inverter's PMOS channel coupled WLB's fast
rise into sel (a bump of about 0.15 V) and sel reached WL through xmt's channel
while the row sat at a low VWLM: 13 mV over VWLM at ss with a 0.3/0.30 PMOS,
9 mV with 0.15/0.20.
Fix: a minimum input inverter (0.15/0.13 both), 5 mV at ss.

## Wordline kick at mid-range VWLM
Cause: with the pull-down and the pull-up on one gate node, the dip that sel
made was already restored by the PMOS at VWLM 0.65-0.75 V (ss) when that node
rose, and the PMOS shed its charge before the NMOS conducted: 12-14 mV over
VWLM, found by the write-trip bench at ss.
Fix: a separate, faster gate for the pull-down (3.6-5.1 mV over 0.45-0.76 V at
ss, scratch transients of the column at 5 ps).

## Underdrive floor at 0.45 V: the driver PMOS is off at ss, -40 C
Cause: at VWL = VWLM the driver PMOS has Vsg = VWLM; at 0.5 V, ss, -40 C a
0.5/0.30 device carries about 0.24 uA, and WL reached only 0.2 V by the end
of the pulse.
Fix: an NMOS pull-up xmt (0.3/0.13, gate at VDD while selected, Vgs about
0.6 V) beside the PMOS, and a transmission-gate NMOS of 2/0.30 in the supply,
which at L 0.30 carries four times the current of L 0.13 near threshold. WL
is within 0.6 mV of VWLM at mid-pulse at the floor (ss, column bench).

## Column bench: the 50 ps step overshoots the wordline's edges
Cause: the driver delays WL's edges about 0.15 ns after WLB's breakpoints, by
when ngspice's step has grown to 50 ps; the solution then overshot the 80 ps
rise by up to 6 mV (9.7 mV over VDD at tt against 3.4 mV at a 1 ps step).
Fix: a dummy PWL source puts a breakpoint every 10 ps on the edges of the
pulses that the wordline rows judge.

## Write-trip bench: DC sweeps through the whole column
Cause: the nominal cell's forced sweeps share the deck with the column, so each
of the 42 000 DC points solved the column as well: 215 s at tt.
Fix: the sweeps run 60 mV either side of the cell's free-sweep trip (6 000
points, about 40 s).

## Write-trip bench: the free sweep started on the metastable point
Cause: at ff the DC solver put the cell at its metastable point for the first
wordlines despite the nodeset, so Q never crossed VDD/2 from above.
Fix: the metastable branch ends at the same wordline as the Q = 1 branch, so
the bench takes the first drop of Q below VDD/10.

## Offset mean +5.7 mV at ss on the extracted core: the DOUT read came too early
Cause: sa_offset read DOUT 1.3 ns after SAE rose. With the drawn core's wiring
(about 12 fF on each of sal and salb, 4.5 fF between them) the latch at ss,
1.08 V, -40 C sinks both nodes to about 0.45 V and then separates them slowly:
45 mV apart 0.8 ns after SAE for a 1 mV input. A decision that late had not
reached DOUT, which kept its previous bit, so the search found +5.5 mV with
DOUT starting low and -8.9 mV with DOUT starting high (nominal extracted core,
ss); without the DOUT latch it found +0.5 mV.
Fix: the bench reads DOUT at the end of SAE's high time in the cycle (4.5 ns),
as the column does: +0.16 mV at ss from either start. A 20 ps step limit
keeps the longer run at 7.6 s; the tt samples are unchanged to the last digit.

## write_bl read 1174 mV at ss: its window opened before the wordline rose
Cause: the row judged the low bitline from WLB's fall. At ss, -40 C the column
select (AND of WE and iso, four gates) rises 0.4 ns after WE with the drawn
core's 8.6 fF on csel, so the bitline starts falling at WLB's fall and is down
0.15 ns before WL rises. The window saw the bitline still at VDD.
Fix: the window opens when the written row's WL passes 10% of VDD, which is
what the row means (the low bitline while a wordline writes); a late select
still shows there as a high bitline.

## Split 48 mV at ss with the extracted core and the new wordline driver
Cause: the one SAE delay (0.25 ns from WLB) was chosen on the schematic core
with the earlier two-inverter driver. The new driver's three stages put WL's
50% point 0.28 ns after WLB at ss, leaving 0.11 ns of development.
Fix: SAE 0.40 ns after WLB: 151 mV at ss 85 C and 156 mV at -40 C (budget
120 mV), access 1.03 ns.

## Model: the pull-up width's one-sided slopes disagree
Cause: WNM at WLm is not monotonic in the pull-up's width near the drawn
0.15 um. In the kit's sg13_lv_pmos it peaks at about 0.154 um (tt, 1.2 V:
49.5 mV at 0.150 um, 49.9 mV at 0.154 um, 48.8 mV at 0.160 um), so a 4 nm step
up gives +0.44 mV and a step down -1.72 mV, and the model refused the figure.
Fix: an uneven pair whose larger slope, with every other such pair's, adds
under 1% to the figure's variance is taken at its larger slope instead of
being refused (yansa.model.NOISE_SHARE). The pull-up width adds about 0.2%
to the AWNM variance at tt.

## A pull-up ten times too wide passed the model's write row
Cause: the model carried WNM(WLm) to VDD on the corner's table line. A cell
with one pull-up typed 1.5 um has WNM(WLm) = -238 mV at sf and only 13 mV of
WNM at VDD, but on the table's alpha (2.24) it still read an AWNM of 300 mV,
mean/sigma 17. Its own slope over the fit window is 1.08.
Fix: the model bench measures the nominal cell's own slope over the fit
window. Once it differs from the table's by more than 10% (the table's
samples spread by 1.3-2.9%) the cell is not the one the table was made for,
and the bench reports its macro write yield as failed (planted fault
pullup_width_typo). A first fix that carried WNM(WLm) on the cell's own slope
read 21 mV at sf, but at tt the slipped cell's sensitivities were refused as
nonlinear (xmd1.delvto, 13% apart), and a bench that stops is no catch.

## Energy 12% under the limit, not 15%, with the drawn core
Cause: with the extracted core the column drew 0.238 pJ an access at tt. Split
by the supply current of each PMOS that drives a net (column bench at tt, a
copy of its deck with a zero-volt source per net): the bitlines 55 fJ (about
half of it the latch node restored through the bitline after each read), the
column select gate 25, the isolation gate and its NOR 35, the write flag 14,
the tail enable 19, the write driver 36, the DOUT latch 12, the wordline 12.
Fix: the write flag is gone: the isolation NOR's pull-up takes CLK in place of
the flag, so isob, once pulled low by SAE or WE, stays low (a 0.15/0.3 keeper)
until precharge; the keeper's pull-down is cut while CLK is low. A first
keeper without that cut fought the reset for half a nanosecond and raised the
energy to 0.247 pJ. The tail went from 3.0 to 2.0 um (driver 1.4 um), the
output inverters to 0.3/1.0, the DOUT latch's stacks to 1.0 um with 0.3 um
keeper PMOS, the select inverter's NMOS to 0.5 um and its NAND to 1.0 um. The control row moved between the select and
isolation rows, so csel, iso and ten are short (7.0, 6.2 and 5.2 fF of wiring,
from 8.6, 7.0 and 8.0). Together: 0.207 pJ at tt.
An isolation pair of 0.6 um saved about 1 fJ more, but sal followed BL more
slowly: at ss, 85 C the latch kept about 10 mV less of the split when the
isolation turned off (read by eye from `make read-plot` made with each), so
the pair stays 1.0 um.
A latch pair of 3.0/0.3 in 0.75 um instances would have saved another 2 fJ,
but the drawn core's offset sigma at tt went from 5.4 to 7.3 mV (40 samples),
over the 7 mV budget; the pair stays 4.0/0.3 (5.78 mV at tt over 200
samples, `signoff sim signoff/yansa_sense.toml sa_offset --corner tt
--samples 200`).

## Sense core layout: full-width shields loaded the latch more than the coupling they removed
Extraction only, no simulation. The first shielded core put a grounded Metal2
track between every pair of sal and salb levels, in the latch and both output
rows, and a grounded Metal3 column between each pair of sal and salb columns.
sal-salb fell from 4.64 to 1.98 fF, but each node's capacitance to everything
else rose from 7.3 to 13.8 fF. The differential load a node sees is that plus
twice the coupling: 17.8 fF, above the 16.6 fF of the unshielded core. Most of
the 1.98 fF sat in the two sal/salb crossovers under the output inverters
(about 0.4 fF each). We removed the crossovers and their shield levels, and
each net now joins its halves once, in Metal4 over a supply rail: 1.32 fF,
11.2 fF to the rest. A grounded Metal3 column on the axis above the iso
column, the isolation row reordered so that no sal drain faces a salb drain
or lies under the inner salb column, and a grounded Metal1 strip between the
latch's facing drains brought the coupling to 0.91 fF with 11.8 fF to the
rest (differential load 13.6 fF).

## Sense core layout: moving the outer latch columns beyond the pair raised the coupling
Extraction only. With the outer sal and salb columns at 5.3 um, outside the
latch pair, no salb track passes under the sal column, but every sal track
gets longer and runs past more of salb: 1.39 fF against 1.32 fF, and the ten
column came within 0.7 um of the salb column (0.17 fF more on salb than on
sal). Inner columns in Metal4 under Metal3 links did worse still (1.68 fF).
Magic's sidewall coupling reaches several microns on one layer (0.013 fF/um
between Metal3 lines 3 um apart, in a two-wire test layout), and only a
conductor between two edges stops it, so distance alone helps less than a
grounded line between.

## Sense core layout: the precharge row's tracks leaned the read by 7 mV
The precharge row ran its gate tracks CLK, BLB, BL, so BLB took 0.79 fF from
CLK and BL 0.28 fF; the control row's inputs passed BL and BLB at different
distances (SAE 0.17 against 0.03 fF, isob 0.19 against 0, tenb 0 against
0.29). read_timing at ss read 0 with 171.6 mV of split and 1 with 157.2 mV,
a lean of 7.2 mV (6.99 mV at 85 C). The keeper gates' tracks swapped levels
on the axis with a free level between them and CLK (the keepers have since
given way to the pass pair, whose one gate net, cselb, spans the axis on its
own level), the precharge and select rows mirror their tracks' spans, and
grounded Metal3 columns flank BL and BLB through the control row. The largest difference of a clocked net's coupling
to BL and BLB is now 0.05 fF (ten), and the lean under 1 mV at ss (the
datasheet's read table).

## Write: both bitlines kicked up to 0.26 V over VDD (R14)
Cause: from precharge-off until the select pulls one of them low, both
bitlines of a write float, and four edges land on them. Measured at ff on
the column bench's first writes with the core's nodes saved (extracted core):
precharge turning off lifts BL by 34 mV and BLB by 43 mV, the isolation pair
turning off adds about 30 mV, and the select's 8 um gate adds 113 mV on the
high side, where its NMOS never conducts, and 30-50 mV on the low side
before it does. When D has changed, the released write line rises after
precharge is off (the 1.5/0.30 holder brought it to 90% 0.5 ns after D at ff
and 0.94 ns at ss) and adds 56 mV through the 2.3 fF of core wiring between
BLB and WBLB. The keeper
acts only once the low side has fallen. Worst write 258 mV at ff, 239 mV at
tt.
Fix: the write driver releases its line before precharge turns off (2.0/0.13
holders, a 2.0 um dp pull-down, x1's PMOS at L 0.13), at the same energy:
195 mV at ff, 194 mV at tt, 208 mV at ss. Within the keepers' tracks, 2 um
keepers with a 1 um select inverter gave 164 mV at ff, and 4 um keepers with
0.4 um gave 142 mV while the low bitline rose to 15.2 mV. So the keepers gave
way to a PMOS pass pair in the precharge row (BL to WBL, BLB to WBLB, gate
cselb), which conducts from cselb's fall, before csel rises. With a 1.0 um
pair and the 3.0 um select inverter PMOS the peak was 108 mV at tt and 110 mV
at ff: csel's fast edge still kicked the high side through the pair. A
1.5/0.13 pair with a 1.75 um select PMOS gives 77 mV at tt and ff, 81 mV at
ss, 70 at sf, 73 at fs and 80 mV at ff, 1.32 V, -40 C, no device past the
kit's limits, and 0.2107 pJ at tt (column bench, core extracted, `signoff
sim signoff/yansa.toml column`, 2026-12-24). A 1.5 um select PMOS was too
slow at ss (the low bitline 12 mV up as the wordline rose), and a 2/0.13 pair
with a 2 um PMOS passed the 0.2125 pJ energy row by 0.2 fJ.

## Column bench: safe-operating-area lines from Newton steps
Cause: with SWSOA=1 the kit's models print a line at every evaluation over a
limit, Newton steps included. At the column's 50 ps step the DT and DC
inverter PMOS reported Vds of 1.9 V on read edges at ff, while DT and DC
stayed between -16 mV and VDD + 20 mV at every accepted point; at a 5 ps step
the lines were gone.
Fix: the column's step is held to 20 ps (5.5 min at ff against 3.4 min), and
the post script counts only the transient and only the column's own devices.

## Underdrive supply gates kicked past the rails as VWLM steps
Cause: the column bench steps VWLM between the 0.45 V floor and VDD in 50 ps
through 50 ohm, and the transmission gate's 8 um PMOS and 2 um NMOS couple the
step into their own gates: at ff tgn reaches 1.70 V and tgp -0.43 V, and ten
supply devices pass 1.6 V (one at tt, eleven at ff, 1.32 V, -40 C, none at
ss, sf and fs), found by the column's soa_excursions.
Fix: VWLM slews over at least 1 ns (the bench, and a rule in the datasheet),
which left one device over at tt and three at ff: tmb overshot to 1.56 V as
TM rose and tgp to 1.55 V as the header lifted VWL through the 8 um PMOS
(ff, accepted points). The three PMOS that hold those nodes in standby went
from L 0.30 to 0.13 (xi4p also to 1.0 um), at no standby cost since they are
on: none left at tt and ff, three at ff, 1.32 V, -40 C, where the middle
nodes of the NMOS stacks under tmb, ad and tgp were kicked 0.3 V under VSS as
their gates fell. Those three inverters now pull down through one NMOS: none
left at the five corners or at ff, 1.32 V, -40 C (the column runs of the R14
note above). The crossings then found the NOR a = NOR(TM, tgn) with the same
stack: 1.71 V on its upper device at ss, 1.32 V, -40 C, at an accepted point
(saved nodes). It now pulls down through one 0.15 um NMOS, the drive of the
stack. A 0.3 um single NMOS made write_trip's DC operating point fail at
that crossing (gmin and source stepping), and the fallback left its free
cell at Q = 0; the deck now sets a start for the supply loop (.nodeset).

## Self-timed read: the replica's split far above its budget
Cause: the first replica (eight cells, an inverter-like NAND detector with a
1 um PMOS, and its enable and kill buffers on one node) gave 295 mV at
SAEC at ss, 1.08 V, 85 C and 335 mV at tt, against about 150 mV meant. RBL
fell four times faster than BL, but the detector only switched once RBL
was near 0.3 V, and the path from the detector to SAEC took 170 ps, in
which BL kept falling at 0.7 mV/ps (read_self, scratch runs with the nodes
saved).
Fix: sixteen replica cells in eight rows, a 3 um detector PMOS against a
0.3 um NMOS stack, the detector's output driving one gate, and the kill
buffer moved off the enable's path: 162 mV at ss, 85 C and 196 mV at ff,
1.32 V, -40 C.

## Self-timed read: the NOR wordline driver slowed the bench-timed read
Cause: the KILL input made the driver's input a NOR. With the WLB PMOS at
0.15 um under a 0.6 um KILL PMOS, WL rose later and the bench-timed split at
ss, 85 C fell from 164 to 133 mV (read_timing, core extracted).
Fix: 0.3 um WLB PMOS and 1.0 um KILL PMOS: 159 mV.

## CI over its 30 minutes with the self-timed read
Cause: the replica doubled the devices of every deck that holds the column
(588 transistors a column, 183 of them the replica's: rows, cells, loads),
and the new self-timed benches added 55 runs; matrix load (the device
models) is 85-90% of every run. CI after the replica was built took 2217 s
on a clean clone; on an idle machine here, the spec check alone took 2030 s.
The read decks (read_timing, read_self, read_trim, replica_mc) were slower
than they needed to be: `tran 5p` holds the step to 5 ps over the whole 12
to 22 ns, 4456 time points at tt where the truncation error asked for about
1350. And the four model runs of macro_write_yield, the last row of the
configuration, started last and ran alone at the end.
Fix: the read decks hold their step to 20 ps (the split at SAE moved by
under 1% at tt, 385.2 to 381.8 mV bench-timed and 181.0 to 180.3 mV
self-timed, at 40% of the time; signoff sim at tt in scratch clones, core
extracted); the replica's eight rows are written as two groups of four, each
one driver with its devices multiplied (yansa_wl_driver's mult=4) on one
wordline node with eight multiplied cells, and its sixteen loads as one
device of m=16 (the kit scales mismatch with m), 115 transistors fewer a
column; and the rows of the longest runs (the model at
every corner, write_trip, column_self) stand first in the configuration, so
signoff starts them early. Tried and left: the column at a 30 ps step (15%
faster and every figure within 1.5 mV, but in the CI run with the grouped
replica one Newton step put a core device at 1.605 V at ff), the column at
a 50 ps step with
10 ps breakpoints on the sense edges (the DT/DC Newton steps still passed
1.6 V unless both edges were covered, and then it was no faster), the
self-timed column at 100 and 200 ps (no faster: the truncation error sets
its step), ngspice's instance multiplier m=4 on the replica's drivers (it
refuses it on a subcircuit that the cell netlist defines twice, as
signoff's netlist does for yansa_wl_driver; hence the parameter mult), KLU (no faster: the
factor is 5% of a run), and setting the model's split with alter in place
of a reset (the same offsets, no faster).

## Self-timed read: a replica row's wordline named like the RWLB pin
Cause: the second replica row's wordline was the node rwlb inside
yansa_replica, whose port is RWLB; ngspice folds case, so the row's driver
drove its own input pin and the row's access gate sat on RWLB (high while
idle). RBL idled at 0.52 V and the detector fired as CLK rose, before any
wordline (read_self at tt: every wordline measure found nothing).
Fix: the row's node renamed; the replica now has one row, rwl.

## Self-timed read: 0.40 pJ an access against the 0.25 pJ energy row (R26)
Cause: the replica's energy is the charge of every node it switches, and
the first redesigns kept too many of them. A smaller replica (three cells,
two rows, RBL scaled down, an enable NAND, KILL and SAEC each from an
inverter of the detector) still took 137 fJ a read at tt and put
column_self at 0.302 pJ; every node in a read costs about 1.4 fJ a fF, and
the enable gates also switched in every write (about 33 fJ a write). The
detector's slow stages made the split at tt 380-490 mV, so the bitlines
also swung further than bench-timed.
Fix, step by step (signoff sim column_self and read_self at tt in scratch
copies, core extracted): one replica row of two cells, its driver's supply
and kill taken from nodes that switch anyway (sr and KILL itself), so a
write switches only sr; pull-down and trim gates static (STE and TRIM
through thick-oxide gates); the detector an inverter of RBL that drives
the array's KILL directly, with SAEC two small inversions behind it; the
SAE pin's transmission gate and the DOUT latch's SAE devices halved
(SAEC's load). Wider KILL and SAEC drivers were tried and cost more than
the bitline charge they saved (the detector's stack at 1.4 um: 0.2494 pJ;
at 0.7 um: 0.2474 pJ; at 0.5 um: 0.2475 pJ with 464 mV of split at tt).
With the 1.0 um stack: 0.245 pJ.

## Self-timed read: one KILL header for sixteen rows held the wordline 190 ps (R26)
Cause: the array drivers' NOR took its pull-up supply SK from one shared
header. When KILL rose, the read row's sel could fall only by draining SK's
column-high track through its 0.15 um KILL NMOS, and WL fell 190 ps after
KILL at tt (read_self, scratch copy): the bitline kept discharging.
Fix: one supply node for each group of four rows (SK0-SK3), each on a
quarter of the track: WL falls about 150 ps after KILL, the driver's own
fall.

## Self-timed read: the KILL headers' gates against the bench-timed split
Cause: a header in series with the rows' WLB PMOS slows WLB to WL, and in
the bench-timed mode SAE comes a fixed 0.40 ns after WLB: with 0.15 um
headers the bench-timed split at ss, 85 C fell from 157 to 82 mV, with
0.4 um to 111 mV (limit 120). But every um of KILL header is KILL's charge
in every self-timed read: 1.0 um headers gave 132-139 mV and put energy_self
at 0.2536 pJ (read_timing, column_self in scratch copies). A 0.45/0.2 WLB
PMOS (drive of a 0.3 um device, leakage of a 0.15 um one) coupled WLB's
edge into WL, 12.9 mV over VWLM at ss against 10.
Fix: two headers a group: 0.3 um gated by KILL, alone in the self-timed
mode, and 1.0 um gated by STE, on only in the bench-timed mode; the WLB
PMOS stays 0.15/0.13. Bench-timed split 134-141 mV at ss, energy 0.211 pJ,
energy_self 0.245 pJ.

## Self-timed read: a write gate in the replica row's input lagged RWL by 115 ps
Cause: to stop the replica in writes (R29), RWLB first went through
OR(RWLB, WE, STE low), two gates in front of the row's driver; RWL lagged
WL by 104-115 ps at tt and 200 ps at ss, 85 C, and the split grew by that
much slope.
Fix: the row takes RWLB as an array row takes WLB; its NOR's supply is
sr = NOR(KILL, WE, STE low), so it cannot raise sel in a write. RWL lags WL
by 36 ps at tt.

## Idle leakage: the NOR drivers' 0.3 um WLB PMOS added 14 nA (R31)
Cause: with a 1.0 um KILL header in every row, the row drivers' WLB PMOS
went from 0.15 to 0.3 um to keep WLB to WL fast; sixteen of them, off in
idle, leak 14 nA more at ff, 1.32 V, 85 C (the column without its replica:
190.8 nA against 176.6 nA before the NOR; leakage bench in a scratch copy
with the replica cut out).
Fix: 0.15 um again, its speed in the bench-timed mode from the STE headers;
the idle column with its replica takes 184.1 nA, the replica's own supply
7.2 nA of it.

## Self-timed read: a PMOS with its body on VSS
Cause: the reset PMOS that pulls KILL down while CLK is low was first
written with its body on VSS; its junctions forward-biased and column_self
read 0.408 pJ an access (scratch copy).
Fix: its body on VDDR, as every PMOS of the replica.

## Self-timed read: the split spreads 164 mV over the eleven points (R32)
Cause: the replica that fits the energy row (one row of two cells, a 4 fF
RBL, a 1.0 um detector) trips within tens of ps of RWL, so most of the split
is gathered over fixed delays (RWL's lag, the detector, KILL, the array
driver's fall) at a bitline slope that varies about 2.5 times over the
points; the split runs from 271 mV (sf, 1.08 V, -40 C) to 435 mV (fs,
1.32 V, -40 C) in `make crossings` of 2026-12-25, against 146-218 mV for the
first replica.
Fix: none yet; every point holds the 120 mV budget, and the spread stands
in signoff/pending. Less fixed delay needs faster detector and KILL drivers
or more replica cells on a larger RBL, both charge that the 0.25 pJ row
does not leave.

## Bit cell layout: contact and gate rules on a dense cell
Cause: the first drawing of yansa_bitcell (layout/yansa_bitcell.py, checked
with `signoff run` on a scratch configuration of the cell) broke a run of
front-end rules. Contacts on the 0.28 um access strip need 0.07 um of Activ
around them (Cnt.c); the pull-down drain ended 0.07 um past its gate
(Act.c asks 0.23 um); the 0.20 um PMOS gate narrowed 0.05 um past its Activ
(Gat.c asks the 0.18 um endcap over the whole gate length); poly and
Metal1 pieces overlapping by 0.01 um left diagonal necks (Gat.a, M1.a); the
N+ to P+ spacing was first taken to the PMOS strip, not its contact pads
(NW.c, NW.d); minimum taps and landing pads fell under the area rules
(Act.d, pSD.k, M1.d) and via endcaps (M1.c1, V1.c1).
Fix: the strip widened to 0.30 um at each contact, the drain to 0.23 um,
the PMOS gate full length 0.18 um past its Activ (the cell went from 1.49
to 1.51 um tall), longer overlaps, the PMOS 0.075 um further out, longer
taps and tall Metal1 landing strips.

## Bit cell layout: VSS in two pieces, vias and rails at the edges
Cause: LVS found the right VSS rail as a net of its own, since the two
Metal2 VSS rails met nowhere inside the cell. In the mirrored tiles, vias
0.075 um from the edge sat 0.15 um from their images (V1.b, V2.b ask
0.22 um), and two x-mirrored VSS rails merge into a 0.62 um line, which must
keep 0.24 um to BLB (M2.e), not 0.21 um.
Fix: a Metal3 VSS rail along the bottom edge joins the two; vias 0.205 um
in from the edges; the cell 0.03 um wider.

## Bit cell layout: the bitline pair 3% apart
Cause: the side margins left BL 0.21 fF and BLB 0.32 fF of coupling to VSS
in the cell, and BL also couples to the substrate tap's Metal1 in the top
left corner (about 16 aF a cell), which BLB has no counterpart of; the
first array extracted BL at 12.05 fF and BLB at 11.69 fF. Widening the
whole right VSS rail by 15 nm balanced the array but broke M2.e in the
x-mirrored tiles.
Fix: the left VSS rail at 0.24 um from BL as the right is from BLB, and a
0.03 um tab, 0.66 um long, on the right VSS rail opposite the tap: the pair
extracts 12.05 and 12.03 fF (0.19%, signoff/yansa_array.toml).

## Array picture showed one cell
Cause: the --image step of layout/yansa_bitcell.py chose the cell by its
index in the layout being written, but the view loads the GDS afresh, where
the indices differ.
Fix: the cells are chosen by name.

## sa_noise: the latch measured floating
Cause: with CLK high the isolation control's keeper holds iso either way,
and the noise bench's operating point settled with iso at VDD at tt, ff, sf
and fs, so the isolation pair was off and sal and salb floated. Their noise
fell below the 100 MHz lower limit, the backed-out latch node capacitance
read 976-1504 fF and the noise 0.077-0.13 mV. Only ss settled with iso low
(20.1 fF, 0.74 mV). Runs: `signoff sim signoff/yansa.toml sa_noise` at each
corner, sense core extracted, 2026-12-25.
Fix: the deck's `.nodeset` seeds iso low and isob high, the state that
precharge leaves. Rows `sa_noise_iso_on` and `sa_noise_csal` hold that
state and a 10-50 fF latch node at every corner. Same runs after the fix:
20.1-20.5 fF and 0.74-0.93 mV, worst at fs.
