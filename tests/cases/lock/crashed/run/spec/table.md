| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase error over the last 50 reference cycles, transistor loop | at most 40 |  | ps |  |  |  | not measured |
| Phase error over the last 50 reference cycles, transistor loop, every corner | at most 40 |  | ps |  |  |  | not measured |
| Supply power in lock at 6.25 GHz, buffer included | at most 36 |  | mW |  |  |  | not measured |
| Model against transistors, phase-step response | at most 20 |  | % |  |  |  | not measured |
| Divider periods without exactly N oscillator cycles, ten reference cycles of the whole transistor PLL started in lock | at most 0 |  |  |  |  |  | not measured |
| Divider periods without exactly N oscillator cycles, whole transistor PLL, every corner | at most 0 |  |  |  |  |  | not measured |
| First pump correction against the start phase error, 1 when it reduces the error, whole transistor PLL | at least 1 |  |  |  |  |  | not measured |
| First pump correction against the start phase error, whole transistor PLL, every corner | at least 1 |  |  |  |  |  | not measured |
| Peak-to-peak swing of clk_out into the 150 fF sampler as a share of the supply, whole transistor PLL in lock | at least 90 |  | % |  |  |  | not measured |
| Duty cycle of clk_out at half the supply, whole transistor PLL in lock | at least 45, at most 55 |  | % |  |  |  | not measured |
| Loop's settled phase minus the pump bench's zero at the N = 25 lock point | at least -5, at most 5 |  | ps |  |  |  | not measured |
