| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 245 GHz, high range | at least 6 | -14.25 | dB | cold lb_scale=1.0 range_high=1 | -14.25 | -12.5 | missed on the schematic |
| least Rollett K, high range | at least 1 | 50.25 |  | cold lb_scale=1.0 range_high=1 | 50.25 | 100.5 | met on the schematic |
| noise figure at 245 GHz, high range | at most 15 | 18.5 | dB | hot lb_scale=1.0 range_high=1 | 18.5 | 18.5 | missed on the schematic |
