# Yansa datasheet: 16-row SRAM column slice, IHP SG13G2

Yansa is one column of an embedded SRAM on IHP SG13G2, built from the kit's
sg13_lv devices. It holds sixteen 6T cells on a bitline pair, with a
precharge and equalise trio, an NMOS write driver behind a column select, a
cross-coupled latch sense amplifier with an NMOS tail and PMOS isolation, a
DOUT latch, and an inverter wordline driver per row. The wordline drivers run
from VWL, which a test pin (TM) switches from VDD to an underdrive rail
(VWLM). With it a tester can find each cell's write trip on silicon, which is
how the main figure, write yield at 1.08 V as the mean/sigma of the
accelerated write noise margin (AWNM), is measured.

The slice contains no logic. Every pulse (CLK, SAE, WE, D, TM, the sixteen
WLB) comes from outside, from the benches here and from the macro's control
in a product, so the logic checks and the place-and-route flow of the
sign-off do not apply to it.

## Block diagram

```
 TM, VWLM --> yansa_wl_supply --> VWL --+          (TM high: VWL = VWLM >= 0.45 V)
 WLB<15:0> -> yansa_wl_driver x16 ------+--> WL<i>
                                            |
   yansa_bitcell x16 == BL / BLB == yansa_sense -- DT/DC --> yansa_dout_latch --> DOUT
                           ^        precharge trio (CLK), bitline keeper,
 D --> yansa_write_driver - WBL/WBLB column select (WE), isolation held from SAE
                                    or WE to precharge, latch with gated tail (SAE)
```

The sense core (yansa_sense) is drawn from the kit's device cells, 26.4 by
31.6 um, DRC clean and LVS matched; every result below that involves it uses
its extraction.

![Sense core layout](yansa_sense_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, nominal 1.20 V |
| VWLM | supply | wordline underdrive rail in the test mode, 0.45 V to VDD; tie to VDD in normal use |
| TM | input | test mode: high runs the wordlines from VWLM |
| CLK | input | low precharges and equalises the bitlines and ends the latch's isolation |
| WE | input | write enable: column select and isolation |
| D | input | write data (D = 0 pulls BL low) |
| SAE | input | sense enable: isolates the latch and fires its tail |
| WLB0..WLB15 | input | row select, active low, one at a time |
| DOUT | output | read data, held until the next read decides |

The inputs are gates of the slice's own devices. Over the pattern the bench
buffers deliver 0.045 pJ an access into them at tt (input_energy_pj, CI run),
apart from the slice's own 0.207 pJ.

## Cycle

A cycle is 10 ns. Times are from the cycle start T at the bench sources,
which drive the pins through kit buffers.

| Event | Write | Read |
|---|---|---|
| CLK rises (precharge off) | T + 0.2 ns | T + 0.2 ns |
| D valid | T | - |
| WE high | T + 0.5 to T + 4.6 ns | low |
| WLB low | T + 1.0 to T + 3.8 ns | from T + 0.8 ns until SAE rises |
| SAE rises | low | T + 1.2 ns, 0.40 ns after WLB falls |
| CLK falls, SAE falls | T + 5.7 ns | T + 5.7 ns |

The sense-enable delay is one number, 0.40 ns after WLB falls, at every
corner; the wordline falls as SAE rises. WE must fall at least 0.3 ns before
CLK, to avoid a fight between precharge and the write path. In the test
mode, TM and VWLM change only while every wordline is low, at least 2 ns
(t_tm_wl) before the next wordline rises.

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VWLM | 0.45 V to VDD, never above VDD |
| Corners judged | tt 1.20 V 27 C; ss 1.08 V -40 C (read timing also 85 C); ff 1.32 V 85 C; sf 1.08 V -40 C; fs 1.08 V 85 C |

## Results by corner

From the CI run of 2026-12-23 (`signoff run signoff/yansa.toml` on a clean
clone, its spec/values.csv). Cell margins come from 100 mismatch samples of
the schematic cell; offset from 40 samples of the extracted sense core; the
column benches run the extracted sense core with the other cells as
schematics.

| Figure | Limit | tt | ss | ff | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| AWNM mean (mV) | - | 991 | 633 | 1340 | 651 | 971 | cell, schematic |
| AWNM mean/sigma | >= 6.0 | 25.2 | 17.0 | 32.7 | 16.6 | 25.3 | cell, schematic |
| Read SNM mean/sigma, smaller lobe | >= 5.0 | 22.4 | 24.2 | 17.2 | 24.1 | 17.1 | cell, schematic |
| Offset sigma (mV) | <= 10 | 6.42 | 6.15 | 6.69 | 6.22 | 6.35 | core extracted |
| Offset mean (mV) | +-2 | -0.30 | -0.50 | -0.13 | -0.45 | -0.39 | core extracted |
| Wrong bits over the pattern | 0 | 0 | 0 | 0 | 0 | 0 | core extracted |
| Low bitline while writing (mV) | <= 10 | 9.7 | 7.1 | **13.5** | 8.2 | 8.6 | core extracted |
| Highest bitline in a write (V) | <= 1.6 | 1.44 | 1.30 | 1.58 | 1.31 | 1.29 | core extracted |
| WL rise 10-90% (ps) | <= 150 | 88 | 113 | 70 | 90 | 120 | core extracted |

| Figure | Limit | ss, -40 C | ss, 85 C |
|---|---|---|---|
| Bitline split at SAE | >= 60 mV (budget 120 mV) | 157 mV | 152 mV |
| Read access, WL 50% to DOUT 50% | <= 3 ns | 1.18 ns | 1.17 ns |

Energy per access at tt, averaged over the pattern, is 0.207 pJ against
0.25 pJ (core extracted), 17.2% under the limit (the design aims at 15%).
The 40 offset samples of CI give 6.2-6.7 mV; 200 samples at tt give 5.78 mV
(`signoff sim signoff/yansa_sense.toml sa_offset --corner tt --samples 200`),
and the error model 5.4-5.6 mV: the 40-sample draw lies high.
The AWNM sigma at tt is 39.4 mV (100 samples). Conventional WNM at WL = VDD
has a mean of 406 to 483 mV and a sigma of 9 to 11 mV over the corners: its
small sigma comes from the linear access region that AWNM avoids.

A read of a 0 at the slowest read corner, with the extracted core (made by
`make read-plot`, tools/plot_read.py): BL develops 150 mV by the time SAE
rises, the isolation pair lifts sal and salb as it turns off, and the latch
resolves within 0.3 ns.

![Read at ss, 85 C](read_ss.png)

## Yield from the error model

The error model (yansa/model.py, run by the model bench at every corner)
takes the nominal cell and the sense core, moves each device's mismatch
parameters (delvto, factuo, w and l, with the kit's sigmas) by one sigma
either way, and treats each figure as a Gaussian with sigma = sqrt(sum of
the squared slopes). Each read SNM lobe is its own Gaussian, and a figure
whose two one-sided slopes differ by more than 10% is refused. The figures
below are from `signoff sim signoff/yansa.toml model` at each corner
(2026-12-23), model figures on the schematic cell and the extracted core.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| AWNM mean (mV) | 989 | 630 | 1337 | 647 | 969 |
| AWNM sigma (mV) | 42.3 | 39.6 | 43.7 | 41.7 | 41.2 |
| AWNM mean/sigma | 23.4 | 15.9 | 30.6 | 15.5 | 23.5 |
| Offset sigma (mV) | 5.51 | 5.41 | 5.64 | 5.41 | 5.51 |
| 16 kbit macro write failure (ppm), row at most 32.3 | 7e-111 | 9e-47 | 7e-195 | 3e-44 | 4e-112 |
| 16 kbit macro yield | 1 | 1 | 1 | 1 | 1 |

The bound of 32.3 ppm is what an AWNM mean/sigma of exactly 6.0 would give
over 16 kbit written both ways. The model also checks that the nominal cell
still follows the table's line (its own slope within 10% of alpha, 0.3-0.4%
at every corner). A changed cell that does not is reported as a failed macro
until its own table is made with `make wlm-table`. Against 1000 transistor samples (`make
mc-1000`, docs/mc1000.md) the model's AWNM sigma is 2.7% high at tt and 2.2%
high at sf, inside the sampling error of 2.2%; against CI's 100 samples it
is 7.3% high at tt (the agreement goal allows 15%). The model's split at SAE
is optimistic, because it holds the read current constant over a fixed
0.2 ns; its sense failure is shown for completeness, and the measured split
(152 mV at ss) is the figure to use.

Conventional WNM at WL = VDD is the wrong measure of write yield here: its
sigma of about 10.5 mV comes from the access device in its linear region and
says nothing about the tail that matters at low wordline. On
normal-probability axes conventional WNM shows no tail on its small side in
1000 samples, at tt or sf.

![WNM and AWNM on normal-probability axes](wnm_normal_probability.png)

## Write margin and its measurement

The write noise margin WNM(WL) is the smallest square in the write channel of
the cell's two transfer curves, negative once they cross. Below a corner's
WLm the access device is saturated in every sample and WNM falls linearly
with WL, with slope alpha. AWNM is WNM at WLm extrapolated to VDD:
AWNM = WNM(WLm) + alpha (VDD - WLm). WLm and alpha come from 100 samples a
corner on seeds disjoint from CI's (benches/cell_margin_wlm.csv, made by
`make wlm-table`):

| Corner | WLm (V) | alpha | Fit window (V) |
|---|---|---|---|
| tt | 0.780 | 2.236 | +-0.020 |
| ss | 0.830 | 2.145 | +-0.020 |
| ff | 0.740 | 2.245 | +-0.010 |
| sf | 0.840 | 2.242 | +-0.020 |
| fs | 0.665 | 2.180 | +-0.020 |

![WNM against WL](wnm_vs_wl.png)

On silicon a tester sets TM high and steps VWLM. At each step it writes the
opposite data into a row (the wordline now rises only to VWLM) and reads the
row back at full wordline with TM low. The lowest VWLM that still flips the
cell is its write trip, the WL at which its WNM(WL) crosses zero. Because
the nominal trip lies inside the linear range at every corner (the table's
ranges run 0.70-0.86 V at tt, 0.605-0.725 V at fs), a trip WL_trip converts
to AWNM through the corner's line, AWNM = alpha (VDD - WL_trip), and the
trips of many cells give the mean/sigma. The test-mode bench
(benches/write_trip.sp) runs exactly this search on the nominal cell in 20 mV
steps. In the CI run every step below the DC trip held and every step 30 mV
or more above it flipped; the transient trip lay within 13.5 mV of the DC
trip at every corner:

| Corner | DC trip (mV) | Lowest step flipped | Highest step held |
|---|---|---|---|
| tt | 759.1 | +11.2 | -8.8 |
| ss | 789.2 | +13.3 | -6.7 |
| ff | 723.9 | +9.5 | -10.6 |
| sf | 794.2 | +13.3 | -6.7 |
| fs | 639.1 | +13.5 | -6.5 |

The underdrive path holds the wordline within 0.6 mV of VWLM at mid-pulse
(ss, 0.45 V floor) and no more than 5.3 mV above it until the wordline is
back down.

## Stretch figures

| Figure | Aim | Result | Source |
|---|---|---|---|
| Standby column leakage, ff 1.32 V 85 C | <= 30 nA | 165 nA | CI run, core extracted |
| Amplifier input noise (.noise estimate) | <= 1 mV | 0.71 mV (ss) | signoff sim sa_noise, every corner, core extracted |

The leakage is dominated by the write driver's 10 um pull-downs and the
column select, both sized for the low bitline while writing.

## Not yet met

signoff/pending lists every open item with its reason and attempts. At this
release:

- The low bitline while writing reaches 13.5 mV at ff (limit 10 mV), after
  three recorded sizings of select and driver.
- The replica-bitline self-timed sense enable is the next design; today SAE
  is one fixed delay from the bench.
