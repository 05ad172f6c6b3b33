| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase error over the last 50 reference cycles, transistor loop | at most 40 | 16.04 | ps | typ | 16.04 | 16.04 | met |
| Loop's settled phase minus the pump bench's zero at the N = 25 lock point | at least -5, at most 5 |  | ps |  |  |  | not measured |
