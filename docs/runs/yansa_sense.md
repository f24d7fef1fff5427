| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense-amplifier input offset sigma, untrimmed, 40 fixed-seed samples, on the drawn core extracted | at most 10 | 5.7568 | mV | tt, sigma of 40 samples | 5.7568 | 5.7568 | met |
| Extracted wiring capacitance of sal against salb, in percent of the smaller | at least -2, at most 2 | 0.036 | % | tt | 0.036 | 0.036 | met |
| Extracted wiring capacitance between sal and salb | at most 1 | 0.9064 | fF | tt | 0.9064 | 0.9064 | met |
| Largest difference of a clocked net's extracted coupling to BL and to BLB, or to sal and to salb | at most 0.1 | 0.0501 | fF | tt | 0.0501 | 0.0501 | met |
