# COBIA: gain, noise and stability against the base inductance

Made by `make sweep` (not in CI): `python3 -m cobia.sweep run` (simulations run 2026-12-20, source git 4a19c0e-dirty, 35 minutes wall time, 6 simulations at once), then `python3 -m cobia.sweep doc` (written 2026-12-20).  Every figure is from `signoff sim signoff/cobia.toml` on the **extracted core**: signoff/cobia.toml's layout key, cobia_core extracted from build/layout/cobia_core.gds (`make layout`); `doc` checks that every run's netlist is the extracted one.  The data: [lb_sweep.csv](lb_sweep.csv), one row for each corner, range and L.

## Summary

- S21 (sp, transistors) against L at tt, buildable points: high range +0.56 dB/pH (7.94 dB at 2 pH to 9.59 dB at 5 pH); low range +0.52 dB/pH (3.91 dB at 2 pH to 5.46 dB at 5 pH).
- S21 (sp, transistors) against L at fast_cold, buildable points: high range +1.46 dB/pH (17.67 dB at 2 pH to 21.94 dB at 5 pH); low range +1.45 dB/pH (14.01 dB at 2 pH to 18.28 dB at 5 pH).
- K (sp) below 1: fast_cold high: 5.0 pH; fastdev_slowpas high: 5.0 pH.
- mu (sp) below 1: fast_cold high: 5.0 pH; fastdev_slowpas high: 5.0 pH.
- The model's K below 1: fast_cold high: 4.0 to 5.0 pH; fast_cold low: 5.0 pH; fastdev_slowpas high: 4.0 to 5.0 pH; fastdev_slowpas low: 5.0 pH. The model's K is not a stability figure: it leaves out the paths between blocks outside the cuts (chiefly the vcc rail, about -28 dB), which load the chain near its gain peak at the fast corners, where the cascade's S21 runs above the transistors' (its agreement row judges 245 GHz alone). Stability here is the sp bench's K and mu and the kick bench's ring-down.
- Kick bench: 8 points with least K under 2; 8 gave a ring_ratio, 0 over 0.1, worst 0.000998.
- Model S21 within 1 dB of the transistors at 70 of the 70 points where the model ran.
- Failures: 20 points (listed at the end).

## What was swept, and why

The base inductance is the technique: inductance from each grounded base to its bank's RF ground turns the stage's emitter resistance negative, which raises its gain and lowers its stability.  LB_total,n (`.param cb_lbt1..cb_lbt4` in spice/cobia.spice) is all of it in stage n: the drawn via stack, bank bus and bank plates (the fixed part, spice/cobia_drawn.spice) and the lumped LBn = lb_scale x LB_total,n - the fixed part.  The sweep sets all four LB_total to one value L, L = 1.0 to 5.0 pH in 0.5 pH steps, lb_scale 1.0, both ranges (range_high 1 and 0), at every corner of signoff/cobia.toml (tt, slow_hot, slow_cold, fast_cold, fastdev_slowpas), to show how much gain each picohenry buys and where the chain stops being stable.

The chosen values are cb_lbt1..4 = 3.36, 3.00, 2.87, 2.99 pH; the grid point 3.0 pH stands for them ("chosen" in the table; the yellow band in the plot).  The drawn fixed parts are 1.835, 1.749, 1.710, 1.703 pH (stages 1 to 4).  At L under 1.835 pH some LBn is negative: such points ("below the drawn base path: what-if"; grey in the plot) are not buildable with today's drawing and stand for a shorter drawn base path.  Of the 20 such points, the sp bench gave S21 at 20 and NF at 0 (not a number at 20); the model gave figures at 0 (it failed at 20 with: "the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity").  A negative lq is a negative resistance as well (its loss, 2 pi f L / Q, scales with L), and ngspice's S-parameter noise analysis gives NaN for a circuit with any negative resistor (a two-port of 10 and -5 ohm in series does the same).

## How it was made, and which bench gives which figure

For each L, one call (one at a time):

    signoff sim signoff/cobia.toml sp model --samples 0 --at lb_scale=1.0 --at range_high=1,0 --at cb_lbt1=L --at cb_lbt2=L --at cb_lbt3=L --at cb_lbt4=L --out build/signoff/sweep/lbt_<L> -j 6

then the kick bench at each (corner, range, L) whose least K is under 2 (the model's k_model_min, or the sp bench's k_min where the model run failed), the least K first, at most 20 runs, one call for each (its ring_ratio from the call's spec/values.csv):

    signoff sim signoff/cobia.toml kick --corner C --at lb_scale=1.0 --at range_high=R --at cb_lbt1=L ... --at cb_lbt4=L --out build/signoff/sweep/kick_<C>_lbt_<L>_<range> -j 6

- **sp** (benches/sp.sp), the transistors on the extracted core: S21, NF at 245 GHz, the largest S11 from 240 to 250 GHz, the least K and mu from 1 to 400 GHz.
- **model** (cobia/model.py), the cascade of the four blocks' two-ports from one run of the cut chain on the extracted core: model S21 and NF at 245 GHz, the S21 error (|model - transistors|, the two from the same run), the model's 3-dB band round 245 GHz (empty where its S21 has none) and its least K from 1 to 400 GHz.
- **kick** (benches/kick.sp), the transistors on the extracted core in the time domain: ring_ratio, the largest late-to-early peak-to-peak ratio after a kick into each emitter.  A chain that settles reads at most 0.1 (the specification's limit); a sustained ring reads about 1 or more.

![S21 and least K against L](lb_sweep.png)

The plot (lb_sweep.png, from the same runs): S21 against L for each corner, high range left and low range right (solid: sp, transistors; dashed: model); below, the least K (solid: sp; dashed: model) on a symmetric log scale (linear between -1 and 1) with K = 1 marked; a red ring marks a kick run over the limit.

## S21 against L

| corner | range | S21 at 1 pH (dB) | S21 at 2 pH (dB) | S21 at 3 pH (dB) | S21 at 5 pH (dB) | S21 slope, buildable points (dB/pH) | K (sp) as L rises |
|---|---|---|---|---|---|---|---|
| tt | high | 7.104 | 7.936 | 8.672 | 9.59 | 0.556 | at least 1 throughout |
| tt | low | 3.164 | 3.907 | 4.576 | 5.465 | 0.524 | at least 1 throughout |
| slow_hot | high | -6.484 | -6.359 | -6.348 | -6.784 | -0.139 | at least 1 throughout |
| slow_hot | low | -11.06 | -10.96 | -10.95 | -11.32 | -0.119 | at least 1 throughout |
| slow_cold | high | -0.07968 | 0.2924 | 0.548 | 0.5562 | 0.0909 | at least 1 throughout |
| slow_cold | low | -3.859 | -3.538 | -3.318 | -3.311 | 0.0785 | at least 1 throughout |
| fast_cold | high | 16 | 17.67 | 19.38 | 21.94 | 1.46 | below 1 at 5.0 pH (0.572 at 5 pH; 3.91 at 4.5 pH) |
| fast_cold | low | 12.51 | 14.01 | 15.58 | 18.28 | 1.45 | at least 1 throughout |
| fastdev_slowpas | high | 16.57 | 18.22 | 19.88 | 22.25 | 1.37 | below 1 at 5.0 pH (0.672 at 5 pH; 4.15 at 4.5 pH) |
| fastdev_slowpas | low | 12.93 | 14.4 | 15.92 | 18.41 | 1.35 | at least 1 throughout |

The slope is the least-squares fit over the buildable points (L at or above the drawn fixed part).

## The model against the transistors (|S21 error| at most 1 dB)

- Agrees: tt high: 2.0 to 5.0 pH; tt low: 2.0 to 5.0 pH; slow_hot high: 2.0 to 5.0 pH; slow_hot low: 2.0 to 5.0 pH; slow_cold high: 2.0 to 5.0 pH; slow_cold low: 2.0 to 5.0 pH; fast_cold high: 2.0 to 5.0 pH; fast_cold low: 2.0 to 5.0 pH; fastdev_slowpas high: 2.0 to 5.0 pH; fastdev_slowpas low: 2.0 to 5.0 pH.
- Does not agree: nowhere.
- Largest error: 0.934 dB at fast_cold, high range, 2.0 pH.
- No model figure: tt high: 1.0 to 1.5 pH; tt low: 1.0 to 1.5 pH; slow_hot high: 1.0 to 1.5 pH; slow_hot low: 1.0 to 1.5 pH; slow_cold high: 1.0 to 1.5 pH; slow_cold low: 1.0 to 1.5 pH; fast_cold high: 1.0 to 1.5 pH; fast_cold low: 1.0 to 1.5 pH; fastdev_slowpas high: 1.0 to 1.5 pH; fastdev_slowpas low: 1.0 to 1.5 pH.

## Stability

The transistors are taken as unstable where the sp bench's K < 1 or mu < 1 (1 to 400 GHz, at the ports) or a kick's ring_ratio is over 0.1 (inside the chain, 50 ohm at both ports).  K < 1 at the ports says that some source or load would make the chain oscillate; the kick says whether it rings as terminated.

- fast_cold, high range, 5.0 pH: K 0.572, mu 0.9579; kick ring_ratio 0.000688: settles
- fastdev_slowpas, high range, 5.0 pH: K 0.672, mu 0.9631; kick ring_ratio 0.00069: settles

The model's K (the cascaded two-ports, without the paths between blocks outside the cuts) below 1 where the transistors' K is at least 1:

- fast_cold, high range, 4.0 pH: model K 0.01632, sp K 10.55; kick ring_ratio 0.000998
- fast_cold, high range, 4.5 pH: model K -1.212, sp K 3.905; kick ring_ratio 0.000796
- fast_cold, low range, 5.0 pH: model K -0.1122, sp K 8.54; kick ring_ratio 0.000403
- fastdev_slowpas, high range, 4.0 pH: model K -0.07735, sp K 11.09; kick ring_ratio 0.000968
- fastdev_slowpas, high range, 4.5 pH: model K -1.224, sp K 4.152; kick ring_ratio 0.000853
- fastdev_slowpas, low range, 5.0 pH: model K -0.1674, sp K 8.963; kick ring_ratio 0.0004

### Kick runs (least K under 2; at most 20, the least K first)

| corner | range | L (pH) | least K (source) | ring_ratio | settles |
|---|---|---|---|---|---|
| fast_cold | high | 5.0 | -1.535 (model) | 0.000688 | yes |
| fastdev_slowpas | high | 5.0 | -1.494 (model) | 0.00069 | yes |
| fastdev_slowpas | high | 4.5 | -1.224 (model) | 0.000853 | yes |
| fast_cold | high | 4.5 | -1.212 (model) | 0.000796 | yes |
| fastdev_slowpas | low | 5.0 | -0.1674 (model) | 0.0004 | yes |
| fast_cold | low | 5.0 | -0.1122 (model) | 0.000403 | yes |
| fastdev_slowpas | high | 4.0 | -0.07735 (model) | 0.000968 | yes |
| fast_cold | high | 4.0 | 0.01632 (model) | 0.000998 | yes |

## Figures

sp: S21, NF, S11 max, K, mu; model: model S21, NF, S21 error, BW, K; kick: ring_ratio.  All on the extracted core; an empty cell is a figure that the run did not give (the status says why).  least LBn is the most negative (or least) lumped LBn of the four stages.

| corner | range | L (pH) | least LBn (pH) | S21 (dB) | NF (dB) | S11 max (dB) | K | mu | model S21 (dB) | model NF (dB) | S21 error (dB) | model BW (GHz) | model K | ring_ratio | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1.0 what-if | -0.83 | 7.104 |  | -18.02 | 186.1 | 1.0439 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| tt | high | 1.5 what-if | -0.34 | 7.528 |  | -19.05 | 179 | 1.0439 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| tt | high | 2.0 | 0.17 | 7.936 | 13.49 | -19.97 | 170 | 1.0439 | 7.821 | 13.57 | 0.115 | 34.6 | 120.1 |  | ok |
| tt | high | 2.5 | 0.67 | 8.32 | 13.41 | -20.48 | 158.6 | 1.0439 | 8.141 | 13.49 | 0.179 | 33 | 93.98 |  | ok |
| tt | high | 3.0 (chosen) | 1.17 | 8.672 | 13.33 | -20.25 | 144.3 | 1.0439 | 8.42 | 13.41 | 0.251 | 31.2 | 71.61 |  | ok |
| tt | high | 3.5 | 1.67 | 8.982 | 13.25 | -19.19 | 126.9 | 1.0439 | 8.653 | 13.34 | 0.329 | 29.1 | 53.08 |  | ok |
| tt | high | 4.0 | 2.17 | 9.244 | 13.18 | -17.61 | 107 | 1.0439 | 8.833 | 13.27 | 0.411 | 26.7 | 38.28 |  | ok |
| tt | high | 4.5 | 2.67 | 9.448 | 13.11 | -15.84 | 72.42 | 1.0439 | 8.956 | 13.2 | 0.492 | 23.9 | 26.8 |  | ok |
| tt | high | 5.0 | 3.17 | 9.59 | 13.04 | -14.06 | 48.27 | 1.0439 | 9.02 | 13.13 | 0.57 |  | 18.13 |  | model: no 3-dB band round 245 GHz |
| tt | low | 1.0 what-if | -0.83 | 3.164 |  | -12.11 | 307.6 | 1.0439 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| tt | low | 1.5 what-if | -0.34 | 3.542 |  | -12.53 | 300.7 | 1.0439 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| tt | low | 2.0 | 0.17 | 3.907 | 14.19 | -12.96 | 290.8 | 1.0439 | 3.714 | 14.32 | 0.193 | 35.4 | 206.5 |  | ok |
| tt | low | 2.5 | 0.67 | 4.254 | 14.1 | -13.39 | 277.1 | 1.0439 | 4.014 | 14.23 | 0.24 | 34.2 | 170.5 |  | ok |
| tt | low | 3.0 (chosen) | 1.17 | 4.576 | 14.01 | -13.79 | 258.4 | 1.0439 | 4.283 | 14.14 | 0.293 | 32.9 | 137.9 |  | ok |
| tt | low | 3.5 | 1.67 | 4.865 | 13.93 | -14.12 | 234 | 1.0439 | 4.514 | 14.06 | 0.352 | 31.5 | 109.4 |  | ok |
| tt | low | 4.0 | 2.17 | 5.114 | 13.84 | -14.33 | 203.9 | 1.0439 | 4.701 | 13.97 | 0.413 | 29.9 | 85.16 |  | ok |
| tt | low | 4.5 | 2.67 | 5.316 | 13.76 | -14.36 | 156.7 | 1.0439 | 4.839 | 13.9 | 0.477 | 28.2 | 65.1 |  | ok |
| tt | low | 5.0 | 3.17 | 5.465 | 13.69 | -14.14 | 111.9 | 1.0439 | 4.925 | 13.82 | 0.54 | 26.3 | 48.8 |  | ok |
| slow_hot | high | 1.0 what-if | -0.83 | -6.484 |  | -7.906 | 792.8 | 1.0372 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_hot | high | 1.5 what-if | -0.34 | -6.409 |  | -7.974 | 790.6 | 1.0372 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_hot | high | 2.0 | 0.17 | -6.359 | 20.3 | -8.025 | 780.7 | 1.0372 | -6.841 | 20.58 | 0.482 | 36.8 | 565 |  | ok |
| slow_hot | high | 2.5 | 0.67 | -6.338 | 20.3 | -8.054 | 761.3 | 1.0372 | -6.845 | 20.59 | 0.508 | 35.9 | 502.4 |  | ok |
| slow_hot | high | 3.0 (chosen) | 1.17 | -6.348 | 20.32 | -8.058 | 730.4 | 1.0372 | -6.882 | 20.62 | 0.534 | 35 | 441.8 |  | ok |
| slow_hot | high | 3.5 | 1.67 | -6.395 | 20.35 | -8.031 | 686.6 | 1.0372 | -6.955 | 20.65 | 0.56 |  | 384.7 |  | model: no 3-dB band round 245 GHz |
| slow_hot | high | 4.0 | 2.17 | -6.481 | 20.39 | -7.969 | 629.1 | 1.0372 | -7.068 | 20.7 | 0.586 |  | 332.2 |  | model: no 3-dB band round 245 GHz |
| slow_hot | high | 4.5 | 2.67 | -6.61 | 20.45 | -7.87 | 558.6 | 1.0372 | -7.221 | 20.77 | 0.612 |  | 284.7 |  | model: no 3-dB band round 245 GHz |
| slow_hot | high | 5.0 | 3.17 | -6.784 | 20.53 | -7.729 | 466.1 | 1.0372 | -7.419 | 20.86 | 0.636 |  | 242.3 |  | model: no 3-dB band round 245 GHz |
| slow_hot | low | 1.0 what-if | -0.83 | -11.06 |  | -6.474 | 1376 | 1.0372 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_hot | low | 1.5 what-if | -0.34 | -11 |  | -6.537 | 1384 | 1.0372 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_hot | low | 2.0 | 0.17 | -10.96 | 22.42 | -6.594 | 1379 | 1.0372 | -11.5 | 22.78 | 0.537 | 37.9 | 951.2 |  | ok |
| slow_hot | low | 2.5 | 0.67 | -10.94 | 22.42 | -6.642 | 1359 | 1.0372 | -11.5 | 22.79 | 0.557 | 37.1 | 862.9 |  | ok |
| slow_hot | low | 3.0 (chosen) | 1.17 | -10.95 | 22.44 | -6.679 | 1318 | 1.0372 | -11.53 | 22.81 | 0.577 | 36.3 | 775.4 |  | ok |
| slow_hot | low | 3.5 | 1.67 | -10.99 | 22.46 | -6.703 | 1254 | 1.0372 | -11.59 | 22.85 | 0.598 |  | 690.8 |  | model: no 3-dB band round 245 GHz |
| slow_hot | low | 4.0 | 2.17 | -11.07 | 22.5 | -6.711 | 1163 | 1.0372 | -11.69 | 22.89 | 0.618 |  | 610.7 |  | model: no 3-dB band round 245 GHz |
| slow_hot | low | 4.5 | 2.67 | -11.18 | 22.56 | -6.701 | 1044 | 1.0372 | -11.81 | 22.96 | 0.638 |  | 536.2 |  | model: no 3-dB band round 245 GHz |
| slow_hot | low | 5.0 | 3.17 | -11.32 | 22.63 | -6.67 | 884.3 | 1.0372 | -11.98 | 23.04 | 0.658 |  | 468.1 |  | model: no 3-dB band round 245 GHz |
| slow_cold | high | 1.0 what-if | -0.83 | -0.07968 |  | -9.657 | 445 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_cold | high | 1.5 what-if | -0.34 | 0.1185 |  | -9.803 | 439.9 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_cold | high | 2.0 | 0.17 | 0.2924 | 16.81 | -9.922 | 430.5 | 1.0412 | -0.07275 | 16.98 | 0.365 | 34.9 | 312.6 |  | ok |
| slow_cold | high | 2.5 | 0.67 | 0.4372 | 16.76 | -10 | 415.6 | 1.0412 | 0.03406 | 16.94 | 0.403 | 33.8 | 265 |  | ok |
| slow_cold | high | 3.0 (chosen) | 1.17 | 0.548 | 16.72 | -10.03 | 393.8 | 1.0412 | 0.105 | 16.9 | 0.443 | 32.6 | 221.1 |  | ok |
| slow_cold | high | 3.5 | 1.67 | 0.6198 | 16.69 | -9.988 | 363.7 | 1.0412 | 0.1359 | 16.87 | 0.484 | 31.3 | 182 |  | ok |
| slow_cold | high | 4.0 | 2.17 | 0.6479 | 16.66 | -9.871 | 325.3 | 1.0412 | 0.1231 | 16.85 | 0.525 |  | 147.9 |  | model: no 3-dB band round 245 GHz |
| slow_cold | high | 4.5 | 2.67 | 0.628 | 16.65 | -9.667 | 278.6 | 1.0412 | 0.06327 | 16.84 | 0.565 |  | 118.8 |  | model: no 3-dB band round 245 GHz |
| slow_cold | high | 5.0 | 3.17 | 0.5562 | 16.64 | -9.372 | 207.4 | 1.0412 | -0.0462 | 16.85 | 0.602 |  | 94.5 |  | model: no 3-dB band round 245 GHz |
| slow_cold | low | 1.0 what-if | -0.83 | -3.859 |  | -7.722 | 693.9 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_cold | low | 1.5 what-if | -0.34 | -3.688 |  | -7.828 | 692.4 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| slow_cold | low | 2.0 | 0.17 | -3.538 | 17.96 | -7.924 | 685 | 1.0412 | -3.964 | 18.2 | 0.426 | 35.8 | 479 |  | ok |
| slow_cold | low | 2.5 | 0.67 | -3.414 | 17.91 | -8.005 | 669 | 1.0412 | -3.869 | 18.16 | 0.456 | 34.8 | 417.2 |  | ok |
| slow_cold | low | 3.0 (chosen) | 1.17 | -3.318 | 17.87 | -8.067 | 642.5 | 1.0412 | -3.805 | 18.11 | 0.487 | 33.8 | 358.7 |  | ok |
| slow_cold | low | 3.5 | 1.67 | -3.256 | 17.83 | -8.104 | 602.9 | 1.0412 | -3.776 | 18.08 | 0.52 | 32.7 | 304.8 |  | ok |
| slow_cold | low | 4.0 | 2.17 | -3.232 | 17.8 | -8.109 | 548.8 | 1.0412 | -3.784 | 18.06 | 0.553 | 31.6 | 256.4 |  | ok |
| slow_cold | low | 4.5 | 2.67 | -3.249 | 17.79 | -8.077 | 480.5 | 1.0412 | -3.834 | 18.05 | 0.585 |  | 213.6 |  | model: no 3-dB band round 245 GHz |
| slow_cold | low | 5.0 | 3.17 | -3.311 | 17.78 | -8 | 374.2 | 1.0412 | -3.928 | 18.05 | 0.617 |  | 176.5 |  | model: no 3-dB band round 245 GHz |
| fast_cold | high | 1.0 what-if | -0.83 | 16 |  | -10.22 | 53.61 | 1.0516 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fast_cold | high | 1.5 what-if | -0.34 | 16.82 |  | -9.707 | 48.47 | 1.0516 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fast_cold | high | 2.0 | 0.17 | 17.67 | 10.38 | -9.171 | 42.99 | 1.0516 | 18.6 | 10.41 | 0.934 | 33 | 25.29 |  | ok |
| fast_cold | high | 2.5 | 0.67 | 18.53 | 10.31 | -8.617 | 37.03 | 1.0516 | 19.37 | 10.34 | 0.837 | 28 | 14.64 |  | ok |
| fast_cold | high | 3.0 (chosen) | 1.17 | 19.38 | 10.24 | -8.054 | 30.52 | 1.0516 | 20.05 | 10.27 | 0.672 | 20.4 | 7.301 |  | ok |
| fast_cold | high | 3.5 | 1.67 | 20.2 | 10.16 | -7.495 | 23.14 | 1.0516 | 20.62 | 10.2 | 0.426 | 13.2 | 2.649 |  | ok |
| fast_cold | high | 4.0 | 2.17 | 20.93 | 10.1 | -6.963 | 10.55 | 1.0516 | 21.03 | 10.13 | 0.101 |  | 0.01632 | 0.000998 | model: no 3-dB band round 245 GHz |
| fast_cold | high | 4.5 | 2.67 | 21.53 | 10.03 | -6.496 | 3.905 | 1.0516 | 21.25 | 10.06 | 0.28 |  | -1.212 | 0.000796 | model: no 3-dB band round 245 GHz |
| fast_cold | high | 5.0 | 3.17 | 21.94 | 9.957 | -6.141 | 0.5718 | 0.95788 | 21.28 | 9.988 | 0.667 |  | -1.535 | 0.000688 | model: no 3-dB band round 245 GHz |
| fast_cold | low | 1.0 what-if | -0.83 | 12.51 |  | -14.31 | 90.42 | 1.0516 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fast_cold | low | 1.5 what-if | -0.34 | 13.25 |  | -13.91 | 84.59 | 1.0516 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fast_cold | low | 2.0 | 0.17 | 14.01 | 10.43 | -13.44 | 78.06 | 1.0516 | 14.7 | 10.48 | 0.692 | 34.9 | 53.28 |  | ok |
| fast_cold | low | 2.5 | 0.67 | 14.79 | 10.35 | -12.92 | 70.62 | 1.0516 | 15.43 | 10.4 | 0.641 | 32.4 | 36.28 |  | ok |
| fast_cold | low | 3.0 (chosen) | 1.17 | 15.58 | 10.27 | -12.35 | 61.9 | 1.0516 | 16.13 | 10.31 | 0.551 | 29.2 | 23.13 |  | ok |
| fast_cold | low | 3.5 | 1.67 | 16.35 | 10.19 | -11.75 | 51.74 | 1.0516 | 16.77 | 10.23 | 0.413 | 24.9 | 13.49 |  | ok |
| fast_cold | low | 4.0 | 2.17 | 17.09 | 10.11 | -11.14 | 33.47 | 1.0516 | 17.31 | 10.15 | 0.218 | 19.3 | 6.811 |  | ok |
| fast_cold | low | 4.5 | 2.67 | 17.75 | 10.02 | -10.54 | 17.77 | 1.0516 | 17.71 | 10.07 | 0.0302 | 13.9 | 2.474 |  | ok |
| fast_cold | low | 5.0 | 3.17 | 18.28 | 9.944 | -9.984 | 8.54 | 1.0516 | 17.97 | 9.985 | 0.316 |  | -0.1122 | 0.000403 | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | high | 1.0 what-if | -0.83 | 16.57 |  | -14.42 | 49.06 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fastdev_slowpas | high | 1.5 what-if | -0.34 | 17.39 |  | -13.73 | 44.15 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fastdev_slowpas | high | 2.0 | 0.17 | 18.22 | 10.6 | -12.97 | 38.95 | 1.0412 | 19.06 | 10.63 | 0.843 | 25 | 24.36 |  | ok |
| fastdev_slowpas | high | 2.5 | 0.67 | 19.05 | 10.52 | -12.16 | 33.44 | 1.0412 | 19.77 | 10.55 | 0.716 | 19.7 | 13.93 |  | ok |
| fastdev_slowpas | high | 3.0 (chosen) | 1.17 | 19.88 | 10.45 | -11.32 | 27.53 | 1.0412 | 20.4 | 10.48 | 0.521 | 14.6 | 6.817 |  | ok |
| fastdev_slowpas | high | 3.5 | 1.67 | 20.65 | 10.37 | -10.48 | 21.27 | 1.0412 | 20.9 | 10.4 | 0.254 |  | 2.39 |  | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | high | 4.0 | 2.17 | 21.33 | 10.29 | -9.685 | 11.09 | 1.0412 | 21.25 | 10.32 | 0.0771 |  | -0.07735 | 0.000968 | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | high | 4.5 | 2.67 | 21.87 | 10.22 | -8.97 | 4.152 | 1.0412 | 21.43 | 10.25 | 0.441 |  | -1.224 | 0.000853 | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | high | 5.0 | 3.17 | 22.25 | 10.14 | -8.371 | 0.6717 | 0.96315 | 21.45 | 10.17 | 0.794 |  | -1.494 | 0.00069 | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | low | 1.0 what-if | -0.83 | 12.93 |  | -18.04 | 83 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fastdev_slowpas | low | 1.5 what-if | -0.34 | 13.66 |  | -18.49 | 77.36 | 1.0412 |  |  |  |  |  |  | below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity |
| fastdev_slowpas | low | 2.0 | 0.17 | 14.4 | 10.74 | -18.74 | 71.22 | 1.0412 | 15.03 | 10.79 | 0.621 | 29.5 | 52.07 |  | ok |
| fastdev_slowpas | low | 2.5 | 0.67 | 15.16 | 10.65 | -18.72 | 64.32 | 1.0412 | 15.71 | 10.7 | 0.549 | 26.5 | 35.3 |  | ok |
| fastdev_slowpas | low | 3.0 (chosen) | 1.17 | 15.92 | 10.57 | -18.36 | 56.46 | 1.0412 | 16.35 | 10.61 | 0.435 | 23 | 22.4 |  | ok |
| fastdev_slowpas | low | 3.5 | 1.67 | 16.65 | 10.48 | -17.68 | 47.44 | 1.0412 | 16.92 | 10.53 | 0.274 | 18.9 | 12.96 |  | ok |
| fastdev_slowpas | low | 4.0 | 2.17 | 17.33 | 10.4 | -16.76 | 34.91 | 1.0412 | 17.39 | 10.44 | 0.0636 | 14.8 | 6.451 |  | ok |
| fastdev_slowpas | low | 4.5 | 2.67 | 17.93 | 10.31 | -15.74 | 18.57 | 1.0412 | 17.74 | 10.35 | 0.189 |  | 2.277 |  | model: no 3-dB band round 245 GHz |
| fastdev_slowpas | low | 5.0 | 3.17 | 18.41 | 10.23 | -14.71 | 8.963 | 1.0412 | 17.95 | 10.27 | 0.463 |  | -0.1674 | 0.0004 | model: no 3-dB band round 245 GHz |

## Failures

- below the drawn base path: what-if; sp: nf_db not a number; model failed: the command of bench model exited with 1: cobia.model: ./cy_row1.txt: NaN or infinity: tt high: 1.0 to 1.5 pH; tt low: 1.0 to 1.5 pH; slow_hot high: 1.0 to 1.5 pH; slow_hot low: 1.0 to 1.5 pH; slow_cold high: 1.0 to 1.5 pH; slow_cold low: 1.0 to 1.5 pH; fast_cold high: 1.0 to 1.5 pH; fast_cold low: 1.0 to 1.5 pH; fastdev_slowpas high: 1.0 to 1.5 pH; fastdev_slowpas low: 1.0 to 1.5 pH.

Each run's log is named in the status column of lb_sweep.csv.
