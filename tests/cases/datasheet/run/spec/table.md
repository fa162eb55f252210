| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 245 GHz, high range | at least 6 | 4.25 | dB | cold lb_scale=1.0 range_high=1 | 4.25 | 8.5 | missed |
| least Rollett K, high range | at least 1 | 0.5 |  | cold lb_scale=1.0 range_high=1 | 0.5 | 3 | missed |
| kick ring ratio, high range | at most 0.1 | 0.125 |  | cold lb_scale=1.0 range_high=1 | 0.01 | 0.125 | missed |
| noise figure at 245 GHz, high range | at most 15 | 16 | dB | cold lb_scale=1.0 range_high=1 | 12.5 | 16 | missed |
| supply power, high range | at most 60 | 51.5 | mW | hot lb_scale=1.0 range_high=1 | 51.5 | 51.5 | met |
| largest V_CE | at most 1.6 | 1.5 | V | hot lb_scale=1.0 range_high=1 | 1.25 | 1.5 | met |
