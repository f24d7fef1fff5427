| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AWNM mean/sigma at least 6.0 on the drawn bit cell extracted, 100 fixed-seed samples, written as sigma/mean at most 1/6 | at most 0.16666 | 0.077285 |  | sf, sigma/mean of 100 samples | 0.077285 | 0.077285 | met |
| Extracted wiring capacitance of BL against BLB at the array's pins, in percent of the smaller | at least -1, at most 1 | 0.186 | % | tt | 0.186 | 0.186 | met |
| Largest difference of a wordline's extracted coupling to BL and to BLB | at most 0.1 | 0.0006 | fF | tt | 0.0006 | 0.0006 | met |
