# Holding the base inductance in bounds at fast_cold

The negative emitter resistance that makes COBIA's gain grows with w_T L_B (Mao et al.,
"245-GHz LNA, Mixer, and Subharmonic Receiver in SiGe Technology", Section III-A, eq. 7:
Re{Z_E} is about (r_B + w_T / (w^2 C_pi) - w_T L_B) / (1 + (w_T / w)^2)), and fast_cold
(ff, bcs, 0 C) has the largest w_T. The rows hold K and mu above 1 with every base
inductance at 1.4 times its chosen value, and the chosen value can be no less than the
drawn fixed part / 0.6 (`python3 -m cobia.netlist`). This page says which levers were
weighed, what each was worth, and where the circuit landed. Every figure names its run.

## The levers, one stage at a time

Runs: one CB stage in the connection the circuit uses, emitter and collector as the two
ports, biased through ideal chokes (the stage bench's fixture), K at 245 GHz, fast_cold,
8.3 mA for Nx 4 and the same current density for the others (search runs on the
schematic, not committed; the stage bench `signoff sim signoff/cobia.toml stage` and
doc/stage_bound.md give the same kind of figure for Nx 4 and 6).

| lever (fast_cold, LB_total 3.9 pH unless said) | K(245 GHz) | MAG or MSG (dB) | cost at slow_cold |
|---|---|---|---|
| Nx 4, 8.3 mA | 0.52 | 10.4 | MAG 3.06 dB |
| r_B: 3 ohm in series with the base | 0.69 | 9.1 | MAG 3.06 -> 1.78 dB |
| w_T: half the current (Nx 4, 4.2 mA) | 0.72 | 10.2 | MAG 3.06 -> 2.09 dB |
| a smaller device at the same density (Nx 3, 6.2 mA) | 0.79 | 11.0 | MAG 3.06 -> 2.60 dB |
| a smaller device at the same density (Nx 2, 4.15 mA) | 1.14 | 9.3 | MAG 3.06 -> 2.14 dB |
| the drawing's 4.4 fF from collector to emitter (Nx 2, 6.1 pH) | 0.63 -> -0.18 | 10.6 -> 5.6 | NFmin +1.1 dB |

A smaller device sees the same picohenries as a smaller share of its own impedance: it
is the base inductance scaled down without drawing it shorter. Series base resistance is
the dearest lever: on the whole first-cut amplifier (lines not retuned) 2, 4 and 6 ohm
cost 3.9, 7.3 and 10.4 dB at tt and still left fast_cold unstable at lb_scale 1.4.

## What was chosen

- The fixed part kept small in the drawing: the base bank turned round (the base on the
  plates' Metal5, ground on their TopMetal1), fed at its middle as a sheet, 24 plates;
  1.70 to 1.84 pH a stage against 3.66 pH in the first drawing (spice/cobia_drawn.spice).
  LB_total is at or just above the fixed part / 0.6: 3.36, 3.00, 2.87, 2.90 pH.
- The collector-to-emitter wiring cut from 4.4 to 1.7 fF (the emitter's climb 4 um from
  the collector's).
- The loss that the drawing has: the base stack's 64 cuts a level give it Q 2 (0.56 ohm),
  a series base resistance that is part of the drawing, not added.
- Nx 3 in the input stage, Nx 4 in the others: stage 1 has a 50 ohm source behind its
  match and sets S11; with Nx 4 there, S11 at fast_cold was -5.2 dB and K at lb_scale 1.4
  1.2; with Nx 3, -7.6 dB and 7.4 (extracted run, README).
- Every line, coupling cap and LB_total searched with K >= 1.2 and mu >= 1.02 held at
  fast_cold x1.0, x0.6 and x1.4 in both ranges and at the crossing of fast transistors with
  slow passives (search runs on the schematic with the extracted wiring capacitance,
  Nelder-Mead, not committed).

## Where it landed (extracted core)

| run | K, high | K, low | ring_ratio |
|---|---|---|---|
| fast_cold, lb_scale 1.4 (`signoff run signoff/cobia.toml`) | 7.40 | 26.2 | 0.00088 / 0.00056 |
| fast_cold, lb_scale 1.6 (`signoff sim ... sp`, `kick --corner fast_cold --at lb_scale=1.6,2.0`) | 1.72 | 11.7 | at most 0.00082 |
| fast_cold, lb_scale 2.0 (same runs) | -1.13 | 0.55 | at most 0.00082 |

At lb_scale 2.0, K and mu at the ports fall below 1 (some passive termination would make
the chain oscillate) while the kick bench, with its 50 ohm ports, still sees every
response decay. The bias that follows the corner (the ladder's base-current compensation
set past balance) was weighed by hand and not built: at 8 mA the device's base current is
8.1 uA at fast_cold, 18.9 uA at tt and 47.4 uA at slow_hot (doc/npn13g2_tables.csv), so
a compensation that doubles the base-current drop moves V_BE by about -3.7 mV at
fast_cold (current x 0.87) and +9.6 mV at slow_hot (x 1.45, to about 12 mA, the model's
3 mA x Nx): little for fast_cold and too much for slow_hot.

## Under mismatch, with the degenerated bias

The sign-off's mismatch rows once ran at tt alone, where K is about 100. The project's
row k_high_mismatch_fast then held K above 1 in 16 fixed seeds at fast_cold and at
fastdev_slowpas with every base inductance x1.4 (100 seeds now, below), and
ring_high_mismatch_fast runs the kick over 16 seeds at fast_cold. With the bias degenerated (0.2 V of R_E in every
stage and mirror unit), 4 of those 32 samples still fell under 1 (K down to -0.12 at
230 GHz, |S22| above 1 there), with ordinary stage currents (35 to 36 mA): the
transistors' own area draw, which moves their capacitances and fT, not the bias, took
stage 4's output resistance negative just under the band. Reruns of the failing seeds'
decks weighed the levers (doc/failures.md): stage 4's LB_total at its floor (2.99 to
2.90 pH) alone left one seed at 0.11; the output stub 10 um shorter cost 0.88 dB of S21
at tt, Nx 3 in stage 4 1.21 dB; stage 4's load line 10 um shorter with LB_total at
2.90 pH held every failing seed above 1.14 for 0.63 dB at tt, and was taken. The
sign-off run's figures are in the README.

## Under mismatch, each stage as units of Nx 1

A stage's three or four units average their area draws, so each stage carries one mean
draw of sigma 5 % (5.8 % in stage 1), and the four means move the chain's regeneration.
At fast_cold and fastdev_slowpas with the base inductance x1.4, K has two dips: one at
about 220 GHz, where stage 1's |S11| rises towards 1, which falls when stage 2 is drawn
small and stage 3 large, and one at about 252 GHz, which falls when stage 3 is drawn small
and stages 2 and 4 large. On the units' first lines seed 97 (stage 2 16 % small, stage 3
14 % large) read K 0.33 at fast_cold; the same four means in a run with nothing else
drawn read 0.36, so the stages' means alone carry it. The lines now were stepped with K
held at 1.4 or more at two fixed draws of the four means, one toward each dip (4.4 and 4
sigma out), and the rows run 100 seeds; seeds 101 to 200 were judged apart (doc/failures.md).
The sign-off run's figures are in the README: K 1.71 at least over seeds 1 to 100
(fastdev_slowpas, seed 97), 4.40 and 3.59 at the nominal point.
