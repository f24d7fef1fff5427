| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma at least 6.0, written as sigma/mean at most 1/6 | at most 0.16666 | 0.060297 |  | sf, sigma/mean of 100 samples | 0.030556 | 0.060297 | met on the schematic |
| Read static noise margin mean/sigma at least 5.0, written as sigma/mean at most 1/5 | at most 0.2 | 0.058537 |  | fs, sigma/mean of 100 samples | 0.041283 | 0.058537 | met on the schematic |
| AWNM sigma at typical from the 100 transistor samples | no limit | 39.358 | mV | tt, sigma of 100 samples | 39.358 | 39.358 | measured on the schematic (stretch) |
| Sense-amplifier input offset sigma, untrimmed, 40 fixed-seed samples | at most 10 | 5.9911 | mV | ff, sigma of 40 samples | 5.5316 | 5.9911 | met |
| Bitline split at sense enable | at least 60 | 134.41 | mV | ss temp=85 | 134.41 | 140.99 | met on the schematic |
| Read access, wordline 50% to valid output | at most 3 | 1.3712 | ns | ss temp=-40 | 1.3462 | 1.3712 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Energy per access, averaged over the pattern | at most 0.25 | 0.21088 | pJ | tt | 0.21088 | 0.21088 | met on the schematic |
| AWNM sigma at typical from the linear error model | no limit | 42.257 | mV | tt | 42.257 | 42.257 | measured on the schematic (stretch) |
| Standby column leakage | at most 30 | 184.07 | nA | ff | 184.07 | 184.07 | missed on the schematic (stretch) |
| Amplifier input-referred noise, an estimate from .noise | at most 1 | 0.92567 | mV | fs | 0.74391 | 0.92567 | met on the schematic (stretch) |
| WE falling to CLK falling at the sense core's pins, least over the pattern's writes (D2) | at least 0.3 | 1.0999 | ns | fs | 1.0999 | 1.1003 | met on the schematic |
| Highest low bitline while a wordline writes, over the pattern (D3) | at most 10 | 13.453 | mV | ff | 7.4062 | 13.453 | missed on the schematic |
| Writes after which DOUT is more than 10% of VDD from the last bit read, over the pattern | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest bitline in a write over VDD, either side, over the pattern (R14) | at most 100 | 81.029 | mV | ss | 70.201 | 81.029 | met on the schematic |
| Devices over one of the kit's safe-operating-area limits in the column's transient | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wordline at mid-pulse against VWLM in the test mode, worst of the floor and VDD (D6) | at most 10 | 0.6606 | mV | ss | 0 | 0.6606 | met on the schematic |
| Highest wordline over VWLM in a pulse that follows a TM or VWLM change by t_tm_wl, until WL is below 10% of VDD | at most 10 | 5.1553 | mV | ss | 2.7781 | 5.1553 | met on the schematic |
| Write failures of the 16 kbit macro, 1 - (1 - 2 P_WF)^16384, from the linear error model | at most 32.3 | 32.13 | ppm | tt | 32.13 | 32.13 | met on the schematic |
| Every underdrive write at least 30 mV above the nominal cell's DC trip flips it, read back through DOUT (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No underdrive write below the nominal cell's DC trip flips it, read back through DOUT (1 = none did) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lowest staircase step that flipped the cell, above the DC trip | at most 30 | 13.47 | mV | fs | 9.45 | 13.47 | met on the schematic |
| Highest staircase step that left the cell unflipped, below the DC trip | at most 30 | 10.55 | mV | ff | 6.53 | 10.55 | met on the schematic |
| Highest wordline over VWLM in the staircase's underdrive pulses that did not flip the cell, until WL is below 10% of VDD | at most 10 | 3.6991 | mV | ss | 2.9972 | 3.6991 | met on the schematic |
| Highest wordline over VDD in full-wordline writes and reads, until WL is below 10% of VDD | at most 10 | 4.481 | mV | sf | 2.386 | 4.481 | met on the schematic |
| Wordline 10-90% rise in a full-wordline write | at most 150 | 121.5 | ps | fs | 71.4 | 121.5 | met on the schematic |
| Every underdrive write at least 30 mV above the nominal cell's DC trip flips it, read back through DOUT (1 = yes), STE high, RWLB with every WLB (R29) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| No underdrive write below the nominal cell's DC trip flips it, read back through DOUT (1 = none did), STE high, RWLB with every WLB (R29) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lowest staircase step that flipped the cell, above the DC trip, STE high, RWLB with every WLB (R29) | at most 30 | 11.16 | mV | tt | 11.16 | 11.16 | met on the schematic |
| Highest staircase step that left the cell unflipped, below the DC trip, STE high, RWLB with every WLB (R29) | at most 30 | 8.84 | mV | tt | 8.84 | 8.84 | met on the schematic |
| Highest wordline over VWLM in the staircase's underdrive pulses that did not flip the cell, until WL is below 10% of VDD, STE high, RWLB with every WLB (R29) | at most 10 | 3.3686 | mV | tt | 3.3686 | 3.3686 | met on the schematic |
| Highest wordline over VDD in full-wordline writes and reads, until WL is below 10% of VDD, STE high, RWLB with every WLB (R29) | at most 10 | 2.729 | mV | tt | 2.729 | 2.729 | met on the schematic |
| Wordline 10-90% rise in a full-wordline write, STE high, RWLB with every WLB (R29) | at most 150 | 92.4 | ps | tt | 92.4 | 92.4 | met on the schematic |
| Wrong bits read back over the 0101/1010 pattern in the self-timed mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Writes after which DOUT is more than 10% of VDD from the last bit read, self-timed mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Energy per access in the self-timed mode, averaged over the pattern (the specification's energy row, R26) | at most 0.25 | 0.24544 | pJ | tt | 0.24544 | 0.24544 | met on the schematic |
| Bitline split at sense enable against the read budget, both polarities | at least 120 | 134.41 | mV | ss temp=85 | 134.41 | 140.99 | met on the schematic |
| Half the read-0 split less the read-1 split, at sense enable | at least -2, at most 2 | -0.54125 | mV | ss temp=85 | -0.54125 | -0.53665 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low | at least 120 | 270.78 | mV | sf | 270.78 | 353.7 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low, slow corner at both ends | at least 120 | 319.53 | mV | ss temp=85 | 319.53 | 334.11 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM high, ss, 1.08 V, 85 C | at least 120 | 345.23 | mV | ss temp=85 | 345.23 | 345.23 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM low, ff, 1.32 V, -40 C | at least 120 | 368.09 | mV | ff temp=-40 vdd=1.32 | 368.09 | 368.09 | met on the schematic |
| Bitline split at the replica's sense enable, both polarities, TRIM high, ff, 1.32 V, -40 C | at least 120 | 402.49 | mV | ff temp=-40 vdd=1.32 | 402.49 | 402.49 | met on the schematic |
| Read access in the self-timed mode, WLB 50% at the column's pin to DOUT 50% (R30) | at most 3 | 1.9946 | ns | ss temp=-40 | 1.9501 | 1.9946 | met on the schematic |
| Read row's wordline 10-90% rise in a self-timed read (R27) | at most 150 | 121.11 | ps | fs | 72.85 | 121.11 | met on the schematic |
| Read row's wordline 10-90% rise in a self-timed read, slow corner at both ends (R27) | at most 150 | 134.32 | ps | ss temp=85 | 119.78 | 134.32 | met on the schematic |
| CLK falling 50% at the column's pin to KILL falling 50%, self-timed read (R28) | at most 0.4 | 0.23382 | ns | ss | 0.10337 | 0.23382 | met on the schematic |
| CLK falling 50% at the column's pin to KILL falling 50%, self-timed read, slow corner at both ends (R28) | at most 0.4 | 0.23636 | ns | ss temp=85 | 0.23382 | 0.23636 | met on the schematic |
| Bitline split at the replica's enable in a read after a write and the least CLK-low time, both polarities (R28) | at least 120 | 318.56 | mV | ss temp=85 | 318.56 | 367.25 | met on the schematic |
| Sigma of the self-timed split reading 0, 40 mismatch samples (R30) | at most 45 | 40.83 | mV | ss temp=-40, sigma of 40 samples | 33.083 | 40.83 | met on the schematic |
| Sigma of the self-timed split reading 1, 40 mismatch samples (R30) | at most 45 | 34.868 | mV | ss temp=-40, sigma of 40 samples | 28.205 | 34.868 | met on the schematic |
| Self-timed split reading 0, mean less 3 sigma over 40 mismatch samples, at least 60 + 3 S (R30) | at least 195 | 211.45 | mV | ss temp=-40, 3sigma of 40 samples | 211.45 | 456.43 | met on the schematic |
| Self-timed split reading 1, mean less 3 sigma over 40 mismatch samples, at least 60 + 3 S (R30) | at least 195 | 230.66 | mV | ss temp=-40, 3sigma of 40 samples | 230.66 | 439.87 | met on the schematic |
| Idle column with its replica, STE low, 10 nA at most over the column before the replica (R31) | at most 186.6 | 184.07 | nA | ff | 184.07 | 184.07 | met on the schematic |
| Energy per access, averaged over the pattern, 15% under the 0.25 pJ limit (R7) | at most 0.2125 | 0.21088 | pJ | tt | 0.21088 | 0.21088 | met on the schematic |
| Isolation gate within 0.45 V of VDD to tail gate above 0.45 V, in a read (D10) | at least 0 | 56.45 |  | ff | 56.45 | 174.25 | met on the schematic |
| DOUT within 10% of the opposite rail before the timed read's wordline rises, both polarities (D1) | at least 1 | 1 |  | ss temp=-40 | 1 | 1 | met on the schematic |
| The committed fit window WLm +- half lies inside each sample's linear range in WL (D5) | at least 0 | 10 | mV | ff sample 51 | 10 | 140 | met on the schematic |
| Distance from each sample's linear range to the nearer end of the WL grid (D5) | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Distance from each sample's linear range to the nearest WL whose write neck sits on the forced sweep's end | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Mean of the samples' own alpha against the committed alpha, in percent | at least -1, at most 1 | 0.64459 | % | sf, mean of 100 samples | -0.07372 | 0.64459 | met on the schematic |
| Read SNM of the lobe around Q = 1, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.074049 |  | ff, sigma/mean of 100 samples | 0.049145 | 0.074049 | met on the schematic |
| Read SNM of the lobe around Q = 0, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.079609 |  | fs, sigma/mean of 100 samples | 0.055083 | 0.079609 | met on the schematic |
| Mean sense-amplifier offset over 40 fixed-seed samples, on the extracted core | at least -2, at most 2 | -1.1406 | mV | tt, mean of 40 samples | -1.1406 | -1.0781 | met |
| Noise bench: VDD less iso at the operating point, fraction of VDD (isolation pair on) | at least 0.9 | 0.99999 |  | ff | 0.99999 | 1 | met on the schematic |
| Noise bench: latch node capacitance backed out of the tracking-phase noise | at least 10, at most 50 | 20.075 | fF | fs | 20.075 | 20.454 | met on the schematic |
