# One CB stage and the four-stage bound, every corner

Made by `python3 -m cobia.stage bound --out doc/` (`make bound`, 2026-12-20), which runs `signoff sim signoff/cobia.toml stage --corner C` for C in tt, slow_hot, slow_cold, fast_cold and merges the runs. Schematic-level stage bench (cobia.stage, ngspice with the kit's models; no layout). Every variant, bias and LB_total: the runs' stage_CORNER.csv; the bound: stage_bound.csv beside this file.

The stage: npn13G2 in common base, emitter port 1, collector port 2, base to its RF ground through LB_total (lq, Q = 10 at 245 GHz; `ideal` is Q = 1e+06), substrate on that ground; emitter at 0 V, collector at the corner's vdd, self-heating on; the same current a stage at every corner: high 8.3 mA (Nx = 4), low 4.2 mA (Nx = 4), high_pmax 9.5 mA (Nx = 4), low_pmax 4.85 mA (Nx = 4), high_nx6 12.45 mA (Nx = 6). high and low are the first circuit's currents; high_pmax and low_pmax are about where the typical power rows (60 and 32 mW) would be reached; high_nx6 is 1.5 x the high range's current at its density.

With passives: each stage n embedded in its emitter shunt line TLsh n (emitter to ground) and its collector load line TLload n (collector to an ideal RF short), both tline z0 = 50 ohm, eeff 3.1, at line Q 20 and 40 (40 is the Q spice/lumped.spice stated when the bench ran; 20 the first circuit's), with LB_total as lq Q = 10. Line lengths as spice/cobia.spice had them when the bench ran: cb_sh1 = 140 cb_ld1 = 65.9 cb_sh2 = 95.5 cb_ld2 = 68.4 cb_sh3 = 119.6 cb_ld3 = 67.3 cb_sh4 = 97.8 cb_ld4 = 63.4. Not included: the in-core runs (cb_le, cb_lc and the rest, from the drawing), the coupling caps and series lines TLser, the banks' and taps' own loss, the input and output matches, the vcc rail. A bound on S21: for stable stages a cascade's gain is at most the product of its stages' MAG.

## The stage at 245 GHz

MAG (dB) of the bare stage against LB_total; a value with * is MSG = |S21/S12| (K(245 GHz) <= 1 or |Delta| >= 1 there).

| corner | bias | 0 pH | 1 pH | 2 pH | 3 pH | 4 pH | 6 pH | 8 pH |
|---|---|---|---|---|---|---|---|---|
| tt | high | 4.75 | 5.11 | 5.59 | 6.27 | 7.65 | 7.87* | 6.84* |
| tt | low | 3.92 | 4.18 | 4.49 | 4.89 | 5.44 | 7.79* | 6.78* |
| tt | high_pmax | 4.83 | 5.21 | 5.70 | 6.43 | 8.14 | 7.86* | 6.83* |
| tt | low_pmax | 4.15 | 4.43 | 4.78 | 5.23 | 5.89 | 7.82* | 6.80* |
| tt | high_nx6 | 5.03 | 5.68 | 6.80 | 8.62* | 7.82* | 6.32* | 5.01* |
| slow_hot | high | 1.07 | 1.14 | 1.22 | 1.30 | 1.39 | 1.63 | 1.98 |
| slow_hot | low | 0.23 | 0.26 | 0.28 | 0.31 | 0.33 | 0.40 | 0.48 |
| slow_hot | high_pmax | 1.13 | 1.20 | 1.28 | 1.37 | 1.47 | 1.73 | 2.11 |
| slow_hot | low_pmax | 0.47 | 0.51 | 0.54 | 0.58 | 0.63 | 0.73 | 0.87 |
| slow_hot | high_nx6 | 1.35 | 1.46 | 1.59 | 1.75 | 1.96 | 2.69 | 3.88* |
| slow_cold | high | 2.61 | 2.77 | 2.97 | 3.20 | 3.49 | 4.39 | 6.21* |
| slow_cold | low | 1.89 | 2.00 | 2.13 | 2.27 | 2.44 | 2.89 | 3.70 |
| slow_cold | high_pmax | 2.66 | 2.83 | 3.03 | 3.27 | 3.57 | 4.55 | 6.19* |
| slow_cold | low_pmax | 2.09 | 2.22 | 2.36 | 2.53 | 2.72 | 3.27 | 4.38 |
| slow_cold | high_nx6 | 2.90 | 3.18 | 3.55 | 4.08 | 5.03 | 5.70* | 4.38* |
| fast_cold | high | 8.26 | 9.55 | 11.35* | 10.75* | 10.10* | 8.84* | 7.73* |
| fast_cold | low | 7.31 | 8.12 | 9.74 | 10.64* | 10.02* | 8.79* | 7.69* |
| fast_cold | high_pmax | 8.37 | 9.76 | 11.35* | 10.74* | 10.09* | 8.84* | 7.72* |
| fast_cold | low_pmax | 7.56 | 8.45 | 11.17 | 10.68* | 10.04* | 8.81* | 7.71* |
| fast_cold | high_nx6 | 8.61 | 11.51* | 10.68* | 9.72* | 8.81* | 7.20* | 5.86* |

K at 245 GHz of the bare stage against LB_total (pH; with the 1.4 x points).

| corner | bias | 0 | 1 | 1.4 | 2 | 2.8 | 3 | 4 | 4.2 | 5.6 | 6 | 8 | 8.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1.98 | 1.79 | 1.69 | 1.54 | 1.33 | 1.28 | 1.05 | 1.00 | 0.73 | 0.67 | 0.41 | 0.36 |
| tt | low | 2.25 | 2.07 | 1.98 | 1.83 | 1.62 | 1.57 | 1.32 | 1.28 | 0.98 | 0.91 | 0.63 | 0.58 |
| tt | high_pmax | 1.95 | 1.76 | 1.66 | 1.51 | 1.30 | 1.25 | 1.02 | 0.97 | 0.71 | 0.64 | 0.38 | 0.34 |
| tt | low_pmax | 2.18 | 1.99 | 1.90 | 1.75 | 1.54 | 1.49 | 1.25 | 1.20 | 0.91 | 0.84 | 0.56 | 0.52 |
| tt | high_nx6 | 1.83 | 1.54 | 1.40 | 1.18 | 0.92 | 0.86 | 0.61 | 0.57 | 0.33 | 0.27 | 0.08 | 0.06 |
| slow_hot | high | 2.84 | 2.73 | 2.67 | 2.56 | 2.39 | 2.35 | 2.13 | 2.08 | 1.79 | 1.71 | 1.38 | 1.32 |
| slow_hot | low | 3.26 | 3.17 | 3.11 | 3.00 | 2.84 | 2.80 | 2.57 | 2.52 | 2.21 | 2.12 | 1.76 | 1.69 |
| slow_hot | high_pmax | 2.80 | 2.69 | 2.63 | 2.52 | 2.35 | 2.31 | 2.09 | 2.04 | 1.75 | 1.67 | 1.34 | 1.29 |
| slow_hot | low_pmax | 3.14 | 3.04 | 2.98 | 2.88 | 2.71 | 2.67 | 2.44 | 2.40 | 2.09 | 2.01 | 1.65 | 1.59 |
| slow_hot | high_nx6 | 2.62 | 2.44 | 2.34 | 2.17 | 1.93 | 1.87 | 1.59 | 1.54 | 1.23 | 1.16 | 0.89 | 0.85 |
| slow_cold | high | 2.56 | 2.40 | 2.31 | 2.17 | 1.97 | 1.91 | 1.66 | 1.61 | 1.30 | 1.22 | 0.90 | 0.84 |
| slow_cold | low | 2.86 | 2.71 | 2.63 | 2.50 | 2.29 | 2.24 | 1.98 | 1.92 | 1.60 | 1.51 | 1.16 | 1.11 |
| slow_cold | high_pmax | 2.53 | 2.37 | 2.28 | 2.14 | 1.94 | 1.88 | 1.63 | 1.58 | 1.27 | 1.19 | 0.87 | 0.82 |
| slow_cold | low_pmax | 2.77 | 2.62 | 2.54 | 2.40 | 2.20 | 2.15 | 1.89 | 1.83 | 1.51 | 1.43 | 1.09 | 1.03 |
| slow_cold | high_nx6 | 2.35 | 2.10 | 1.97 | 1.76 | 1.48 | 1.41 | 1.12 | 1.07 | 0.78 | 0.71 | 0.47 | 0.44 |
| fast_cold | high | 1.40 | 1.14 | 1.02 | 0.85 | 0.63 | 0.58 | 0.36 | 0.32 | 0.10 | 0.05 | -0.13 | -0.16 |
| fast_cold | low | 1.61 | 1.35 | 1.24 | 1.06 | 0.83 | 0.78 | 0.55 | 0.51 | 0.27 | 0.21 | 0.01 | -0.03 |
| fast_cold | high_pmax | 1.38 | 1.12 | 1.00 | 0.82 | 0.60 | 0.56 | 0.34 | 0.30 | 0.08 | 0.04 | -0.15 | -0.18 |
| fast_cold | low_pmax | 1.55 | 1.29 | 1.18 | 1.00 | 0.78 | 0.73 | 0.50 | 0.46 | 0.22 | 0.17 | -0.03 | -0.06 |
| fast_cold | high_nx6 | 1.31 | 0.92 | 0.75 | 0.53 | 0.28 | 0.23 | 0.03 | -0.01 | -0.18 | -0.21 | -0.34 | -0.36 |

U, least K (1 to 400 GHz) and NFmin of the bare stage, at LB_total 0 and 3 pH; dT is the device's self-heating.

| corner | bias | I_C mA | dT K | U 0 pH | U 3 pH | least K 0 pH | least K 3 pH | NFmin 0 pH | NFmin 3 pH |
|---|---|---|---|---|---|---|---|---|---|
| tt | high | 8.30 | 40.6 | 4.08 | 4.06 | 0.16 | 0.15 | 7.49 | 7.83 |
| tt | low | 4.20 | 20.6 | 3.38 | 3.36 | 0.32 | 0.28 | 6.70 | 7.01 |
| tt | high_pmax | 9.50 | 46.5 | 4.15 | 4.12 | 0.11 | 0.11 | 7.75 | 8.10 |
| tt | low_pmax | 4.85 | 23.8 | 3.57 | 3.56 | 0.30 | 0.26 | 6.82 | 7.13 |
| tt | high_nx6 | 12.45 | 42.3 | 4.27 | 4.19 | 0.16 | 0.16 | 7.52 | 8.04 |
| slow_hot | high | 8.30 | 38.7 | 0.92 | 0.94 | 0.10 | 0.10 | 9.38 | 9.81 |
| slow_hot | low | 4.20 | 19.6 | 0.20 | 0.23 | 0.27 | 0.26 | 8.60 | 8.99 |
| slow_hot | high_pmax | 9.50 | 44.3 | 0.97 | 0.99 | 0.08 | 0.07 | 9.66 | 10.09 |
| slow_hot | low_pmax | 4.85 | 22.6 | 0.40 | 0.43 | 0.24 | 0.23 | 8.70 | 9.10 |
| slow_hot | high_nx6 | 12.45 | 40.3 | 1.14 | 1.13 | 0.10 | 0.10 | 9.41 | 10.06 |
| slow_cold | high | 8.30 | 38.6 | 2.28 | 2.29 | 0.08 | 0.08 | 8.62 | 9.01 |
| slow_cold | low | 4.20 | 19.5 | 1.65 | 1.66 | 0.23 | 0.22 | 7.78 | 8.14 |
| slow_cold | high_pmax | 9.50 | 44.2 | 2.32 | 2.33 | 0.06 | 0.06 | 8.89 | 9.29 |
| slow_cold | low_pmax | 4.85 | 22.6 | 1.82 | 1.84 | 0.20 | 0.19 | 7.91 | 8.26 |
| slow_cold | high_nx6 | 12.45 | 40.2 | 2.51 | 2.47 | 0.09 | 0.08 | 8.64 | 9.24 |
| fast_cold | high | 8.30 | 42.6 | 6.97 | 6.88 | 0.26 | 0.15 | 5.95 | 6.23 |
| fast_cold | low | 4.20 | 21.6 | 6.26 | 6.18 | 0.32 | 0.21 | 5.22 | 5.46 |
| fast_cold | high_pmax | 9.50 | 48.8 | 7.04 | 6.95 | 0.23 | 0.14 | 6.18 | 6.47 |
| fast_cold | low_pmax | 4.85 | 24.9 | 6.45 | 6.37 | 0.31 | 0.20 | 5.33 | 5.58 |
| fast_cold | high_nx6 | 12.46 | 44.4 | 7.12 | 6.95 | 0.28 | 0.05 | 5.98 | 6.40 |

The bare stage's least K lies below the band (1 to 122 GHz for LB_total up to 4 pH), where a common-base device between 50 ohm ports is potentially unstable; in the circuit the emitter shunt line and the collector load line short both ports there: embedded in them (LB_total 0) its least K over 1 to 400 GHz is 1.41 or more at every corner.

## Common base against the first tables' common emitter

U at 245 GHz (dB) of one device at the same bias: `ce` is common emitter with the substrate on the emitter's ground, the connection of the first device tables; `cb` is the bare stage at LB_total = 0 (common base, substrate on the base's RF ground); `tables` is doc/npn13g2_tables.csv, now made in common base (at V_CE 1.5 V at every corner, where the bench has the corner's vdd), at the same I_C.

| corner | bias | U ce | U cb | ce - cb | U tables (cb) |
|---|---|---|---|---|---|
| tt | high | 4.86 | 4.08 | 0.77 | 4.08 |
| tt | low | 4.15 | 3.38 | 0.77 | 3.38 |
| tt | high_pmax | 4.91 | 4.15 | 0.77 | 4.14 |
| tt | low_pmax | 4.34 | 3.57 | 0.77 | 3.57 |
| tt | high_nx6 | 4.92 | 4.27 | 0.65 | - |
| slow_hot | high | 1.61 | 0.92 | 0.69 | 0.97 |
| slow_hot | low | 0.86 | 0.20 | 0.66 | 0.25 |
| slow_hot | high_pmax | 1.65 | 0.97 | 0.69 | 1.03 |
| slow_hot | low_pmax | 1.07 | 0.40 | 0.67 | 0.46 |
| slow_hot | high_nx6 | 1.71 | 1.14 | 0.57 | - |
| slow_cold | high | 3.08 | 2.28 | 0.80 | 2.32 |
| slow_cold | low | 2.43 | 1.65 | 0.78 | 1.69 |
| slow_cold | high_pmax | 3.12 | 2.32 | 0.80 | 2.37 |
| slow_cold | low_pmax | 2.61 | 1.82 | 0.79 | 1.87 |
| slow_cold | high_nx6 | 3.18 | 2.51 | 0.67 | - |
| fast_cold | high | 7.77 | 6.97 | 0.80 | 6.93 |
| fast_cold | low | 7.07 | 6.26 | 0.81 | 6.22 |
| fast_cold | high_pmax | 7.83 | 7.04 | 0.79 | 7.01 |
| fast_cold | low_pmax | 7.26 | 6.45 | 0.81 | 6.41 |
| fast_cold | high_nx6 | 7.79 | 7.12 | 0.67 | - |

## The four-stage bound

LB_total is the largest of 0, 1, 2, 3, 4, 6, 8 pH whose x 1.4 keeps the bare stage's K(245 GHz) > 1 at fast_cold (checked up to 6 pH), for each bias. Lossless: 4 x the stage's MAG (LB_total Q 10; a lossless embedding leaves MAG unchanged); also at LB_total = 0 and with an ideal LB_total. Q n: the sum of the four embedded stages' MAG with lines of Q n. NF: Friis over the stages' NFmin with each stage's MAG as its available gain (a lower bound: no match gives more gain or less noise). dB throughout; * marks a bound that holds an MSG.

| corner | bias | LB_total pH | K(245) | stage MAG | 4 x MAG at 0 pH | 4 x MAG | 4 x MAG ideal LB | Q 20 | Q 40 | stage NFmin | NF lossless | NF Q 20 | NF Q 40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1 | 1.79 | 5.11 | 18.99 | 20.46 | 20.73 | 13.48 | 16.60 | 7.60 | 8.93 | 10.05 | 9.48 |
| slow_hot | high | 1 | 2.73 | 1.14 | 4.30 | 4.57 | 4.79 | -0.40 | 1.92 | 9.52 | 13.69 | 15.62 | 14.66 |
| slow_cold | high | 1 | 2.40 | 2.77 | 10.42 | 11.09 | 11.33 | 5.69 | 8.19 | 8.75 | 11.36 | 12.86 | 12.10 |
| fast_cold | high | 1 | 1.14 | 9.55 | 33.06 | 38.21 | 38.52 | 25.90 | 30.60 | 6.04 | 6.43 | 7.21 | 6.83 |
| tt | low | 1 | 2.07 | 4.18 | 15.68 | 16.71 | 16.97 | 9.45 | 12.70 | 6.80 | 8.45 | 9.99 | 9.21 |
| slow_hot | low | 1 | 3.17 | 0.26 | 0.93 | 1.02 | 1.24 | -4.33 | -1.84 | 8.73 | 13.93 | 16.46 | 15.20 |
| slow_cold | low | 1 | 2.71 | 2.00 | 7.56 | 8.01 | 8.24 | 2.27 | 4.92 | 7.90 | 11.06 | 13.03 | 12.04 |
| fast_cold | low | 1 | 1.35 | 8.12 | 29.24 | 32.47 | 32.78 | 21.16 | 25.75 | 5.29 | 5.82 | 6.85 | 6.33 |
| tt | high_pmax | 0 | 1.95 | 4.83 | 19.30 | 19.30 | 19.30 | 12.77 | 15.72 | 7.75 | 9.19 | 10.31 | 9.74 |
| slow_hot | high_pmax | 0 | 2.80 | 1.13 | 4.53 | 4.53 | 4.53 | -0.35 | 1.93 | 9.66 | 13.85 | 15.74 | 14.79 |
| slow_cold | high_pmax | 0 | 2.53 | 2.66 | 10.63 | 10.63 | 10.63 | 5.39 | 7.82 | 8.89 | 11.61 | 13.09 | 12.34 |
| fast_cold | high_pmax | 0 | 1.38 | 8.37 | 33.50 | 33.50 | 33.50 | 23.96 | 27.96 | 6.18 | 6.71 | 7.46 | 7.09 |
| tt | low_pmax | 1 | 1.99 | 4.43 | 16.58 | 17.71 | 17.97 | 10.50 | 13.72 | 6.92 | 8.47 | 9.89 | 9.17 |
| slow_hot | low_pmax | 1 | 3.04 | 0.51 | 1.89 | 2.02 | 2.24 | -3.25 | -0.80 | 8.83 | 13.71 | 16.08 | 14.90 |
| slow_cold | low_pmax | 1 | 2.62 | 2.22 | 8.37 | 8.87 | 9.10 | 3.20 | 5.82 | 8.02 | 11.01 | 12.85 | 11.92 |
| fast_cold | low_pmax | 1 | 1.29 | 8.45 | 30.23 | 33.82 | 34.13 | 22.33 | 26.95 | 5.41 | 5.89 | 6.86 | 6.38 |
| tt | high_nx6 | 0 | 1.83 | 5.03 | 20.14 | 20.14 | 20.14 | 15.11 | 17.42 | 7.52 | 8.87 | 9.64 | 9.25 |
| slow_hot | high_nx6 | 0 | 2.62 | 1.35 | 5.41 | 5.41 | 5.41 | 1.72 | 3.47 | 9.41 | 13.34 | 14.66 | 14.00 |
| slow_cold | high_nx6 | 0 | 2.35 | 2.90 | 11.61 | 11.61 | 11.61 | 7.63 | 9.51 | 8.64 | 11.16 | 12.18 | 11.67 |
| fast_cold | high_nx6 | 0 | 1.31 | 8.61 | 34.44 | 34.44 | 34.44 | 26.74 | 30.04 | 5.98 | 6.47 | 7.00 | 6.74 |

## Analysis

Device tables. They were made in common emitter with the substrate on the emitter's ground; at the high range's current that read U 0.69 to 0.80 dB a stage above the common-base stage that COBIA runs, at every corner. They are now made in common base, substrate on the base's RF ground.

s21_high (>= 6 dB). Four-stage bounds (dB, lossless / lines at Q 20 / lines at Q 40) at the range's current and at the power rows' ceiling: tt: high 20.46 / 13.48 / 16.60, high_pmax 19.30 / 12.77 / 15.72; slow_hot: high 4.57 / -0.40 / 1.92, high_pmax 4.53 / -0.35 / 1.93; slow_cold: high 11.09 / 5.69 / 8.19, high_pmax 10.63 / 5.39 / 7.82; fast_cold: high 38.21 / 25.90 / 30.60, high_pmax 33.50 / 23.96 / 27.96. Out of reach of four stages within the power rows, lossless: slow_hot; lines at Q 20: slow_hot, slow_cold; lines at Q 40: slow_hot.

s21_low (>= 2 dB). Four-stage bounds (dB, lossless / lines at Q 20 / lines at Q 40) at the range's current and at the power rows' ceiling: tt: low 16.71 / 9.45 / 12.70, low_pmax 17.71 / 10.50 / 13.72; slow_hot: low 1.02 / -4.33 / -1.84, low_pmax 2.02 / -3.25 / -0.80; slow_cold: low 8.01 / 2.27 / 4.92, low_pmax 8.87 / 3.20 / 5.82; fast_cold: low 32.47 / 21.16 / 25.75, low_pmax 33.82 / 22.33 / 26.95. Out of reach of four stages within the power rows, lossless: no corner, with under 1 dB to spare at slow_hot (0.02 dB); lines at Q 20: slow_hot; lines at Q 40: slow_hot.

Current. The bound holds each range's current at every corner; the power rows are judged at tt only, so a bias that raised the current at slow_hot alone would move it: Nx = 6 at 1.5 x the high range's current (about 75 mW, over the 60 mW row at tt) gives a lossless bound of tt 20.14 dB, slow_hot 5.41 dB, slow_cold 11.61 dB, fast_cold 34.44 dB.

Noise at slow_hot, high range. Friis over four stages' NFmin (9.52 dB a bare stage) and MAG gives at least 13.69 dB with lossless lines, 15.62 dB with lines at Q 20, 14.66 dB with lines at Q 40, against nf_high <= 15 dB: 0.34 dB of room with the stated Q (40); 1.31 dB of room with lossless lines. The input match's loss adds to each whole, since it comes before any gain.

Base inductance. At slow_hot the stage's MAG (high_pmax) grows with LB_total to 2.11 dB at 8 pH (8.44 dB for four, lossless); four stages reach 6 dB lossless from 6 pH, while K(245 GHz) at fast_cold with LB_total x 1.4 is 1 or less from 1 pH on: the base inductance that would buy the gain at slow_hot is the one that makes fast_cold unstable, unless the bias follows the corner.
