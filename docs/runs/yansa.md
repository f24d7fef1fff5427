| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma at least 6.0, written as sigma/mean at most 1/6 | at most 0.16666 |  |  |  |  |  | not measured |
| Read static noise margin mean/sigma at least 5.0, written as sigma/mean at most 1/5 | at most 0.2 |  |  |  |  |  | not measured |
| AWNM sigma at typical from the 100 transistor samples | no limit |  | mV |  |  |  | not measured (stretch) |
| Sense-amplifier input offset sigma, untrimmed, 40 fixed-seed samples | at most 10 | 6.6943 | mV | ff, sigma of 40 samples | 6.1538 | 6.6943 | met |
| Bitline split at sense enable | at least 60 | 151.51 | mV | ss temp=85 | 151.51 | 157.19 | met on the schematic |
| Read access, wordline 50% to valid output | at most 3 | 1.1784 | ns | ss temp=-40 | 1.1682 | 1.1784 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Energy per access, averaged over the pattern | at most 0.25 | 0.20711 | pJ | tt | 0.20711 | 0.20711 | met on the schematic |
| AWNM sigma at typical from the linear error model | no limit | 42.257 | mV | tt | 42.257 | 42.257 | measured on the schematic (stretch) |
| Standby column leakage | at most 30 | 164.71 | nA | ff | 164.71 | 164.71 | missed on the schematic (stretch) |
| Amplifier input-referred noise, an estimate from .noise | at most 1 | 0.70565 | mV | ss | 0.064881 | 0.70565 | met on the schematic (stretch) |
| WE falling to CLK falling at the sense core's pins, least over the pattern's writes (D2) | at least 0.3 | 1.097 | ns | ss | 1.097 | 1.0987 | met on the schematic |
| Highest low bitline while a wordline writes, over the pattern (D3) | at most 10 | 13.524 | mV | ff | 7.121 | 13.524 | missed on the schematic |
| Writes after which DOUT is more than 10% of VDD from the last bit read, over the pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest bitline in a write, over the pattern | at most 1.6 | 1.5763 | V | ff | 1.2859 | 1.5763 | met on the schematic |
| Wordline at mid-pulse against VWLM in the test mode, worst of the floor and VDD (D6) | at most 10 | 0.5605 | mV | ss | 0 | 0.5605 | met on the schematic |
| Highest wordline over VWLM in a pulse that follows a TM or VWLM change by t_tm_wl, until WL is below 10% of VDD | at most 10 | 5.2704 | mV | ss | 2.707 | 5.2704 | met on the schematic |
| Bitline split at sense enable against the read budget, both polarities | at least 120 | 151.51 | mV | ss temp=85 | 151.51 | 157.19 | met on the schematic |
| Energy per access, averaged over the pattern, 15% under the 0.25 pJ limit (R7) | at most 0.2125 | 0.20711 | pJ | tt | 0.20711 | 0.20711 | met on the schematic |
| Isolation gate within 0.45 V of VDD to tail gate above 0.45 V, in a read (D10) | at least 0 | 53.76 |  | ff | 53.76 | 168.64 | met on the schematic |
| Every underdrive write at least 30 mV above the nominal cell's DC trip flips it, read back through DOUT (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No underdrive write below the nominal cell's DC trip flips it, read back through DOUT (1 = none did) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lowest staircase step that flipped the cell, above the DC trip | at most 30 | 13.47 | mV | fs | 9.45 | 13.47 | met on the schematic |
| Highest staircase step that left the cell unflipped, below the DC trip | at most 30 | 10.55 | mV | ff | 6.53 | 10.55 | met on the schematic |
| Highest wordline over VWLM in the staircase's underdrive pulses that did not flip the cell, until WL is below 10% of VDD | at most 10 | 3.7832 | mV | ss | 2.9203 | 3.7832 | met on the schematic |
| Highest wordline over VDD in full-wordline writes and reads, until WL is below 10% of VDD | at most 10 | 4.649 | mV | sf | 2.328 | 4.649 | met on the schematic |
| Wordline 10-90% rise in a full-wordline write | at most 150 | 119.9 | ps | fs | 70.375 | 119.9 | met on the schematic |
| DOUT within 10% of the opposite rail before the timed read's wordline rises, both polarities (D1) | at least 1 | 1 |  | ss temp=-40 | 1 | 1 | met on the schematic |
| The committed fit window WLm +- half lies inside each sample's linear range in WL (D5) | at least 0 |  | mV |  |  |  | not measured |
| Distance from each sample's linear range to the nearer end of the WL grid (D5) | at least 100 |  | mV |  |  |  | not measured |
| Distance from each sample's linear range to the nearest WL whose write neck sits on the forced sweep's end | at least 100 |  | mV |  |  |  | not measured |
| Mean of the samples' own alpha against the committed alpha, in percent | at least -1, at most 1 |  | % |  |  |  | not measured |
| Read SNM of the lobe around Q = 1, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 |  |  |  |  |  | not measured |
| Read SNM of the lobe around Q = 0, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 |  |  |  |  |  | not measured |
| Mean sense-amplifier offset over 40 fixed-seed samples, on the extracted core | at least -2, at most 2 | -0.5 | mV | ss, mean of 40 samples | -0.5 | -0.13272 | met |
| Write failures of the 16 kbit macro, 1 - (1 - 2 P_WF)^16384, from the linear error model | at most 32.3 | 6.911e-111 | ppm | tt | 6.61e-195 | 3.499e-44 | met on the schematic |
