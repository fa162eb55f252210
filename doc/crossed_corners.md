# COBIA at crossed corners

Made by `make crossed` (not in CI), which ran, for each crossing NAME below:

    signoff sim signoff/crossed/cobia_crossed.toml sp power -j 2 --corner NAME --out build/signoff/crossed/NAME

then `python3 -m cobia.crossed doc` on the runs.  Source: git 610bf18-dirty; written 2026-12-20.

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
| s21_high | sp.s21_db | lb_scale=1.0 range_high=1 | at least 6 dB | -11.55 | -19.91 | -7.981 | -14.51 |
| s21_low | sp.s21_db | lb_scale=1.0 range_high=0 | at least 2 dB | -13.86 | -22.59 | -9.866 | -16.72 |
| nf_high | sp.nf_db | lb_scale=1.0 range_high=1 | at most 15 dB | 16.82 | 25 | 14.92 | 21.37 |
| s11_high | sp.s11_max_db | lb_scale=1.0 range_high=1 | at most -6 dB | -9.095 | -19.83 | -9.874 | -19.65 |
| s11_low | sp.s11_max_db | lb_scale=1.0 range_high=0 | at most -6 dB | -13.87 | -17.46 | -14.4 | -14.34 |
| k_high | sp.k_min | lb_scale=1.0 range_high=1 | at least 1 | 346 | 5976 | 128.7 | 2438 |
| k_high | sp.k_min | lb_scale=1.4 range_high=1 | at least 1 | 298 | 7887 | 71.45 | 3203 |
| mu_high | sp.mu_min | lb_scale=1.0 range_high=1 | at least 1 | 1.046 | 1.046 | 1.042 | 1.042 |
| mu_high | sp.mu_min | lb_scale=1.4 range_high=1 | at least 1 | 1.046 | 1.046 | 1.042 | 1.042 |
| k_low | sp.k_min | lb_scale=1.0 range_high=0 | at least 1 | 644.6 | 1.008e+04 | 221.8 | 3648 |
| k_low | sp.k_min | lb_scale=1.4 range_high=0 | at least 1 | 559 | 1.389e+04 | 147.6 | 4541 |
| mu_low | sp.mu_min | lb_scale=1.0 range_high=0 | at least 1 | 1.046 | 1.046 | 1.042 | 1.042 |
| mu_low | sp.mu_min | lb_scale=1.4 range_high=0 | at least 1 | 1.046 | 1.046 | 1.042 | 1.042 |
| power_high | power.p_mw | lb_scale=1.0 range_high=1 | at most 60 mW | 51.79 | 45.98 | 61.31 | 53.75 |
| power_low | power.p_mw | lb_scale=1.0 range_high=0 | at most 32 mW | 27.14 | 25.65 | 31.64 | 29.37 |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=1 | at most 1.6 V | 1.415 | 1.416 | 1.565 | 1.566 |
| vce_peak | power.vce_peak_v | lb_scale=1.0 range_high=0 | at most 1.6 V | 1.415 | 1.416 | 1.565 | 1.566 |

## What misses (signoff's status at each crossing)

- fast_hot_low: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst -11.547 dB at lb_scale=1.0 range_high=1
- fast_hot_low: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst -13.857 dB at lb_scale=1.0 range_high=0
- fast_hot_low: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed on the schematic; worst 16.815 dB at lb_scale=1.0 range_high=1
- slowdev_fastpas: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst -19.909 dB at lb_scale=1.0 range_high=1
- slowdev_fastpas: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst -22.585 dB at lb_scale=1.0 range_high=0
- slowdev_fastpas: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed on the schematic; worst 24.998 dB at lb_scale=1.0 range_high=1
- fastdev_slowpas: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst -7.9812 dB at lb_scale=1.0 range_high=1
- fastdev_slowpas: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst -9.8664 dB at lb_scale=1.0 range_high=0
- fastdev_slowpas: power_high (supply power, reference current included, high range (the specification binds it at typical)), at most 60 mW: missed on the schematic; worst 61.314 mW at lb_scale=1.0 range_high=1
- slow_cold_high: s21_high (S21 at 245 GHz, high range), at least 6 dB: missed on the schematic; worst -14.506 dB at lb_scale=1.0 range_high=1
- slow_cold_high: s21_low (S21 at 245 GHz, low range), at least 2 dB: missed on the schematic; worst -16.719 dB at lb_scale=1.0 range_high=0
- slow_cold_high: nf_high (noise figure at 245 GHz, high range), at most 15 dB: missed on the schematic; worst 21.372 dB at lb_scale=1.0 range_high=1
