| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase error over the last 50 reference cycles, transistor loop | at most 40 | 16.04 | ps | typ | 16.04 | 16.04 | met |
| Supply power in lock at 6.25 GHz, buffer included | at most 36 | 24.01 | mW | typ | 24.01 | 24.01 | met |
