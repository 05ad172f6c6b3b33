# Controller

## Start-up and calibration

Times are in cycles.

| Step | Outputs | Cycles |
|---|---|---|
| Start | bias | 250 |
| Search | band | 125 |

The search text.

## Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | control | 0 | start | write | 0 |

Unused bits read 0.
