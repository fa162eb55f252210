# COBIA

COBIA (Common-Base ISM Amplifier) is a four-stage common-base low-noise amplifier for the
245 GHz ISM band, hard IP on IHP SG13G2 for a single-chip gas-spectroscopy receiver:
1.5 V, 50 ohm ports, and a static `range` pin that picks a high-gain bias range (fine
scans) or a low-power one (duty-cycled survey sweeps). Each grounded base carries a few
picohenries of deliberate base inductance, which boosts the gain at the cost of a negative
emitter resistance; a diode-connected npn13G2 mirror, fed by a reference current, fixes
every base voltage and so keeps that resistance bounded in both ranges.

This is the first whole circuit: every block is transistors on the kit, simulated on the
schematic (nothing is drawn yet). It meets its gain at the typical corner and both power
rows; the slow corners' gain and noise are short, as the table says.

## Block diagram

```
                 +------------------------------- cobia_core ---------------------------------+
 rfin --[inmatch]+-> e1 Q1 c1 -Cc1-+  e2 Q2 c2 -Cc2-+  e3 Q3 c3 -Cc3-+  e4 Q4 c4 -Co--+        |
  series line,   |     b1   Cd1    |     b2   Cd2   |     b3   Cd3   |     b4   Cd4  | Cdec+Rd|
  shunt stub     |  LB1  bp1=Cb1   |  LB2  bp2=Cb2  |  LB3  bp3=Cb3  |  LB4  bp4=Cb4 |        |
                 |     Rn          |     Rn         |     Rn         |     Rn        |        |
                 |     +----------- rsil ladder (node iref) ---------+---------------+        |
                 |        bias mirror: QD, QD2 + sg13_lv pmos range switch  <- iref, range    |
                 +----------------------------------------------------------------------------+
 outside the core, lumped with a stated Q: LBn (base to its bypass bank), TLsh (emitter to
 ground), TLload (collector to its own RF short Cd), TLser (coupling cap to the next emitter),
 the in-core route sections, the vcc rail segments between the Cd taps, the output match
 (k4 to rfout: series line, shunt stub).
```

| file | block |
|---|---|
| spice/cobia_stage.spice | one CB stage: npn13G2 (Nx = 4), base feed Rn, 16-plate base bypass bank Cb, 8-plate RF short Cd, coupling cap Cc |
| spice/cobia_bias.spice | the mirror: QD, QD2, pmos range switch, base-current legs, range default |
| spice/cobia_core.spice | four stages, the mirror, damped decoupling, estimated wire loads: the one listed cell |
| spice/lumped.spice | `tline` (12-section RLGC line, Q = 20 at 245 GHz) and `lq` (inductor, Q = 10), loss rising as sqrt(f) |
| spice/cobia_inmatch.spice, cobia_outmatch.spice | the two matches |
| spice/cobia.spice | `cobia_chain` (three cut pairs) and `cobia`; the base inductances, lines, routes and vcc rail, with every design value |
| benches/sp.sp, power.sp, kick.sp | the sign-off benches |
| cobia/ | Touchstone, K, mu, mu', U, fT, fmax, bandwidth (`cobia.rf`, `cobia.touchstone`, `cobia.measure`), device tables (`cobia.tables`), netlist rules (`cobia.netlist`), line-loss fit (`cobia.lossfit`) |

## Results

From `signoff run signoff/cobia.toml` on this netlist (schematic; 19 Dec 2026, the run that
wrote signoff/pending), over the four locked corners. The high range is range = 1, the low
range range = 0; the base inductance is at its chosen value (lb_scale 1.0) unless the row
says 0.6/1.0/1.4.

| row | limit | tt | slow_hot | slow_cold | fast_cold | met |
|---|---|---|---|---|---|---|
| s21_high_typical (dB) | >= 6 at tt | **13.62** | | | | yes |
| s21_high (dB) | >= 6 | 13.62 | -2.29 | 4.45 | 22.85 | no: slow_hot, slow_cold |
| s21_low (dB) | >= 2 | 8.99 | -6.75 | 0.52 | 18.75 | no: slow_hot, slow_cold |
| k_high, lb 0.6/1.0/1.4 | > 1 | 83.4 | 693 | 330 | 2.62 | yes |
| mu_high, lb 0.6/1.0/1.4 | > 1 | 1.0022 | 1.0022 | 1.0022 | 1.0022 | yes |
| k_low, lb 0.6/1.0/1.4 | > 1 | 233 | 1564 | 703 | 20.4 | yes |
| mu_low, lb 0.6/1.0/1.4 | > 1 | 1.0022 | 1.0022 | 1.0022 | 1.0022 | yes |
| ring_high, lb 1.4 | <= 0.1 | 0.0020 | 0.0021 | 0.0019 | 0.0020 | yes |
| ring_low, lb 1.4 | <= 0.1 | 0.0022 | 0.0022 | 0.0021 | 0.0018 | yes |
| nf_high (dB) | <= 15 | 11.61 | 17.39 | 14.57 | 8.94 | no: slow_hot |
| s11_high (dB, 240-250 GHz) | <= -6 | -20.07 | -10.03 | -11.70 | -7.21 | yes |
| s11_low (dB, 240-250 GHz) | <= -6 | -14.49 | -8.39 | -9.70 | -11.08 | yes |
| power_high (mW) | <= 60 at tt | 52.42 | | | | yes |
| power_low (mW) | <= 32 at tt | 28.01 | | | | yes |
| vce_peak (V, project row) | <= 1.6 | 1.489 | 1.415 | 1.415 | 1.564 | yes |
| s21_high_mismatch (dB), 16 seeds | >= 6 at tt | 12.30 to 13.99 | | | | yes |
| mu_high_mismatch, 16 seeds | > 1 at tt | 1.0022 | | | | yes |
| model_s21_agreement (dB) | <= 1 | not built | | | | no |
| s21_high_stretch (dB) | >= 10 (stretch) | 13.62 | -2.29 | 4.45 | 22.85 | stretch, not met at the slow corners |
| bw3db_high_stretch (GHz) | >= 20 (stretch) | not built | | | | stretch |

K and mu are the least over 1 to 400 GHz and over the three base inductances. mu has its
least, 1.0022, at 1 GHz in every run: there the output stub, shorted at DC, makes |S22|
nearly 1, and mu is about 1/|S22|. At tt it is 1.010 at 20 GHz and no lower anywhere from
20 to 400 GHz (the sp bench's Touchstone files, `signoff sim signoff/cobia.toml sp --corner
tt`, both ranges, all three lb_scale values and the 16 mismatch samples). From
`signoff sim signoff/cobia.toml power --corner tt`: with the range pin left open the supply
power is 28.01 mW (p_mw_open), the low range's; each stage carries 8.26 to 8.29 mA in the
high range and 4.20 to 4.21 mA in the low range, with self-heating on (a CB device at
8 mA and 1.5 V runs 39 K above ambient: doc/npn13g2_tables.csv).

What is not met, and every part not built yet (the cascade model, the layout, the planted
faults, the base-inductance sweep, the datasheet), stands in `signoff/pending`, which
`make check` prints. The gain at slow_hot is the plan's top risk: the device's U at
245 GHz is 1.7 dB there against 4.9 dB at tt (`doc/npn13g2_tables.csv`), and the pending
row records three tunings. The review of the plan and what covers each finding is
`doc/design_review.rst`; design failures met so far are in `doc/failures.md`.

## Commands

- `make` runs COBIA at the typical corner (the sp, power and kick benches through
  `signoff sim ... --corner tt`) and prints their tables.
- `make check` is the test command: the netlist rules and the tests (pytest), then
  `signoff run` on every configuration in `signoff/`, then `signoff/pending`. `.ci/run`
  installs what it uses and calls it.
- `make tables` makes `doc/npn13g2_tables.csv` and `.png` (npn13G2 fT, fmax and U at
  245 GHz against collector current density, at the four corners) through
  `signoff sim signoff/cobia.toml tables`.
- `make netlist` prints each base inductance and lumped line length with the rules that
  hold them (`python3 -m cobia.netlist`).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is
  on the pending list; this first circuit is OPEN.
- ngspice 45 and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (signoff loads its models).
- Python 3 with numpy and pytest; matplotlib for `make tables` only.

## References

- Y. Mao, K. Schmalz, J. Borngraber, J. C. Scheytt, "245-GHz LNA, Mixer, and Subharmonic
  Receiver in SiGe Technology", IEEE Transactions on Microwave Theory and Techniques,
  vol. 60, no. 12, December 2012: Section III-A (the CB stage and its base inductance,
  eq. 7 and 8).
- The same authors' companion paper on two 245 GHz subharmonic receivers for spectroscopy
  sensors: Section II-A (the CB LNA with its diode-connected bias).
