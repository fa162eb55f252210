| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 245 GHz, high range | at least 6 | 20.5 | dB | hot lb_scale=1.0 range_high=1 | 20.5 | 20.5 | met on the schematic |
| least Rollett K, high range | at least 1 | -3.125 |  | hot lb_scale=1.4 range_high=1 | -3.125 | 30.25 | missed on the schematic |
| supply power, high range | at most 60 | 51.5 | mW | hot lb_scale=1.0 range_high=1 | 51.5 | 51.5 | met on the schematic |
