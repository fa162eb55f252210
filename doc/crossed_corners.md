# COBIA at crossed corners

Made by `make crossed` (not in CI), which ran, for each crossing NAME below:

    signoff sim signoff/crossed/cobia_crossed.toml sp power thermal -j 2 --corner NAME --out build/signoff/crossed/NAME

then `python3 -m cobia.crossed doc` on the runs.  Source: git b1e373e-dirty; written 2026-12-20.

Every figure below is from those `signoff sim` runs, on the configured netlist of cobia_core, one run folder a corner.  The rows are the project's own in signoff/crossed/cobia_crossed.toml, written with the specification's limits and, for T_j and I_C of each CB device, the npn13G2 model card's (125 C, 3 mA x Nx); supply power is bound by the specification at the typical corner only and is shown here beside that limit.  The status of each row is signoff's (its table.md); this page judges nothing itself.

## Crossings

| corner | process | res | cap | hbt | temp (C) | vdd (V) | vlogic (V) | why |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | bcs | 85 | 1.425 | 1.08 | (a) fast and hot at low supply: most fT with the least headroom and the hottest devices; the fast passives shift every match. |
| slowdev_fastpas | ss | bcs | bcs | wcs | 85 | 1.425 | 1.08 | (b1) slow transistors, fast passives, hot at low supply, where gain is least. |
| fastdev_slowpas | ff | wcs | wcs | bcs | 0 | 1.575 | 1.32 | (b2) fast transistors, slow passives, cold at high supply, where stability is least. |
| slow_cold_high | ss | wcs | wcs | wcs | 0 | 1.575 | 1.32 | (c) slow and cold at high supply: the most V_CE on the coldest slow device. |
| hot_high_tt | tt | typ | typ | typ | 85 | 1.575 | 1.32 | (d1) hot and high, typical transistors: the most dissipation inside the specification (85 C at 1.575 V); T_j and I_C held to the npn13G2 card. |
| hot_high_ff | ff | bcs | bcs | bcs | 85 | 1.575 | 1.32 | (d2) hot and high, fast transistors and passives: the most current, so the hottest junction. |

## Figures (configured)

| row | figure | at | limit | fast_hot_low | slowdev_fastpas | fastdev_slowpas | slow_cold_high | hot_high_tt | hot_high_ff |
|---|---|---|---|---|---|---|---|---|---|
| s21_high | sp.s21_db | lb_scale=1.0 range_high=1 | at least 6 dB | 12.81 (configured) | -7.491 (configured) | 19.11 (configured) | 0.339 (configured) | 3.918 (configured) | 13.11 (configured) |
| s21_low | sp.s21_db | lb_scale=1.0 range_high=0 | at least 2 dB | 7.996 (configured) | -12.19 (configured) | 15.41 (configured) | -3.223 (configured) | -0.455 (configured) | 8.276 (configured) |
| nf_high | sp.nf_db | lb_scale=1.0 range_high=1 | at most 15 dB | 11.43 (configured) | 20.53 (configured) | 10.43 (configured) | 16.91 (configured) | 14.97 (configured) | 11.43 (configured) |
| s11_high | sp.s11_max_db | lb_scale=1.0 range_high=1 | at most -6 dB | -12.63 (configured) | -10.94 (configured) | -12.54 (configured) | -9.17 (configured) | -13.05 (configured) | -12.5 (configured) |
| s11_low | sp.s11_max_db | lb_scale=1.0 range_high=0 | at most -6 dB | -22 (configured) | -8.98 (configured) | -20.75 (configured) | -7.914 (configured) | -10.74 (configured) | -21.47 (configured) |
| k_high | sp.k_min | lb_scale=1.0 range_high=1 | at least 1 | 57.31 (configured) | 741.5 (configured) | 23.57 (configured) | 330.9 (configured) | 192.1 (configured) | 54.17 (configured) |
| k_high | sp.k_min | lb_scale=1.4 range_high=1 | at least 1 | 35.75 (configured) | 633.7 (configured) | 11.67 (configured) | 270.4 (configured) | 147.6 (configured) | 33.53 (configured) |
| mu_high | sp.mu_min | lb_scale=1.0 range_high=1 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) | 1.041 (configured) | 1.046 (configured) |
| mu_high | sp.mu_min | lb_scale=1.4 range_high=1 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) | 1.041 (configured) | 1.046 (configured) |
| k_low | sp.k_min | lb_scale=1.0 range_high=0 | at least 1 | 124.2 (configured) | 1404 (configured) | 45.67 (configured) | 530.7 (configured) | 359.3 (configured) | 118.1 (configured) |
| k_low | sp.k_min | lb_scale=1.4 range_high=0 | at least 1 | 89.48 (configured) | 1243 (configured) | 28.59 (configured) | 452 (configured) | 294 (configured) | 84.71 (configured) |
| mu_low | sp.mu_min | lb_scale=1.0 range_high=0 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) | 1.041 (configured) | 1.046 (configured) |
| mu_low | sp.mu_min | lb_scale=1.4 range_high=0 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) | 1.041 (configured) | 1.046 (configured) |
| power_high | power.p_mw | lb_scale=1.0 range_high=1 | at most 60 mW | 50.08 (configured) | 43.28 (configured) | 59.45 (configured) | 51.89 (configured) | 53.94 (configured) | 55.99 (configured) |
| power_low | power.p_mw | lb_scale=1.0 range_high=0 | at most 32 mW | 26.76 (configured) | 24.28 (configured) | 32.51 (configured) | 29.32 (configured) | 29.95 (configured) | 29.98 (configured) |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=1 | at most 1.6 V | 1.313 (configured) | 1.324 (configured) | 1.449 (configured) | 1.462 (configured) | 1.445 (configured) | 1.462 (configured) |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=0 | at most 1.6 V | 1.313 (configured) | 1.324 (configured) | 1.449 (configured) | 1.462 (configured) | 1.445 (configured) | 1.462 (configured) |
| tj1_card | thermal.tj1_c | lb_scale=1.0 range_high=1 | at most 125 C | 118.8 (configured) | 114.9 (configured) | 40.28 (configured) | 35.89 (configured) | 121.4 (configured) | 123.4 (configured) |
| tj2_card | thermal.tj2_c | lb_scale=1.0 range_high=1 | at most 125 C | 119.7 (configured) | 115.5 (configured) | 41.41 (configured) | 36.73 (configured) | 122.2 (configured) | 124.4 (configured) |
| tj3_card | thermal.tj3_c | lb_scale=1.0 range_high=1 | at most 125 C | 119.7 (configured) | 115.5 (configured) | 41.4 (configured) | 36.72 (configured) | 122.2 (configured) | 124.4 (configured) |
| tj4_card | thermal.tj4_c | lb_scale=1.0 range_high=1 | at most 125 C | 119.7 (configured) | 115.5 (configured) | 41.43 (configured) | 36.75 (configured) | 122.3 (configured) | 124.4 (configured) |
| ic1_card | thermal.ic1_ma | lb_scale=1.0 range_high=1 | at most 9 mA | 6.651 (configured) | 5.732 (configured) | 7.161 (configured) | 6.227 (configured) | 6.492 (configured) | 6.731 (configured) |
| ic2_card | thermal.ic2_ma | lb_scale=1.0 range_high=1 | at most 12 mA | 8.84 (configured) | 7.556 (configured) | 9.537 (configured) | 8.248 (configured) | 8.592 (configured) | 8.948 (configured) |
| ic3_card | thermal.ic3_ma | lb_scale=1.0 range_high=1 | at most 12 mA | 8.837 (configured) | 7.553 (configured) | 9.534 (configured) | 8.245 (configured) | 8.589 (configured) | 8.944 (configured) |
| ic4_card | thermal.ic4_ma | lb_scale=1.0 range_high=1 | at most 12 mA | 8.84 (configured) | 7.556 (configured) | 9.538 (configured) | 8.248 (configured) | 8.592 (configured) | 8.948 (configured) |

## What misses (signoff's status at each crossing)

- slowdev_fastpas: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed; worst -7.4907 dB at lb_scale=1.0 range_high=1
- slowdev_fastpas: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed; worst -12.19 dB at lb_scale=1.0 range_high=0
- slowdev_fastpas: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed; worst 20.532 dB at lb_scale=1.0 range_high=1
- fastdev_slowpas: power_low (supply power, reference current included, low range (the specification binds it at typical)), at most 32 mW: missed; worst 32.51 mW at lb_scale=1.0 range_high=0
- slow_cold_high: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed; worst 0.33898 dB at lb_scale=1.0 range_high=1
- slow_cold_high: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed; worst -3.2226 dB at lb_scale=1.0 range_high=0
- slow_cold_high: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed; worst 16.912 dB at lb_scale=1.0 range_high=1
- hot_high_tt: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed; worst 3.9181 dB at lb_scale=1.0 range_high=1
- hot_high_tt: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed; worst -0.45502 dB at lb_scale=1.0 range_high=0
