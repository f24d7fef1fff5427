| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma at least 6.0, written as sigma/mean at most 1/6 | at most 0.16666 | 0.060297 |  | sf, sigma/mean of 100 samples | 0.030556 | 0.060297 | met on the schematic |
| Read static noise margin mean/sigma at least 5.0, written as sigma/mean at most 1/5 | at most 0.2 | 0.058537 |  | fs, sigma/mean of 100 samples | 0.041283 | 0.058537 | met on the schematic |
| AWNM sigma at typical from the 100 transistor samples | no limit | 39.358 | mV | tt, sigma of 100 samples | 39.358 | 39.358 | measured on the schematic (stretch) |
| The committed fit window WLm +- half lies inside each sample's linear range in WL (D5) | at least 0 | 10 | mV | ff sample 51 | 10 | 140 | met on the schematic |
| Distance from each sample's linear range to the nearer end of the WL grid (D5) | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Distance from each sample's linear range to the nearest WL whose write neck sits on the forced sweep's end | at least 100 | 115 | mV | ff sample 99 | 115 | 365 | met on the schematic |
| Mean of the samples' own alpha against the committed alpha, in percent | at least -1, at most 1 | 0.64459 | % | sf, mean of 100 samples | -0.07372 | 0.64459 | met on the schematic |
| Read SNM of the lobe around Q = 1, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.074049 |  | ff, sigma/mean of 100 samples | 0.049145 | 0.074049 | met on the schematic |
| Read SNM of the lobe around Q = 0, mean/sigma at least 5.0 (sigma/mean at most 0.2) | at most 0.2 | 0.079609 |  | fs, sigma/mean of 100 samples | 0.055083 | 0.079609 | met on the schematic |
