# COBIA at crossed corners

Made by `make crossed` (not in CI), which ran, for each crossing NAME below:

    signoff sim signoff/crossed/cobia_crossed.toml sp power -j 2 --corner NAME --out build/signoff/crossed/NAME

then `python3 -m cobia.crossed doc` on the runs.  Source: git 32ec428-dirty; written 2026-12-20.

Every figure below is from those `signoff sim` runs, on the configured netlist of cobia_core, one run folder a corner.  The rows are the project's own in signoff/crossed/cobia_crossed.toml, written with the specification's limits; supply power is bound by the specification at the typical corner only and is shown here beside that limit.  The status of each row is signoff's (its table.md); this page judges nothing itself.

## Crossings

| corner | process | res | cap | hbt | temp (C) | vdd (V) | vlogic (V) | why |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | bcs | 85 | 1.425 | 1.08 | (a) fast and hot at low supply: most fT with the least headroom and the hottest devices; the fast passives shift every match. |
| slowdev_fastpas | ss | bcs | bcs | wcs | 85 | 1.425 | 1.08 | (b1) slow transistors, fast passives, hot at low supply, where gain is least. |
| fastdev_slowpas | ff | wcs | wcs | bcs | 0 | 1.575 | 1.32 | (b2) fast transistors, slow passives, cold at high supply, where stability is least. |
| slow_cold_high | ss | wcs | wcs | wcs | 0 | 1.575 | 1.32 | (c) slow and cold at high supply: the most V_CE on the coldest slow device. |

## Figures (configured)

| row | figure | at | limit | fast_hot_low | slowdev_fastpas | fastdev_slowpas | slow_cold_high |
|---|---|---|---|---|---|---|---|
| s21_high | sp.s21_db | lb_scale=1.0 range_high=1 | at least 6 dB | 14.24 (configured) | -6.045 (configured) | 20.01 (configured) | 1.136 (configured) |
| s21_low | sp.s21_db | lb_scale=1.0 range_high=0 | at least 2 dB | 9.421 (configured) | -10.62 (configured) | 16.03 (configured) | -2.649 (configured) |
| nf_high | sp.nf_db | lb_scale=1.0 range_high=1 | at most 15 dB | 11.28 (configured) | 19.93 (configured) | 10.39 (configured) | 16.58 (configured) |
| s11_high | sp.s11_max_db | lb_scale=1.0 range_high=1 | at most -6 dB | -11.15 (configured) | -11.71 (configured) | -10.65 (configured) | -10.18 (configured) |
| s11_low | sp.s11_max_db | lb_scale=1.0 range_high=0 | at most -6 dB | -18.77 (configured) | -9.29 (configured) | -17.78 (configured) | -8.24 (configured) |
| k_high | sp.k_min | lb_scale=1.0 range_high=1 | at least 1 | 57.05 (configured) | 736 (configured) | 23.92 (configured) | 355.5 (configured) |
| k_high | sp.k_min | lb_scale=1.4 range_high=1 | at least 1 | 26.33 (configured) | 582.2 (configured) | 7.808 (configured) | 270.8 (configured) |
| mu_high | sp.mu_min | lb_scale=1.0 range_high=1 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) |
| mu_high | sp.mu_min | lb_scale=1.4 range_high=1 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) |
| k_low | sp.k_min | lb_scale=1.0 range_high=0 | at least 1 | 127.7 (configured) | 1338 (configured) | 51.46 (configured) | 580.7 (configured) |
| k_low | sp.k_min | lb_scale=1.4 range_high=0 | at least 1 | 81.75 (configured) | 1088 (configured) | 27.29 (configured) | 463.3 (configured) |
| mu_low | sp.mu_min | lb_scale=1.0 range_high=0 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) |
| mu_low | sp.mu_min | lb_scale=1.4 range_high=0 | at least 1 | 1.046 (configured) | 1.046 (configured) | 1.041 (configured) | 1.041 (configured) |
| power_high | power.p_mw | lb_scale=1.0 range_high=1 | at most 60 mW | 51.79 (configured) | 45.98 (configured) | 61.31 (configured) | 53.75 (configured) |
| power_low | power.p_mw | lb_scale=1.0 range_high=0 | at most 32 mW | 27.14 (configured) | 25.65 (configured) | 31.64 (configured) | 29.37 (configured) |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=1 | at most 1.6 V | 1.415 (configured) | 1.416 (configured) | 1.565 (configured) | 1.566 (configured) |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=0 | at most 1.6 V | 1.415 (configured) | 1.416 (configured) | 1.565 (configured) | 1.566 (configured) |

## What misses (signoff's status at each crossing)

- slowdev_fastpas: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed; worst -6.0449 dB at lb_scale=1.0 range_high=1
- slowdev_fastpas: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed; worst -10.625 dB at lb_scale=1.0 range_high=0
- slowdev_fastpas: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed; worst 19.928 dB at lb_scale=1.0 range_high=1
- fastdev_slowpas: power_high (supply power, reference current included, high range (the specification binds it at typical)), at most 60 mW: missed; worst 61.314 mW at lb_scale=1.0 range_high=1
- slow_cold_high: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed; worst 1.1358 dB at lb_scale=1.0 range_high=1
- slow_cold_high: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed; worst -2.649 dB at lb_scale=1.0 range_high=0
- slow_cold_high: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed; worst 16.577 dB at lb_scale=1.0 range_high=1
