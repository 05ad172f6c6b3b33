| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Phase error over the last 50 reference cycles, transistor loop | at most 40 | 16.04 | ps | typ | met |
