| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pump current \| sink share | at most 2 | 1.5 | % | typ | 1.5 | 1.5 | met |
| Loop's settled phase minus the pump bench's zero at the N = 25 lock point | at least -5, at most 5 | -6.8 | ps | typ | -6.8 | -6.8 | missed on the schematic |
