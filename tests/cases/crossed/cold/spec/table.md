| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 245 GHz, high range | at least 6 | 4.5 | dB | cold lb_scale=1.0 range_high=1 | 4.5 | 4.5 | missed on the schematic |
| least Rollett K, high range | at least 1 | 2.25 |  | cold lb_scale=1.4 range_high=1 | 2.25 | 2.625 | met on the schematic |
| supply power, high range | at most 60 |  | mW |  |  |  | not measured |
