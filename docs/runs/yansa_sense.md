| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted wiring capacitance of sal against salb, in percent of the smaller | at least -2, at most 2 | 0.186 | % | tt | 0.186 | 0.186 | met |
