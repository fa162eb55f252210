# COBIA at crossed corners

Made by `make crossed` (not in CI), which ran, for each crossing NAME below:

    signoff sim signoff/crossed/cobia_crossed.toml sp power -j 2 --corner NAME --out build/signoff/crossed/NAME

then `python3 -m cobia.crossed doc` on the runs.  Source: git 87bcc19-dirty; written 2026-12-19.

Every figure below is from those `signoff sim` runs, on the schematic netlist of cobia_core, one run folder a corner.  The rows are the project's own in signoff/crossed/cobia_crossed.toml, written with the specification's limits; supply power is bound by the specification at the typical corner only and is shown here beside that limit.  The status of each row is signoff's (its table.md); this page judges nothing itself.

## Crossings

| corner | process | res | cap | hbt | temp (C) | vdd (V) | vlogic (V) | why |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | bcs | 85 | 1.425 | 1.08 | (a) fast and hot at low supply: most fT with the least headroom and the hottest devices; the fast passives shift every match. |
| slowdev_fastpas | ss | bcs | bcs | wcs | 85 | 1.425 | 1.08 | (b1) slow transistors, fast passives, hot at low supply, where gain is least. |
| fastdev_slowpas | ff | wcs | wcs | bcs | 0 | 1.575 | 1.32 | (b2) fast transistors, slow passives, cold at high supply, where stability is least. |
| slow_cold_high | ss | wcs | wcs | wcs | 0 | 1.575 | 1.32 | (c) slow and cold at high supply: the most V_CE on the coldest slow device. |

## Figures (schematic)

| row | figure | at | limit | fast_hot_low | slowdev_fastpas | fastdev_slowpas | slow_cold_high |
|---|---|---|---|---|---|---|---|
| s21_high | sp.s21_db | lb_scale=1.0 range_high=1 | at least 6 dB | 20.8 | -2.42 | 25.66 | 3.136 |
| s21_low | sp.s21_db | lb_scale=1.0 range_high=0 | at least 2 dB | 16.56 | -5.948 | 22.1 | 0.1066 |
| nf_high | sp.nf_db | lb_scale=1.0 range_high=1 | at most 15 dB | 9.09 | 16.81 | 8.618 | 14.43 |
| s11_high | sp.s11_max_db | lb_scale=1.0 range_high=1 | at most -6 dB | -11.92 | -15.4 | -11.18 | -11.67 |
| s11_low | sp.s11_max_db | lb_scale=1.0 range_high=0 | at most -6 dB | -18.6 | -12.43 | -15.51 | -9.886 |
| k_high | sp.k_min | lb_scale=1.0 range_high=1 | at least 1 | 30.04 | 1057 | 0.7633 | 497.8 |
| k_high | sp.k_min | lb_scale=1.4 range_high=1 | at least 1 | -3.139 | 615.3 | -5.285 | 175.8 |
| mu_high | sp.mu_min | lb_scale=1.0 range_high=1 | at least 1 | 1.037 | 1.04 | 0.9182 | 1.035 |
| mu_high | sp.mu_min | lb_scale=1.4 range_high=1 | at least 1 | -1.555 | 1.041 | -1.566 | 1.036 |
| k_low | sp.k_min | lb_scale=1.0 range_high=0 | at least 1 | 106.5 | 2210 | 17.95 | 872.8 |
| k_low | sp.k_min | lb_scale=1.4 range_high=0 | at least 1 | 15.72 | 1241 | -1.705 | 349.9 |
| mu_low | sp.mu_min | lb_scale=1.0 range_high=0 | at least 1 | 1.037 | 1.04 | 1.033 | 1.035 |
| mu_low | sp.mu_min | lb_scale=1.4 range_high=0 | at least 1 | 1.037 | 1.04 | -1.617 | 1.035 |
| power_high | power.p_mw | lb_scale=1.0 range_high=1 | at most 60 mW | 51.56 | 45.6 | 61.17 | 53.49 |
| power_low | power.p_mw | lb_scale=1.0 range_high=0 | at most 32 mW | 26.95 | 25.4 | 31.45 | 29.16 |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=1 | at most 1.6 V | 1.415 | 1.416 | 1.565 | 1.566 |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=0 | at most 1.6 V | 1.415 | 1.416 | 1.565 | 1.566 |

## What misses (signoff's status at each crossing)

- fast_hot_low: k_high (least Rollett K from 1 to 400 GHz, high range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -3.1392 at lb_scale=1.4 range_high=1 (figures: 30.04 at lb_scale=1.0 range_high=1; -3.139 at lb_scale=1.4 range_high=1)
- fast_hot_low: mu_high (least mu from 1 to 400 GHz, high range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -1.5548 at lb_scale=1.4 range_high=1 (figures: 1.037 at lb_scale=1.0 range_high=1; -1.555 at lb_scale=1.4 range_high=1)
- slowdev_fastpas: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst -2.4202 dB at lb_scale=1.0 range_high=1
- slowdev_fastpas: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst -5.9484 dB at lb_scale=1.0 range_high=0
- slowdev_fastpas: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed on the schematic; worst 16.806 dB at lb_scale=1.0 range_high=1
- fastdev_slowpas: k_high (least Rollett K from 1 to 400 GHz, high range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -5.2847 at lb_scale=1.4 range_high=1 (figures: 0.7633 at lb_scale=1.0 range_high=1; -5.285 at lb_scale=1.4 range_high=1)
- fastdev_slowpas: mu_high (least mu from 1 to 400 GHz, high range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -1.5662 at lb_scale=1.4 range_high=1 (figures: 0.9182 at lb_scale=1.0 range_high=1; -1.566 at lb_scale=1.4 range_high=1)
- fastdev_slowpas: k_low (least Rollett K from 1 to 400 GHz, low range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -1.7053 at lb_scale=1.4 range_high=0 (figures: 17.95 at lb_scale=1.0 range_high=0; -1.705 at lb_scale=1.4 range_high=0)
- fastdev_slowpas: mu_low (least mu from 1 to 400 GHz, low range, base inductances at 1.0 and 1.4 times their chosen values), at least 1: missed on the schematic; worst -1.6174 at lb_scale=1.4 range_high=0 (figures: 1.033 at lb_scale=1.0 range_high=0; -1.617 at lb_scale=1.4 range_high=0)
- fastdev_slowpas: power_high (supply power, reference current included, high range (the specification binds it at typical)), at most 60 mW: missed on the schematic; worst 61.172 mW at lb_scale=1.0 range_high=1
- slow_cold_high: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst 3.1357 dB at lb_scale=1.0 range_high=1
- slow_cold_high: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst 0.10656 dB at lb_scale=1.0 range_high=0
