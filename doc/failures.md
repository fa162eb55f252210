# COBIA design failures

Each entry: what failed, its cause, its fix. Figures name the run that made them.

## Spurious 38 mA operating point in a stage test
- What failed: a one-stage test bench (emitter and collector fed through 1 F coupling capacitors and 1 uH chokes) showed 38 mA from the supply where the device carried 8.4 mA.
- Cause: the 1 F capacitors of the test fixture carried DC current in ngspice's operating point (30 mA through a capacitor), not the device; a transient of the device alone at the same V_BE settled at 8.4 mA, so there was no thermal runaway.
- Fix: fixtures use 10 pF DC blocks; product benches have no such capacitors (the ports are DC-coupled as the pins are).

## Negative base inductance at lb_scale 0.6 in the first netlist
- What failed: the first values (LB_total 3 pH at stages 1 and 4, bank 1.27 pH, route 0.8 pH) give LB1 = -0.27 pH at lb_scale 0.6; the sp run at lb_scale 0.6 returned nf_db = none (NaN).
- Cause: L_bank + L_route (2.07 pH) exceed 0.6 x LB_total.
- Fix: LB_total at least 3.5 pH at every stage; `python3 -m cobia.netlist` (run by `make test`) fails on a negative LBn at any lb_scale the rows use.

## Bias mirror: low range short of half with a resistor pull-down on QD2's base
- What failed: the first cut of cobia_bias (power bench, tt, I_REF 1 mA) ran 4.47 mA a stage in the high range and 2.70 mA in the low range: 60 % of the high range, not about half.
- Cause: the rhigh pull-down on QD2's base (about 60 kohm) drew 15 uA through QD2's base leg RD2 (1.3 kohm) in the low range, so QD2's base sat about 19 mV below QD's and QD2 took about half QD's current (worked from the figures, not isolated in a run).
- Fix: an sg13_lv nmos MN pulls QD2's base down and is off in the low range, so no pull-down current flows in RD2; QD2 now takes 50 % of I_REF (tt, low range: 4.23 mA a stage against 8.33 mA).

## Bias mirror: base-current drop in RD sized from the area ratio
- What failed: with RD = 96 um of rsil (1.31 kohm, 3.8 x Rn), QD's base leg dropped 4.8 mV where each stage's Rn dropped 7.0 mV (tt, high range, I_REF 1.9 mA, operating point with self-heating).
- Cause: the hotter CB devices run at beta 410 and QD at 500, and the mirror ratio is 4.6, not 4, so the base currents are not in the area ratio.
- Fix: RD = RD2 = 130 um (1.77 kohm, 5.2 x Rn), between the 1.94 kohm that the high range asks for and the 1.64 kohm of the low range: 6.3 mV against 6.9 mV (high), 2.5 mV against 2.4 mV (low).

## V_CE over 1.6 V on a range toggle at fast_cold
- What failed: power bench, fast_cold, range toggled with 100 ps edges through 10 kohm: vce_peak_v = 1.654 V (vcc 1.651 V), over the model's 1.6 V, on the edge from the low to the high range.
- Cause: the edge reached the switch's gates in about 1 ns; MP's gate charge pushed QD2's base 70 mV up before MN pulled it down, QD2 pulled the ladder 80 mV down, the four stages dropped about 20 mA within 0.2 ns, and the 1 nH bond wire rang vcc up.
- Fix: CG, 1 pF of cap_cmim on the gates: with the pin's 10 kohm the gates move in about 19 ns (10 to 90 %). vce_peak_v 1.564 V at fast_cold after the fix below.

## Gates above 1.32 V at power-up with a series gate resistor
- What failed: the first try at slowing the gates, a 200 kohm rhigh from the pin to the gates, lifted the gates to 1.59 V at fast_cold during power-up (range held at 1.32 V), over the 1.32 V the thin oxide allows.
- Cause: MP, off, couples its gate to its bulk (the ladder side, which rises 0.9 V in about 15 ns at power-up) through its full oxide, and 200 kohm could not hold the gate.
- Fix: no series resistor; CG to ground holds the gates (1.18 V at most at fast_cold), and RDEF, now 100 kohm, puts 0.89 x vlogic (fast_cold) on them from the 10 kohm drive.

## QD2 switched in 1 ns behind a slow gate
- What failed: with CG alone, vce_peak_v was 1.587 V at fast_cold (under 1.6 V, but a 25 mV ring on each toggle).
- Cause: once MP conducts more than MN, QD2's base rose to V_BE in 1 ns however slow the gate, so the supply current still stepped by 20 mA at once.
- Fix: CB2, 2 pF of cap_cmim on QD2's base, with RD2 (3.5 ns) and MN: QD2's base moves in 10 to 14 ns, vcc shifts by the bond wire's IR drop with no ring, and vce_peak_v is 1.564 V at fast_cold.

## First cut, tuned at tt, oscillates at fast_cold with the base inductance x 1.4
- What failed: the first tuning (lines, coupling caps and LB_total sized for S21 at tt alone; LB_total 3.5 to 3.9 pH, an 8-plate bank) gave 13.0 dB at tt, but at fast_cold, lb_scale 1.4, K = -0.84 and mu = -0.58 at 243 GHz with S11 = +0.8 dB (sp bench run by hand at each corner; the full `signoff run` of that netlist reported k_high -0.73 and mu_high -0.34 there).
- Cause: fT and fmax are about 1.3 and 1.4 times their tt values at fast_cold (doc/npn13g2_tables.csv), so the negative emitter resistance that the base inductance makes (grows with omega_T L_B) and the chain's gain (34 dB) both grew; the input stage's reflection passed 0 dB.
- Fix: a 16-plate base bank (0.64 pH) and the base pin beside its bank pin (0.4 pH route), so LB_total can go down to 1.8 pH; LB_total 1.8 pH at stage 1, 2.36 pH at stage 4, 3 pH at stages 2 and 3; every length retuned with fast_cold at lb_scale 1.4 held at K > 1.2 in the search.  K at that condition is now 2.62 (sign-off run in the README).

## Stability dip between the points of the tuning grid
- What failed: a tuning that held fast_cold at lb_scale 1.4 at K >= 1.3 on a 5 GHz grid had K = 0.77 and mu = 0.93 at 253 GHz on the sp bench's 1 GHz grid.
- Cause: a high-Q feedback resonance near 253 GHz, narrower than 5 GHz; the search saw only 250 and 255 GHz.
- Fix: the search evaluates the fast_cold stability runs on the sp bench's own 1 GHz grid (1 to 400 GHz); the chosen tuning has K = 2.62 there.

## S11 over -6 dB at fast_cold after the stability retune
- What failed: the tuning that first held fast_cold at lb_scale 1.4 stable (K 1.72 on the 1 GHz grid) had s11_max_db = -5.71 dB at fast_cold, high range, lb_scale 1.0 (sp bench on the schematic, run by hand at each corner); s11_high asks for at most -6 dB.
- Cause: the search weighted S11 at tt and slow_hot and asked of fast_cold only stability; fast_cold's higher gain and lower emitter impedance move the input match.
- Fix: a grid over the input series line, input stub, Cc1 and LB_total,1 with fast_cold S11 as its aim: 14.0 um, 128.0 um, 9.5 um and 1.8 pH give -7.21 dB at fast_cold, -20.07 dB at tt and K 2.62 at fast_cold, lb_scale 1.4 (sign-off run in the README).

## S21 at slow_hot short of 6 dB (open)
- What failed: s21_high at slow_hot is -2.29 dB, s21_low -6.75 dB, nf_high 17.4 dB (sign-off run in the README).
- Cause: U of the device at 245 GHz is 1.7 dB at slow_hot against 4.9 dB at tt (doc/npn13g2_tables.csv): four stages give at most about 7 dB before any line or match loss, and the base-inductance boost that could add to it is the same boost that made fast_cold unstable at lb_scale 1.4.
- Fix: none yet.  Three tunings are recorded in signoff/pending with their figures; the best slow_hot gain found by any tuning (tuned for slow_hot alone) was -0.66 dB, still 6.7 dB short.

## Drawn core: the layout's own slips (found by DRC and LVS while drawing)
- MIM.e on a base bank's bus: the TopMetal1 bus edge ended on the first plate's corner (three violations). Fix: plates 0.6 um from the bus, the gap bridged in TopMetal1.
- pSD.b: Cc's ring pSD lay 0.07 um from Q's outline, and neighbouring rings 0.24 um apart. Fix: pSD at least 0.31 um apart (rings 0.35 um outside Q, 0.4 um apart).
- k1 shorted to gnd in LVS with DRC clean: Cc's output Metal5 stack overlapped the tap bank's Metal5 ground sheet. Fix: the tap bank placed 0.6 um past the east end of Cc's metal.
- Cnt.g at MN's gate: the poly head was as narrow as the 0.13 um gate. Fix: a head at least 0.3 um wide round its contact.
- LVS put MP's body on its own net: the ntap's Via1 landing sat above the ntap's Metal1. Fix: the landing placed on the ntap, with Metal2 up to the source bar.
- A bank's bus inductance printed in microhenries: an H/m figure was multiplied by lengths in um. Caught on the first printout. Fix: lengths in metres everywhere, and known-answer tests (tests/test_layout.py).
- RF pins 0.03 um inside the core's edge: the rings' pSD, 0.03 um beyond their Activ, set the bounding box. Caught by the edge test. Fix: ring tops 0.03 um below the edge.
- LVS refused the schematic: the estimated wire loads (cparasitic) in spice/cobia_core.spice are ideal elements to LVS. Fix: removed once the core was drawn; the extracted core carries its own wiring.

## Stage bench: operating point undefined at slow_hot
- What failed: the first stage bench gave I_C = +-128 A at slow_hot, and its I_C check stopped the run.
- Cause: the ports held their nodes' DC level beside the DC chokes, and the lines made a second DC path beside the chokes: loops of ideal sources and inductors whose current the operating point leaves undefined.
- Fix: 1 uF DC blocks on the ports and 1 uF fixture caps as the lines' far-end RF shorts (bench fixture parts, not the IP).

## Device tables in the wrong connection (D5)
- What failed: the tables drove npn13G2 in common emitter with the substrate on the emitter's ground; COBIA runs it in common base with the substrate on the base's RF ground. They overstated U at 245 GHz by 0.69 to 0.80 dB a stage (`make bound`: tt, 8.3 mA, CE 4.86 dB against CB 4.08 dB; slow_hot 1.61 against 0.92 dB).
- Cause: U is invariant only between connections of the same three-terminal device; moving the substrate node changes the device.
- Fix: `make tables` in the CB connection (doc/npn13g2_tables.csv); the CE case is kept as a test (tests/test_tables.py).

## Line height read from the stack file with the wrong convention
- What failed: the first `python3 -m cobia.lines` put TopMetal2 14.1 um above Metal1 and gave a 50 ohm line Q of 66; the layout script, reading the same file, put it 9.7 um above.
- Cause: the ITF lists a conductor inside the dielectric above it; adding each conductor's thickness to the height stacked it twice.
- Fix: conductors add no height of their own (tests/test_lines.py); Q 47 at 50 ohm, and the lines are stated at 40.

## Drawn runs stated at Q 10: most are below it
- What failed: every drawn run sat in spice/cobia.spice as an lq at q = 10, a guess. From the drawing at 245 GHz (`python3 layout/cobia_core.py --report`) the base via stack has Q 2.0, the base bank's sheet 4.1, pin ci's climb 4.7, the tap banks 5.8, the collector 7.6; only the emitter (10.3), Cc's output run (19; 15 at Co), Co's plate (71) reach it.
- Cause: the via cuts. Via1 to Via4 are 9 ohm a cut (the kit's ITF): the base stack's 64 cuts a level give 0.56 ohm against 1.1 ohm of reactance, and pin ci's pad holds 3 TopVia2 (0.37 ohm). TopMetal1, 10 skin depths thick, has 5 times its DC sheet resistance at 245 GHz.
- Fix: each run's Q from the drawing, printed beside its inductance (cb_q* in spice/cobia_drawn.spice) for its lq's q; spice/cobia.spice still to take them.

## The first retune with the drawn core's parts: passband near 200 GHz, fast_cold unstable
- What failed: with the drawing's in-core inductances (3 to 4.4 pH at each emitter, collector and coupling-cap pin) and its wiring capacitance (extracted, about 13 fF at each emitter) added to the first circuit's tuning, the gain peaked near 200 GHz: tt -7.5 dB at 245 GHz, and fast_cold unstable at lb_scale 1.0 (search runs of the sp deck on the schematic with the extracted wiring capacitance added; that schematic gave 1.51 dB where the extracted core gave 1.68 dB at tt in `signoff sim signoff/cobia.toml sp --corner tt`).
- Cause: every pin's climb to the lines' metal is a series inductor the first circuit never had, and the wiring capacitance loads the low-impedance emitters.
- Fix: lines shortened and every length searched again with the parts in (Nelder-Mead on the sp deck over the four corners, K and mu held at fast_cold x1.4 and at the fast-transistor, slow-passive crossing).

## Collector-to-emitter wiring capacitance: 4.4 fF made every stage potentially unstable
- What failed: one CB stage with the first drawing's wiring capacitance (scratch stage runs, ideal-choke fixture, Nx 2 at 4.15 mA, LB_total 6.1 pH): K(245 GHz) fell from 1.64 to 0.17 at tt, and below 0 at fast_cold; MAG fell 1.3 dB and NFmin rose 2.3 dB.  Each wiring capacitance tried alone showed the 4.4 fF from collector to emitter as the cause.
- Cause: the emitter's Metal2 sheet ran under the collector's Metal1 strip: a feedback path round a common-base stage, which has its gain from isolating output from input.
- Fix: the emitter's climb 4 um from the collector's, the collector's climb starting 1 um north of the emitter bar: 1.67 fF in the second drawing (build/extracted/cobia_core.spice from `signoff extract signoff/cobia_core.toml`).

## The drawn base path too long for the base-inductance rows
- What failed: the first drawing's base path had a fixed part of 3.66 pH a stage (stack 1.39, bank bus 1.53, the kit model's 16 plates 0.74), so LB_total had to be 6.1 pH or more for LBn >= 0 at lb_scale 0.6, and at lb_scale 1.4 (8.5 pH) fast_cold was unstable in every search run (Nx 2, 3 and 4).
- Cause: a one-dimensional TopMetal1 bus fed from one edge of a 4 x 4 plate grid, and the base on the plates' top (TopMetal1), 7 um of via stack above the base strip.
- Fix: the bank turned round (the base on the plates' Metal5 bottom, gnd on top: `XCb gnd bp gnd`), fed at its middle as a sheet, plates on both sides of the stack, 24 plates: fixed part 1.70 to 1.85 pH (spice/cobia_drawn.spice), LB_total 2.87 to 3.36 pH.

## The drawn runs' loss: every run was stated at Q = 10
- What failed: the in-core runs were all stated at Q = 10, where the drawing gives the base stack Q 2.0 (0.56 ohm), the tap pads 5.8, pin ci 4.7 (`python3 layout/cobia_core.py --report`).
- Cause: the 9 ohm Via1 to Via4 cuts (64 a level in the base stack), pin ci's three TopVia2 cuts, and TopMetal1 at five times its DC sheet resistance at 245 GHz.
- Fix: the Q of each run from the drawing (cb_q* in spice/cobia_drawn.spice), carried by each lq in spice/cobia.spice.

## S11 at fast_cold over -6 dB with an Nx 4 input stage
- What failed: with Nx 4 in all four stages, the best search point had s11_max_db -5.2 to -5.4 dB at fast_cold, high range (search runs on the schematic with the extracted wiring capacitance); s11_high asks for -6 dB or less.
- Cause: the input stage's negative emitter resistance grows most at fast_cold and moves its input impedance away from the match centred on the other corners.
- Fix: Nx 3 in stage 1 (a smaller device sees the same base inductance as a smaller share of its impedance): -7.5 dB at fast_cold in the search, K at fast_cold x1.4 up from 1.2 to 6.4; NF at tt up from 11.5 to 13.0 dB.

## A spurious operating point with the supply collapsed
- What failed: one search point at fast_cold gave s21_db -62 dB; its operating point drew 2.7 A, vcc at 0.22 V, Q1 carrying it all at V_CE 0.014 V.
- Cause: ngspice's operating point landed on a solution of the transistor model far outside its valid current (ic < 3 mA x Nx); nothing in the circuit changed but line lengths.
- Fix: the search refuses any point whose supply current is outside 5 to 80 mA; the sign-off runs print ivdd beside every sp figure, and the power bench, which starts from zero with a ramp, is where start-up is judged.

## Unstable where fast transistors meet slow passives (crossed corners)
- What failed: the first `make crossed` (schematic, while the circuit was being retuned) found K 0.763 and mu 0.918 at 227 GHz at the chosen base inductance, high range, with fast transistors (ff, hbt bcs) and slow passives (res and cap wcs) at 0 C and 1.575 V, and K below 0 at lb_scale 1.4 in both ranges, while the four locked corners were stable.
- Cause: the locked fast corner pairs fast transistors with fast passives; slow (larger) capacitors lower every interstage's resonance towards the fast device's highest gain.
- Fix: the search held K and mu at that crossing too, and signoff/cobia.toml runs it as a fifth corner (fastdev_slowpas): K 7.81 at lb_scale 1.4 on the extracted core (README).

## The model bench's first run: a noise figure written as two columns
- What failed: the first `signoff sim signoff/cobia.toml model --corner tt` exited 1: "joined.txt:1: 14 columns, expected 15".
- Cause: the joined deck wrote `real(NF)` as a real vector, which wrdata writes as two columns (frequency, value), while the reader takes every vector as three (frequency, real, imaginary).
- Fix: the deck writes NF as ngspice makes it (complex-typed) and the model takes its real part; the reader still refuses any file whose columns are not three a vector.

## The first circuit faults tried were not caught by the model's S21 row
- What failed: the planted slips first tried for the fault that the model must catch (a tap bank cut to a few plates, a tap run or a base inductance landing on the next stage's bank, a series line's return on the tap junction) moved the model's S21 error to 0.73 to 1.06 dB at worst (fast_cold; `signoff sim` of the model bench on patched copies), at or under the 1 dB row.
- Cause: each couples two blocks outside the cuts at about -25 dB, and the chain of two-ports is within a dB of the transistors even so; S21's agreement is a coarse probe of such paths.
- Fix: the model's noise figure against the transistors' became a row of its own (model_nf_agreement, at most 0.5 dB; 0.03 to 0.30 dB on the design), and the committed fault is a slip that such a row catches at every corner (README, planted faults). No limit was eased and the design was not changed.

## The eight-port model run biased stages 2 to 4 about 10 % high
- What failed: with DC emitter degeneration in every stage, the model bench's eight-port run (`signoff sim signoff/cobia.toml model --corner tt --schematic`) drew 37.63 mA where the joined amplifier drew 34.96 mA: stages 2 to 4 ran 9.69 mA against 8.79 mA.
- Cause: the cut ports e2i to e4i reach the emitter junctions through the series lines with no capacitor, so each port's 50 ohm to 0 V lay across R_E (design review F2).
- Fix: every port of the eight-port run that reaches a node with a DC path goes through a 1 uF DC block of the bench's fixture; the bench prints each stage's I_C in both runs and exits 1, naming the stage, when one differs by more than 1 % (afterwards they agree to 0.013 %).

## The emitter stubs' RF short first drawn under the tap banks
- What failed: the first drawing put each stage's R_E bank under its tap bank, fed by a TopMetal2 strap from a pin in the gap beside the tap's pad; the strap alone was 21 to 24 pH (j33 ohm at the stub's short, against the bank's own j2.4 ohm), worked out from the drawing.
- Cause: a run of about 33 um, partly over no ground plane, between the pin and the plates.
- Fix: the four R_E banks sit at the core's two ends, each fed like Ct from a pad over its plates (cb_lsgN 1.45 pH, Q 6.0).

## R_E's ground reached the core's ground only through the substrate
- What failed: LVS of the first drawing with R_E: stage 1's and stage 2's R_E grounds were a net of their own.
- Cause: the Metal1 ground bar's west end stopped short of the new banks.
- Fix: the bar spans every bank; TopMetal2 gnd pins along the north edge tie the banks' grounds to the chip's ground plane.

## The input DC block's pin stack too close to stage 1's TopMetal1 ground
- What failed: DRC TM1.b on the first drawing of the input DC block.
- Cause: pin ob's stack stood 1.3 um from stage 1's TopMetal1 ground.
- Fix: that ground keeps its space from the stack.

## A cap_rfcmim DC block ahead of stage 1
- What failed: the input DC block drawn first as the kit's smallest cap_rfcmim (7 um) read +j9.6 ohm at 245 GHz (above its 168 GHz self-resonance; ngspice ac run of the kit model) and, before the match was searched again, cost 0.7 dB of S21 at tt and put S11 at slow_cold at -5.0 dB against -7.0 dB for a 7 um cap_cmim (search runs on the extracted core with the block's runs estimated).
- Cause: the kit's cap_rfcmim carries its plate and feed inductance and has a 7 um least size; the smallest plate is already inductive in the band.
- Fix: Cin is a 7 um cap_cmim, like Co, with its plate inductance (cb_lcin 2.96 pH, the kit's RF-MIM fit) in the netlist: near series resonance at 245 GHz.

## A few femtofarads at the input node unmatched the amplifier
- What failed: with the DC block's two pins estimated at 5 fF each and the stub ends at 8 fF (search runs before the drawing), S11 at tt went from -19.7 to -8.9 dB and NF rose 0.9 dB; without those estimated capacitances the same netlist read -19.9 dB.
- Cause: the emitter junction of stage 1 is a low-impedance node where 10 fF (-j65 ohm) is a large share.
- Fix: tuned on the drawn and extracted block (ob 5.1 fF, ib 1.5 fF): the input match searched again (series line 6 um, stub 100 um, from 12.3 and 140 um).

## 0.1 V of emitter degeneration held the bias spread to 6 to 10 %
- What failed: with R_E dropping about 0.1 V in every stage and QD (search runs on the extracted core, 16 seeds, tt, high range), each stage's I_C moved with a sigma of 6.0 to 9.6 % against the aim of 3.5 %, and the worst seed drew 64.3 mW, over the 60 mW row.
- Cause: the plan's estimate took the device's slope as V_T. The kit draws each npn13G2 instance's area and scales IS, every internal resistance and rth with it, so a draw moves the device's whole I_C(V_BE) curve; at 8.7 mA its slope is about 73 mV a neper, not 26 to 29 mV (a stage alone at fixed V_B: area 0.9/1.1 gave -10/+10 % without R_E and -4.5/+4.1 % with 11.2 ohm). And QD's own draw, which no resistor cuts, moved all four stages at once: a common-mode sigma of 4.6 % even at 0.2 V of drop.
- Fix: 0.2 V of drop (R_E 22.5 ohm at Nx 4), and QD and QD2 each four units of Nx 1 with their own resistors (spice/cobia_bias.spice); the README gives the spread that results.

## The stage bench's common-emitter deck ran at 33 mA
- What failed: once the stage bench's emitter returned through R_E, `signoff sim signoff/cobia.toml stage --corner slow_cold` stopped with "I_C 32.917 mA against 8.300 mA".
- Cause: the common-emitter deck took the base voltage found in the common-base connection, which now includes R_E's 0.2 V, with its emitter still on ground.
- Fix: the common-emitter deck's emitter returns through the same R_E, shorted for RF by a fixture capacitor.

## A foreach loop's echo printed nothing in the sp bench
- What failed: printing each stage's I_C from the sp bench in a `foreach n 1 2 3 4` loop stopped every run with "&ic: no such variable".
- Cause: ngspice does not expand `{$n}` inside a `$&` reference in echo.
- Fix: one let and one echo a stage, written out.

## The kick's decay fit first moved with its threshold
- What failed: fitting each kicked response alone, the least damping ratio moved with the amplitude threshold (0.041 at 70 GHz against 0.048 at 122 GHz; tt, schematic).
- Cause: about 50 model orders went to the solver's rings near 1 THz.
- Fix: a 500 GHz low-pass before the fit and one joint matrix-pencil fit of the five responses to each kick; the figure is then the same over 100 to 400 ps windows and two thresholds.

## A false operating point in the sp bench at slow_hot, low range
- What failed: the sign-off run of the degenerated circuit (extracted core) put stage 3 at 12.18 mA and its emitter at 3.4 mV at slow_hot in the low range, the other stages at 4.23 mA; ivdd_low_window failed at 25.8 mA. The power bench's power-up transient at the same corner settled with every stage at 4.43 mA.
- Cause: ngspice's Newton iteration from zero converged on a point that is no state the circuit reaches: stage 3's R_E (the kit's rsil, an OSDI r3_cmc model) carried 12.3 mA at 2 mV, with the model's vmax warnings on its internal nodes. Every later analysis of the deck, the sp analysis's own operating point too, landed there again.
- Fix: first `.option noopiter` (gmin stepping from the start): the right point, but every sp run took 96 s against 9 s. Then a `.nodeset` of every emitter junction and stub end at 0.1 V: the right point there, but the next sign-off run found another false point at tt, lb_scale 0.6, high range, with 1.97 A from the supply (S21 -63 dB; the post step refused the file as port-swapped). Then the whole first guess: emitter junctions and stub ends at 0.1 V, bases, bank tops and the ladder at 1.1 V, collectors, load-line ends and vcc at 1.45 V, in every bench that takes an operating point (sp, kick, rfin_short, the model's two decks, the crossed thermal bench): both decks then found the power-up state (34.19 mA, 6.79 dB; 18.62 mA at slow_hot), and tt and fast_cold the same figures to 0.003 dB, at 17 to 41 s a run (reruns of the run's own decks). The supply-current windows stay, so that such a point fails the run instead of yielding figures.

## Stage 4's output unstable at 230 GHz in mismatch seeds at the fast corners
- What failed: K at fast_cold and fastdev_slowpas with the base inductance x1.4, 16 seeds each (the project's mismatch row, extracted core): 4 of 32 samples under 1, the least -0.12 (fastdev_slowpas, seed 16), at 230 GHz, with |S22| above 1 there. Their stage currents were ordinary (35 to 36 mA in all): the transistors' own area draw, not the bias, moved them.
- Cause: stage 4's regeneration peaks just under the band; a draw that raises its fT takes its output resistance negative.
- Fix: reruns of the failing seeds' decks: stage 4's LB_total at its floor (2.90 pH) alone left seed 16 at 0.11; the output stub 10 um shorter made the seeds stable for 0.88 dB of S21 at tt; Nx 3 in stage 4 for 1.21 dB; the load line 10 um shorter with LB_total at 2.90 pH held the least at 1.14 for 0.63 dB at tt, and was taken.

## The mirror's resistor rows drawn too close
- What failed: DRC EXTB.b, 28 hits, on the first drawing of the mirror as eight units with eight emitter resistors.
- Cause: the resistor rows 0.6 um apart put the rsil cells' EXTBlock layers 0.24 um apart, under the rule's 0.31 um.
- Fix: rows 0.7 um apart.

## The mirror's two base lines shorted in the first drawing of the units
- What failed: LVS joined bd and bd2 (QD's and QD2's bases), with one Metal3 space error beside it.
- Cause: RD's east-end landing lay on bd2's Metal2 bar next to MN, and its Metal3 stack stood 0.03 um from the bd line.
- Fix: RD's landing placed directly under the bd line.

## The mirror units' ground bar would have lifted the east units' emitters
- What failed: worked out from the first drawing (not a check): with a 1 um Metal2 ground bar under the eight resistors, the units' current flowing west would lift the east-most unit's resistor end about 7.9 mV against 2.4 mV for the west-most, about 2 % of the 0.29 V across each unit's resistor, unevenly.
- Cause: a long thin return shared by all eight units.
- Fix: a Metal1 to Metal5 stacked bar, 1.4 um, with a 4 um riser to the main ground bar: about 1.2 mV at the worst end.

## CI past 30 minutes with the mismatch rows
- What failed: `.ci/run` on a fresh clone took about 34 minutes: the sign-off's spec 20 minutes, then its faults 9, of which the fault caught on the model ran its five corners' model benches about two at a time, 190 s each.
- Cause: the model bench's eight-port sp run with noise over 400 points; the project's mismatch rows (about 80 sp runs and 16 kick runs more) fill the spec's part.
- Fix: the model bench's grid is every other point of the sp bench's (1, 3, .. 399 GHz, 245 GHz on it): 85 s a run, the same agreement figures to the last digit at tt and fast_cold (0.25244 and 0.58039 dB; NF 0.084909 and 0.030179 dB), the 3-dB band within 0.05 GHz.

## Mismatch rows that sampled only seeds 1 to 16
- What failed: draws past the sixteen seeds that every mismatch row ran missed rows that the sixteen held. The sign-off run with the rows over seeds 1 to 48 (extracted core, one npn13G2 a stage): S21 at tt 2.97 dB at worst (high range, seeds 33, 35, 39, 40 under 6 dB; sigma 1.35 dB) and -0.51 dB (low range, seeds 35, 39, 40 under 2 dB); NF 16.07 dB (seed 35); K -0.92 at fast_cold and -1.08 at fastdev_slowpas with the base inductance x1.4 (seeds 41 and 44; mu 0.68 and 0.57); S11 at slow_hot, low range, -5.48 dB (seeds 19, 33, 35).
- Cause: each npn13G2 instance's area draw (10 % sigma whatever its Nx) moves its stage's current by up to 12 % through R_E and its capacitances and fT with it; the regenerative stages magnify both. Stage 4's load line and LB_total had been searched on seeds 1 to 16 at the fast corners, so those seeds no longer sampled the spread.
- Fix: the rows run 48 seeds (S21 and NF at tt, both ranges; K and mu at the fast corners x1.4; S11 at slow_hot, low range); the circuit's mend, each stage as units of Nx 1 with its lines searched over draws outside those seeds, is below.

## Each CB stage as units of Nx 1: the gain's spread falls, and the fast corners' K margin with it
- What failed: the mend at the cause, each stage's transistor as three (stage 1) or four units of Nx 1, each its own instance, so that a stage averages three or four area draws. On a copy of the extracted core with the units put in place and nothing retuned, S21 at tt over seeds 1 to 48 read 5.03 to 7.11 dB (sigma 0.49 dB, against 2.97 to 9.67 dB and 1.35 dB), K at fast_cold x1.4 19.8 at least, S11 at slow_hot (low range) -6.48 dB at worst; but S21 at tt fell from 7.84 to 6.37 dB and s21_low at slow_hot from -11.3 to -13.1 dB. Drawn (units 5.8 um apart, each on its neighbour's substrate ring; rows 18.3 and 24.1 um wide; DRC and LVS clean, where the kit's LVS merges the parallel units into one device of their emitters), S21 at tt read 2.71 dB with its peak, 9.33 dB, at 220 GHz, and K at fast_cold x1.4 -0.18 at 207 GHz. The lines and LB_total were then searched on the extracted sp decks (gradient steps over the 19 lengths and inductances at tt, slow_cold, fast_cold x1.0 and x1.4, fastdev_slowpas x1.4 and slow_hot, low range), three times: (1) with K at fast_cold x1.4 held at 3: S21 at tt 7.77 dB, over seeds 1 to 48 6.86 to 8.34 dB (sigma 0.37 dB), NF 14.12 dB at most, but K under 1 in 9 of 48 seeds at fast_cold and 10 at fastdev_slowpas (least -0.87 and -1.31, seed 17; mu -0.88 and -1.11), where one device a stage misses in two; (2) K at fast_cold and fastdev_slowpas x1.4 held at 5.5: K 6.3 and 5.3, S21 at tt 5.86 dB, under the locked s21_high_typical; (3) K held at 8: K 12.6 and 10.5, S21 at tt 4.21 dB. Stage 3 or stage 4 put back as one Nx 4 device on (1)'s lines took K at fast_cold x1.4 from 3.1 to 1.4 and 1.7.
- Cause: the card's scaling with Nx is not linear (sg13g2_hbt_mod.lib): four Nx 1 units carry 4^0.2 = 1.32 times one Nx 4 device's collector-substrate capacitance CJCP, so the stage bench reads 0.5 dB less U a stage at the same current (3.45 against 3.99 dB at 8.3 mA, tt; MAG at 2.8 pH 4.89 against 5.95 dB). The lines must make that gain up with regeneration, and the fast corners' K at x1.4 pays for it: along the searches, 0.4 to 1.1 dB of S21 at tt for each unit of K at fast_cold x1.4.
- Fix: the searches held K at the nominal point alone, and that is what gave way: a fourth search (below) held K over mismatch draws kept apart from the rows' seeds, and the units were taken with its lines.

## `make` stopped on the first row missed at tt
- What failed: `make` on a fresh clone, with the 48-seed rows in: `signoff sim signoff/cobia.toml sp --corner tt` reported s21_high_mismatch_wide, s21_low_mismatch_wide and nf_high_mismatch_wide missed and exited 1, and the target stopped there (make's Error 1), before the power and kick benches and the tables.
- Cause: the target ran the benches under `set -e`, which took signoff's exit 1 (a row not met) for a failed run; until these rows, every row at tt was met.
- Fix: the target goes on through exit 1 and says which bench had misses, and stops on exit 2 or more (a run that failed), as `make crossed` does.

## The CB stage as four Nx 1 units: less gain a stage than one Nx 4 device
- What failed: the stage bench on the units (`signoff sim signoff/cobia.toml stage --corner tt --schematic`, stage 2's four units of Nx 1 with its R_E) against the same bench with one Nx 4 device in their place, same current: U at 245 GHz 3.45 against 3.99 dB (high range, 8.3 mA) and 2.72 against 3.34 dB (low range, 4.2 mA); MAG at LB_total 2.8 pH 4.89 against 5.95 dB (high). The units run cooler (dT 31.0 against 35.6 K at 8.3 mA).
- Cause: the card's scaling with Nx is not linear (sg13g2_hbt_mod.lib): four Nx 1 units carry 4^0.2 = 1.32 x the collector-substrate capacitance CJCP of one Nx 4, 4^0.025 = 1.035 x its CJE and CBEO, and 4^0.05 = 1.07 x its base resistances RBX and RBI; rth scales as (4/Nx)^0.9, so a unit at a quarter of the power rises 0.87 x as much.
- Fix: the lines make the loss up with regeneration, searched so that K holds over the draws (below): S21 at tt 7.55 dB on the search runs against 7.84 dB as one device a stage. The stage bench measures the units as the circuit has them.

## Drawn core, stages as rows of units: the emitter climb on the previous tap bank
- What failed: DRC M5.b, three hits (stages 2 to 4) on the first drawing of each stage's transistor as a row of Nx 1 units: each emitter climb's Metal5 stood 0.085 um from the previous stage's tap bank's Metal5 ground.
- Cause: a stage was placed so that two base-bank columns fit west of its base feed, the middle of the base strip; the row of four units (19.4 um against 7.5 um for one Nx 4 device) puts the feed 9.7 um east of the row's west end, and the emitter climb, 6.6 um west of that end, reached the bank.
- Fix: the stage is also placed so that its emitter climb stands 1.0 um east of the previous bank's ring (EMIT_ROOM in layout/cobia_core.py).

## Drawn core, stages as rows of units: range shorted to a mirror unit's emitter
- What failed: LVS joined the range pin to one of the mirror's emitter nets when the mirror's row was centred on the fifteen CB units' centroid (6.2 um east of the four stages' mean, as stage 1 has three units).
- Cause: the range switch, CB2, CG and RDEF are placed from the stages' gap (X) and the mirror's units and their emitter resistors from the centroid, independently; moved 6.2 um east, a unit's Metal2 drop ran over RDEF's Metal1-Metal3 end stack on the range line.
- Fix: the mirror centred on the mean of the four stages' rows, each at its units' middle, where it stood before (a gradient along the row moves the mirror as it moves the four stages on average); the test holds both groups' centroids there.

## Drawn core, stages as rows of units: the lines outside no longer span the pins
- What failed: on the drawing with rows of units, `python3 -m cobia.netlist` reports TLsh3 (119.6 um) shorter than the 127.2 um between pins e3 and sg3, and the vcc rail's first three segments 4.5 to 5.5 um shorter than their pins' distances; s21_core_typical reads 2.65 dB (at least 6; 7.84 dB on one device a stage), `signoff run signoff/cobia_core.toml`.
- Cause: each row is 5.8 to 11.9 um wider than the device it replaces (three units 18.3 um against 10.4 um at Nx 3, four 24.1 um against 12.25 um at Nx 4), which moves every pin east of stage 1; the drawn runs changed too (cb_leN up 1.1 to 1.6 pH, cb_lcN down 1.3 to 1.4 pH, cb_lstkN down 0.3 pH), and the lines and base inductances outside the core are still tuned to the old drawing.
- Fix: the lines and base inductances searched again on the units' drawing (below); `python3 -m cobia.netlist` finds every line at least as long as its pins are apart.

## The lines searched for K at the nominal point: draws outside the search unstable
- What failed: on the units' drawing, the searches above held K at fast_cold and fastdev_slowpas x1.4 at the nominal point (3, 5.5, 8), and K under mismatch fell far below it: at K 3 nominal, 11 and 12 of seeds 49 to 100 under 1 (least -1.05 and -1.71, seed 97). A first search that held K over the eight worst of those seeds moved the dip: those seeds read K 2.3 to 3.3, and seeds 1 to 48, unseen, 16 under 1 at fastdev_slowpas. (Search runs on the extracted sp decks, outside the project.)
- Cause: K at x1.4 has two dips, at 225 GHz (stage 1's input, |S11| past 1) and 257 GHz, and the nominal point sat where the two were level, so each stage's draw lowers one of them (+5 % area in stage 3 alone: K 3.1 -> 1.8 at fast_cold); seeds picked as the worst for one point sample only that point's dip.
- Fix: K held over a block of sixteen draws, seeds 49 to 64, by their least K and their mean less 2.5 sigma, and seeds 1 to 48 judged only after the search. On the search runs (1 GHz steps, the point taken): over seeds 1 to 48 K at least 1.58 (fastdev_slowpas) and 2.15 (fast_cold), mu at least 1.0375, S21 at tt 6.76 to 7.95 dB (sigma 0.28 dB), NF 14.33 dB at most, S11 at slow_hot (low range) -7.85 dB at most; S21 in the low range 1.68 to 2.94 dB, short of 2 dB in a few draws. A later step of the same search raised S21 at tt to 7.93 dB and the low range to 2.86 dB, but left seeds 17 and 28 under 1 at fastdev_slowpas (least 0.12), and was not taken. Seed 97, outside both blocks of seeds, was unstable on the lines taken (below).

## The low range's mirror resistors at 100 um: iref shorted to ground
- What failed: RED2a..d lengthened from 83 to 100 um, to raise the stages' current in the low range, drew a core whose extraction found the ports iref and gnd shorted (`signoff sim signoff/cobia.toml sp --samples 0`).
- Cause: not traced to the shape that joins them. The resistors run west from under their units, so the four longer ones move the resistors' ground bar, its Metal1 riser and their Metal2 drops 17 um west (the two drawings' XOR, Metal1 to Metal3, holds only those and the four resistors' ends); the layout script checks the drops against each other, not against the other nets they now pass.
- Fix: RED2 stays 83 um, as drawn and extracted; the low range's gain over the draws, short on those lines, was met by the lines stepped below.

## The units' lines at seed 97: K 0.33 at fast_cold x1.4
- What failed: on the lines searched with K held over seeds 49 to 64, seed 97 read K 0.326 and mu 0.954 at fast_cold x1.4, K 0.207 and mu 0.932 at fastdev_slowpas x1.4, at 219 to 220 GHz, where stage 1's |S11| reaches 0.87. The rows ran seeds 1 to 48 and the search saw seeds 49 to 64, so no run met it. (Sp deck runs of the sign-off's extracted netlist, outside the project, one a seed.)
- Cause: a stage's units average their area draws, so each stage carries one mean draw of sigma 5 % (5.8 % in stage 1, three units). Seed 97 draws stage 2 16 % small and stage 3 14 % large (4.4 sigma of the four means together). With the four stages' mean areas set to seed 97's and every other part nominal, K reads 0.36 (fast_cold x1.4): the stages' means alone carry the fault, and K falls from 4.75 to 0.36 over the last half of the way from the nominal point. The chain's K at x1.4 has two dips, 220 GHz (stage 2 small with stage 3 large) and 252 GHz (stage 3 small with stages 2 and 4 large: K 0.12 at 4 sigma that way); the lines held K 3.84 at the nominal point, and no draw of sixteen lies 4 sigma out.
- Fix: the 19 lines and base inductances stepped by linear programs on finite differences (4 to 5 % each way), with K held at both fast corners x1.4 at two fixed draws of the stages' mean areas (seed 97's, and 4 sigma towards the 252 GHz dip) and S21 at tt, both ranges, most wanted; seeds 101 to 200 kept out. Attempts: (1) one step to the most K at both draws, S21 held by its linear model at 7.0 and 2.2 dB: K 2.22 and 1.85 there, but S21 at tt 7.01 and 2.04 dB and seed 1's low range 1.10 dB, not taken; (2) from the units' lines, K held at 1.4, gain most wanted: K 1.51 and 1.42, S21 7.08 and 2.09 dB; (3) a step from (2) with K held at 1.4: K 1.55 and 1.56, S21 7.66 and 2.73 dB; (4) a step from (3) with K held at 1.5, S11 at -7.6 dB at fast_cold and -8.5 dB at slow_hot (low range): the netlist now, rounded to 0.1 um and 0.01 pH with TLsh4 at its pins' 81.3 um, S21 at tt 8.13 and 3.20 dB and K at the two draws 1.75 and 1.55 (search runs). The sign-off run on it: over seeds 1 to 100 K at least 1.75 at fast_cold and 1.71 at fastdev_slowpas (seed 97), mu 1.038; S21 at tt over seeds 1 to 48 7.41 dB at worst in the high range and 2.56 dB in the low, which meets the low range's 48-seed row. Over seeds 101 to 200, unseen (runs of the same decks, one a seed), K at least 2.94 at fast_cold and 2.34 at fastdev_slowpas (seed 121), mu 1.0416.

## The mirror's collector and base stacks 0.21 um off the emitter bar: Mn.e
- What failed: in each of the mirror's eight npn13G2 cells (Nx 1), the collector stack (Metal1 to Metal2) and the base stack (Metal1 to Metal3 or Metal4) stood 0.21 um off the cell's Metal2 emitter bar, 1.85 um wide, side by side over 1.85 um: 16 places under Mn.e (0.24 um beside a line over 0.39 um wide, over a run of more than 1 um). The sign-off's DRC (the kit's KLayout deck) passed the drawing.
- Cause: the stacks were set at Mn.b's 0.21 um, the rule for narrow lines.
- Fix: both stacks a wide sheet's space off the bar, the layout script's side_gap (0.3 um on Metal1 to Metal5, Mn.e's 0.24 um rounded up). The stacks still overlap the cell's C and B strips and keep their via cuts; the drawn inductances (spice/cobia_drawn.spice) and the layout's picture are unchanged.
