| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma at least 6.0, written as sigma/mean at most 1/6 | at most 0.16666 | 0.060297 |  | sf, sigma/mean of 100 samples | 0.030556 | 0.060297 | met on the schematic |
| Read static noise margin mean/sigma at least 5.0, written as sigma/mean at most 1/5 | at most 0.2 | 0.058537 |  | fs, sigma/mean of 100 samples | 0.041283 | 0.058537 | met on the schematic |
| AWNM sigma at typical from the 100 transistor samples | no limit | 39.358 | mV | tt, sigma of 100 samples | 39.358 | 39.358 | measured on the schematic (stretch) |
| Sense-amplifier input offset sigma, untrimmed, 40 fixed-seed samples | at most 10 | 6.0171 | mV | ff, sigma of 40 samples | 5.5284 | 6.0171 | met |
| Bitline split at sense enable | at least 60 | 155.12 | mV | ss temp=-40 | 155.12 | 157.5 | met on the schematic |
| Read access, wordline 50% to valid output | at most 3 | 1.2264 | ns | ss temp=-40 | 1.2256 | 1.2264 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Energy per access, averaged over the pattern | at most 0.25 | 0.21085 | pJ | tt | 0.21085 | 0.21085 | met on the schematic |
| AWNM sigma at typical from the linear error model | no limit | 42.257 | mV | tt | 42.257 | 42.257 | measured on the schematic (stretch) |
| Standby column leakage | at most 30 | 332.65 | nA | ff | 332.65 | 332.65 | missed on the schematic (stretch) |
| Amplifier input-referred noise, an estimate from .noise | at most 1 | 0.7439 | mV | ss | 0.076795 | 0.7439 | met on the schematic (stretch) |
| WE falling to CLK falling at the sense core's pins, least over the pattern's writes (D2) | at least 0.3 | 1.1014 | ns | ff | 1.1014 | 1.1024 | met on the schematic |
| Highest low bitline while a wordline writes, over the pattern (D3) | at most 10 | 13.706 | mV | ff | 7.3531 | 13.706 | missed on the schematic |
| Writes after which DOUT is more than 10% of VDD from the last bit read, over the pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest bitline in a write over VDD, either side, over the pattern (R14) | at most 100 | 80.201 | mV | ss | 70.006 | 80.201 | met on the schematic |
| Devices over one of the kit's safe-operating-area limits in the column's transient | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wordline at mid-pulse against VWLM in the test mode, worst of the floor and VDD (D6) | at most 10 | 0.6757 | mV | ss | 0 | 0.6757 | met on the schematic |
| Highest wordline over VWLM in a pulse that follows a TM or VWLM change by t_tm_wl, until WL is below 10% of VDD | at most 10 | 7.8627 | mV | ss | 4.5557 | 7.8627 | met on the schematic |
| Write failures of the 16 kbit macro, 1 - (1 - 2 P_WF)^16384, from the linear error model | at most 32.3 | 32.13 | ppm | tt | 32.13 | 32.13 | met on the schematic |
| Every underdrive write at least 30 mV above the nominal cell's DC trip flips it, read back through DOUT (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No underdrive write below the nominal cell's DC trip flips it, read back through DOUT (1 = none did) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lowest staircase step that flipped the cell, above the DC trip | at most 30 | 13.47 | mV | fs | 9.45 | 13.47 | met on the schematic |
| Highest staircase step that left the cell unflipped, below the DC trip | at most 30 | 10.55 | mV | ff | 6.53 | 10.55 | met on the schematic |
| Highest wordline over VWLM in the staircase's underdrive pulses that did not flip the cell, until WL is below 10% of VDD | at most 10 | 5.7123 | mV | ss | 4.9791 | 5.7123 | met on the schematic |
| Highest wordline over VDD in full-wordline writes and reads, until WL is below 10% of VDD | at most 10 | 4.34 | mV | ss | 3.677 | 4.34 | met on the schematic |
| Wordline 10-90% rise in a full-wordline write | at most 150 | 119.61 | ps | fs | 70.114 | 119.61 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern in the self-timed mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes after which DOUT is more than 10% of VDD from the last bit read, self-timed mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Energy per access in the self-timed mode, averaged over the pattern (beside energy) | no limit | 0.4027 | pJ | tt | 0.4027 | 0.4027 | measured on the schematic (stretch) |
| Bitline split at sense enable against the read budget, both polarities | at least 120 | 155.12 | mV | ss temp=-40 | 155.12 | 157.5 | met on the schematic |
| Half the read-0 split less the read-1 split, at sense enable | at least -2, at most 2 | -0.6072 | mV | ss temp=85 | -0.6072 | -0.59875 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low | at least 120 | 146.13 | mV | sf | 146.13 | 183.8 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low, slow corner at both ends | at least 120 | 161 | mV | ss temp=85 | 161 | 165.25 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM high, ss, 1.08 V, 85 C | at least 120 | 217.77 | mV | ss temp=85 | 217.77 | 217.77 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low, ff, 1.32 V, -40 C | at least 120 | 195.06 | mV | ff temp=-40 vdd=1.32 | 195.06 | 195.06 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM high, ff, 1.32 V, -40 C | at least 120 | 260.48 | mV | ff temp=-40 vdd=1.32 | 260.48 | 260.48 | met on the schematic |
| Read access in the self-timed mode, WL 50% to DOUT 50% | at most 3 | 1.2943 | ns | ss temp=-40 | 1.2793 | 1.2943 | met on the schematic |
| Bitline split at the replica's sense enable, every one of 40 mismatch samples, ss, 1.08 V, 85 C | at least 60 | 120.06 | mV | ss temp=85 sample 9 | 120.06 | 188.72 | met on the schematic |
| Sigma of the split at the replica's sense enable over the 40 samples | no limit | 16.25 | mV | ss temp=85, sigma of 40 samples | 16.25 | 16.25 | measured on the schematic (stretch) |
| Energy per access, averaged over the pattern, 15% under the 0.25 pJ limit (R7) | at most 0.2125 | 0.21085 | pJ | tt | 0.21085 | 0.21085 | met on the schematic |
| Isolation gate within 0.45 V of VDD to tail gate above 0.45 V, in a read (D10) | at least 0 | 56.01 |  | ff | 56.01 | 173.42 | met on the schematic |
| DOUT within 10% of the opposite rail before the timed read's wordline rises, both polarities (D1) | at least 1 | 1 |  | ss temp=-40 | 1 | 1 | met on the schematic |
| The committed fit window WLm +- half lies inside each sample's linear range in WL (D5) | at least 0 | 10 | mV | ff sample 51 | 10 | 140 | met on the schematic |
| Distance from each sample's linear range to the nearer end of the WL grid (D5) | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Distance from each sample's linear range to the nearest WL whose write neck sits on the forced sweep's end | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Mean of the samples' own alpha against the committed alpha, in percent | at least -1, at most 1 | 0.64459 | % | sf, mean of 100 samples | -0.07372 | 0.64459 | met on the schematic |
| Read SNM of the lobe around Q = 1, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.074049 |  | ff, sigma/mean of 100 samples | 0.049145 | 0.074049 | met on the schematic |
| Read SNM of the lobe around Q = 0, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.079609 |  | fs, sigma/mean of 100 samples | 0.055083 | 0.079609 | met on the schematic |
| Mean sense-amplifier offset over 40 fixed-seed samples, on the extracted core | at least -2, at most 2 | -1.1406 | mV | tt, mean of 40 samples | -1.1406 | -1.0781 | met |
