| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase error over the last 50 reference cycles, transistor loop | at most 40 | 16.04 | ps | typ | 16.04 | 16.04 | met on the schematic |
| Phase error over the last 50 reference cycles, transistor loop, every corner | at most 40 | 16.04 | ps | typ | 16.04 | 16.04 | met on the schematic |
| Supply power in lock at 6.25 GHz, buffer included | at most 36 | 24.01 | mW | typ | 24.01 | 24.01 | met on the schematic |
| Model against transistors, phase-step response | at most 20 | 8.8 | % | typ | 8.8 | 8.8 | met on the schematic |
| Divider periods without exactly N oscillator cycles, ten reference cycles of the whole transistor PLL started in lock | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Divider periods without exactly N oscillator cycles, whole transistor PLL, every corner | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| First pump correction against the start phase error, 1 when it reduces the error, whole transistor PLL | at least 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| First pump correction against the start phase error, whole transistor PLL, every corner | at least 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Peak-to-peak swing of clk_out into the 150 fF sampler as a share of the supply, whole transistor PLL in lock | at least 90 | 111.6 | % | typ | 111.6 | 111.6 | met on the schematic |
| Duty cycle of clk_out at half the supply, whole transistor PLL in lock | at least 45, at most 55 | 50.5 | % | typ | 50.5 | 50.5 | met on the schematic |
| Supply power in lock at 6.25 GHz with the quadrature output on, buffer included | at most 36 |  | mW |  |  |  | not measured |
| Loop's settled phase minus the pump bench's zero at the N = 25 lock point | at least -5, at most 5 | -6.8 | ps | typ | -6.8 | -6.8 | missed on the schematic |
