COBIA design review
===================

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan; R1 to R9 are their findings,
with the fix taken into the plan.  C1 to C3 came from a second reading of the
plan; each was checked here with the shortest run that shows it.  The
"covered by" column names the test or run of this project that covers each
finding; every cover is built but E6's (third round, below), which stands in
signoff/pending.  R1 to R9 and C1 to C3
give the figures of their own round (the first circuit, schematic); D1 to D7 say
what covers each now, on the drawn core.

D1 to D7 came from a review of the first circuit as built: one reviewer
read the plan's step 2 (corners, margins, layout) against the first
circuit's netlist, and the first circuit was measured (one CB stage alone at every corner, the whole
amplifier with its passives' Q raised, the device in both connections); each
finding was checked against the kit's model cards, extraction deck, DRC deck
and back-end stack.  Their figures are that round's, on the first circuit,
not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Range switch polarity: an nmos gated by range conducts at range = 1, so
       the low-current mirror leg joins in the high range; each range then
       runs the other's current (46 mW where 32 mW is allowed), and a 1.575 V
       range level overstresses a thin-oxide gate.
     - range is a 1.2 V logic level; range = 1 takes QD2 out, 0 or open puts
       it in; a pmos in series in QD2's base leg, with a pull-down on QD2's
       base and an on-chip pull-down on the pin; no terminal pair above
       1.32 V (spice/cobia_bias.spice).
     - power bench: rows power_high and power_low, p_mw_open (range open);
       sp rows s21_high and s21_low at both levels.
   * - R2
     - high
     - K and mu at the chain's ports cannot show a stage oscillating inside:
       through four CB stages the reverse isolation hides it.
     - kick bench: 1 ps current pulses into each emitter through 1 kohm;
       every collector and rfout must ring down (ring_ratio < 0.1) at
       lb_scale 1.4, both ranges, every corner.
     - kick bench, rows ring_high and ring_low; the model bench prints each
       block's least mu over 1 to 400 GHz (blockn_mu_min), and the sweep
       (doc/lb_sweep.md) runs the kick bench where the model's K falls
       below 2.
   * - R3
     - high
     - vcc as the only RF ground of all four loads: a shared tap capacitor
       and the rail inductance between taps close a loop round stages 2 to 4.
     - each load line ends on its own RF short Cd (a bank of small
       cap_rfcmim plates); the taps are joined by lumped rail segments
       (spice/cobia.spice).
     - sp and kick rows, with the rail in spice/cobia.spice.
   * - R4
     - high
     - The base inductance is not LBn alone: a large bypass plate adds 9 to
       17 pH of its own, so the rows at plus and minus 40 % would move an
       inductance the circuit does not have.
     - LB_total,n = LBn + L_bank,n + L_route,n; Cb is a bank of small
       plates; LBn = lb_scale x LB_total,n - L_bank,n - L_route,n.
     - k, mu and ring rows at lb_scale 0.6, 1.0, 1.4; comments in
       spice/cobia.spice and spice/cobia_stage.spice; tests/test_netlist.py.
       The drawn routes' inductance is in spice/cobia_drawn.spice (see D1,
       D2).
   * - R5
     - high
     - Gain at slow_hot: U of the device is about 1.7 dB at 245 GHz there
       (doc/npn13g2_tables.csv), so four stages after interstage loss fall
       short of 6 dB.
     - budget from the tables; the row is named the top risk and stays
       pending with its best figure and recorded attempts (see C1).
     - make tables; sp rows s21_high and nf_high at slow_hot.
   * - R6
     - medium
     - Self-heating sets the mirror ratio: the CB devices at 1.5 V run
       hotter than QD and carry more current than the area ratio says.
     - the ratio, I_REF and the power are read from the power bench's
       transient with self-heating on.
     - power bench at tt and fast_cold; rows power_high, power_low.
   * - R7
     - medium
     - The bond wire and the on-chip decoupling ring at 1 to 2 GHz; a ramp
       or a range step rings V_CE over the model's 1.6 V.
     - damped decoupling Cdec with a series rsil Rd; the power bench ramps
       up and toggles range with 100 ps edges.
     - power bench; the project's row vce_peak (at most 1.6 V, every
       corner).
   * - R8
     - medium
     - A matched attenuator cannot test K or mu: a sign slip in Delta or
       swapped ports still give its answers.
     - an unequal, potentially unstable 2-port with typed answers (K 0.806,
       mu 0.870, mu' 0.909) in both port orders.
     - tests/test_rf.py.
   * - R9
     - medium
     - wrs2p writes no noise data, so NF had no file to come from.
     - nf_db = real(NF) is printed by the sp deck; the model deck writes
       the eight-port Y and Cy with wrdata.
     - sp bench; the model bench (cobia/model.py, tests/test_model.py):
       nf_model_db against the joined chain's NF, held by the project's row
       model_nf_agreement (at most 0.5 dB; met, 0.03 to 0.30 dB on the
       extracted core); each block's Touchstone file with its noise block,
       read back by cobia.touchstone.
   * - C1
     - high
     - The slow_hot budget took 3 to 4 dB off the whole chain, but U falls
       2.7 to 3.2 dB in every stage (tables: U at 245 GHz 4.9 dB at tt,
       1.7 dB at slow_hot).  Held: the first cut, tuned at tt, gives 13.0 dB
       at tt and -3.4 dB at slow_hot, and is unstable at fast_cold with the
       base inductance x 1.4 (S11 above 0 dB at 243 GHz; sp bench on the
       schematic at each corner).
     - the tuning now holds fast_cold at lb_scale 1.4 stable (K 2.62, ring
       0.002) while tt keeps 13.6 dB; slow_hot S21 (-2.3 dB) and NF stay
       short and are listed with three recorded tunings (signoff/pending;
       the best slow_hot figure of any tuning, -0.66 dB, came from tuning
       for slow_hot alone).  Still open: the stage and bias structure give
       no tuning that meets slow_hot gain with fast_cold stable.
     - sp rows s21_high, nf_high, k_high, mu_high and kick row ring_high at
       every corner (README results); the attempts are in signoff/pending.
   * - C2
     - high
     - A negative LBn would cancel inductance that the silicon keeps: with
       L_bank + L_route above lb_scale x LB_total the runs see less base
       inductance than the chip has, and a negative inductor with a stated Q
       is a negative resistance.  Held: the first netlist had LB1 = -0.27 pH
       at lb_scale 0.6.
     - ``python3 -m cobia.netlist`` (in ``make test``) fails if LBn is
       negative at any lb_scale the rows use (0.6, 1.0, 1.4); the bank is 16
       plates (0.64 pH) and the base pin sits beside the bank pin next to
       the transistor (route estimate 0.4 pH), so LB_total may go down to
       1.8 pH.  The layout keeps each base pin beside its bypass pin; the
       drawn fixed part is 1.70 to 1.84 pH (D1).
     - tests/test_netlist.py (product netlist and planted negative cases).
   * - C3
     - high
     - Emitter, collector and coupling routes inside the core had no
       inductance in any run (extraction gives capacitance only): a 15 um
       emitter route is about 7.5 pH, 11.5 ohm at 245 GHz.
     - each in-core route is a series 60 ohm line section at its core pin
       (estimated length until drawn), and the lumped line that continues it
       is shortened by the same length; a negative remainder fails.
     - tests/test_netlist.py; the drawn routes replace the estimates (D2:
       spice/cobia_drawn.spice, tests/test_layout.py).
   * - D1
     - high
     - The drawn base path holds more inductance than stage 1's whole
       base-inductance budget: the npn13G2 cell's base terminal lies 2.3 um
       inside its outline (0.9 pH), the climb from Metal1 to the bank's
       TopMetal1 is 4.4 um of via stack (1.4 to 1.8 pH), and a 4 x 4 plate
       grid fed at one edge adds 0.8 pH.  Fixed part about 3.7 pH against
       the 1.04 pH counted, so LB1 at lb_scale 0.6 would be -0.5 pH and the
       silicon would carry 1.9 to 2.5 x the netlist's base inductance, past
       the x1.45 where K crosses 1 at fast_cold.  Capacitance-only
       extraction hides it.
     - each bank as plates flanking a wide TopMetal1 bus landing on a via
       stack directly over the base; the layout script works out each
       stage's via stack, bus and plate inductance from the drawing and the
       kit's back-end stack; the netlist carries them as lumped parts at the
       core's pins (cb_lstkN, cb_lgridN, cb_lbankN in
       spice/cobia_drawn.spice, read by spice/cobia.spice); LB_total,n at or
       above the fixed part / 0.6; fast_cold closed at x1.4 with it before
       the rest is drawn.
     - tests/test_layout.py (the script's inductance, sheet, stack and
       resistance formulas against known answers; the committed
       spice/cobia_drawn.spice equal to ``--params``); tests/test_netlist.py
       (LBn >= 0 at lb_scale 0.6 against the drawn fixed part, 1.70 to 1.84 pH
       a stage); the k, mu and ring rows at lb_scale 0.6, 1.0 and 1.4 on the
       extracted core (``signoff run signoff/cobia.toml``, all met; the least
       K 7.40 at fast_cold, high range, x1.4).  The base bank was turned round
       to get there (doc/failures.md, doc/stability.md).
   * - D2
     - high
     - The series MIMs and the vertical runs are inductors that no netlist
       carried.  The kit's RF-MIM fit gives a plate 0.353 pH/um x l +
       0.49 pH, so Cc2 (14.4 um, 313 fF) self-resonates near 120 GHz and is
       +j6.5 ohm at 245 GHz, not -j2.07 ohm: every interstage gains +6 to
       +12.5 ohm.  The emitter on Metal2 lies 3.9 um under TopMetal1 (+1.6
       to +3.5 pH at the low-impedance input) and the collector's run up to
       Cc was counted as zero.  S11 at fast_cold had 1.2 dB of margin.
     - the coupling caps Cc1 to Cc3 are cap_rfcmim, whose kit model carries
       the plate and feed inductance (spice/cobia_core.spice); Co stays
       cap_cmim with its plate inductance from the same fit as a lumped part
       (cb_lco); every in-core run (emitter, collector, coupling-cap plates,
       tap) is a lumped inductor at its core pin (XLE, XLC, XLI, XLK, XLT in
       spice/cobia.spice), in place of C3's 60 ohm line sections; the circuit
       is retuned with them on the sp deck before drawing (done: the
       netlist now).
     - The sp rows on the extracted core (``signoff run signoff/cobia.toml``);
       each run's inductance and its Q from the drawing in
       spice/cobia_drawn.spice, held by tests/test_layout.py; the lines at
       least as long as the drawn pins are apart (cb_d* in the same file,
       tests/test_netlist.py).  C3's 60 ohm line sections are gone.
   * - D3
     - medium
     - Banks drawn as bare Metal5, MIM, Vmim and TopMetal1 extract as
       cap_cmim: the kit's extraction makes a cap_rfcmim only under a PWell
       block, so all 96 bank plates would miss LVS against the schematic's
       cap_rfcmim.
     - one PWell block and ptap ring round each whole bank, plates at
       7.6 um pitch inside; LVS of one bank cell first.
     - ``signoff run signoff/cobia_core.toml``: LVS match, every bank plate
       extracted as cap_rfcmim; its planted fault
       (tests/faults/bank_pwell_block_datatype.patch: the PWell block on the
       wrong datatype) is caught by LVS.
   * - D4
     - medium
     - Cdec as one cap_cmim of 82 x 82 um (6724 um2) breaks MIM.g (at most
       5625 um2 a MIM device).
     - Cdec as two cap_cmim plates of 58 x 58 um in parallel, 10.1 pF
       (XCdec1, XCdec2 in spice/cobia_core.spice).
     - ``signoff run signoff/cobia_core.toml``: DRC zero errors.
   * - D5
     - high
     - The device tables overstate U of the stage as used by 0.7 dB at
       every corner: they drive npn13G2 in common emitter with the substrate
       on the emitter's ground, while COBIA runs it in common base with the
       substrate on the base's RF ground (tt, 8.2 mA, 245 GHz: CE 4.85 dB,
       CB 4.08 dB; slow_hot 0.92 dB against the tables' 1.65 dB).  The
       stages were sized from the higher figure.
     - tables made in the connection the circuit uses (CB, substrate to
       ground), with a test that a CB and a CE two-port of the same bias
       give each connection's figures.
     - the stage bench (``signoff sim signoff/cobia.toml stage``,
       cobia/stage.py); ``make tables`` in the CB connection
       (doc/npn13g2_tables.csv); tests/test_tables.py and tests/test_stage.py
       (a CE and a CB two-port of one device give each connection's figures).
       The bench gives CE 4.86 dB and CB 4.08 dB at tt, 8.3 mA.
   * - D6
     - high
     - S21 at slow_hot cannot reach 6 dB (high) or 2 dB (low) with four
       npn13G2 CB stages within the typical power rows: one stage alone has
       MAG 1.07 dB at 0 pH and 1.15 dB at the base inductance that keeps
       fast_cold stable at x1.4; four lossless stages reach about 4.6 dB;
       the whole amplifier with every Q at 1000 reached 3.27 dB, with the
       stated Q -2.29 dB.  The base inductance adds 0.2 dB at slow_hot
       against 2.1 dB at tt.
     - the bound recorded from the project's own stage bench; s21_high and
       s21_low stay pending at slow_hot with the analysis and three
       attempts, and only the specification's owner marks them out of
       reach; slow_cold and the low range closed by cutting passive loss and
       re-centring the tuning.
     - doc/stage_bound.md (``make bound``): slow_hot out of reach even with
       lossless lines (4.53 dB at the power ceiling); sp rows s21_high,
       s21_low and nf_high at every corner, pending with their analysis and
       attempts in signoff/pending.
   * - D7
     - medium
     - Margins rest on little: each stage alone has K(245 GHz) below 1 at
       fast_cold at its chosen base inductance, so the chain is stable
       through its neighbours' loading; the amplifier's least K at fast_cold
       is 2.6 at lb_scale 1.4, 0.90 at 1.5, -0.15 at 1.6.  mu at 1 GHz was
       1.0022 at every corner and rested on the lines' loss alone, because
       the emitter stubs and load lines short both ports at low frequency.
     - a resistive termination below the band: the output stub ends on Ct
       (an RF short at 245 GHz) with Rt across it (XRt, XCt in
       spice/cobia_core.spice); the chain to be kept stable to lb_scale 1.6
       or more at fast_cold (an aim in the README, not a new row).
     - mu rows (met; least mu 1.0372 to 1.0516 on the extracted core, so the
       1.05 aim is not met at three corners: pending as margin_mu); sp and
       kick at fast_cold, lb_scale 1.6 and 2.0 (stable at 1.6, K 1.72; not
       at 2.0, K -1.13; README, doc/stability.md); the termination costs
       0.08 dB of S21 and no NF or S11 at 245 GHz (README, margins).

Third round: the drawn circuit's margin
---------------------------------------

E1 to E6 came from a design review of the drawn and extracted circuit (its
netlists and benches, the sign-off run, the sp and kick decks with the kit's
mismatch libraries at the fast corner, and an audit of the slow corners'
bound); F1 to F4 from one reviewer who read the plan for the bias that holds
with hand arithmetic.  Their failing cases give that round's figures, on the
circuit before the degenerated bias.  The "covered by" column names what
covers each now; figures there are from ``signoff run signoff/cobia.toml`` on
the extracted core unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - E1
     - high
     - Stability under mismatch at the fast corner: fast_cold, lb_scale 1.4,
       seed 10 drew 47.3 mA and made the chain oscillate (K -0.69 at
       232 GHz); at lb_scale 1.0 seed 10 put S11 at -4.6 dB.  The sign-off
       ran mismatch at tt alone, where K is about 100 and mu reads the
       output termination.
     - the degenerated bias (E2); project rows with 16 seeds where matching
       matters; stage 4's load line and base inductance searched against
       the fast corners' seeds at x1.4 (doc/failures.md).
     - rows k_high_mismatch_fast (fast_cold and fastdev_slowpas, x1.4),
       s11_high_mismatch_fast (fast_cold, x1.0), ring_high_mismatch_fast
       (fast_cold, x1.4): K's least over seeds 1 to 100 1.71 (fastdev_slowpas, seed 97; with one device a stage -1.08 over seeds 1 to 48, G1), S11's greatest -6.77 dB, ring_ratio's greatest 0.00046; the chosen point's K at x1.4 4.40 (fast_cold), 3.59 (fastdev_slowpas)
   * - E2
     - high
     - One Nx 1 diode sets every stage and the kit draws each instance's
       area with 10 % sigma: supply 30.5 to 41.9 mA over 16 seeds at tt, two
       seeds over 60 mW.
     - DC emitter degeneration, 0.2 V in every stage and mirror unit (the
       plan's 0.09 V left 6 to 10 %: the device's slope under an area draw
       is about 73 mV, not V_T); QD and QD2 as four units each, so that the
       mirror's own draws average (doc/failures.md).
     - rows power_high_mismatch and power_low_mismatch (tt, 48 seeds);
       s21_high_mismatch; the README's spread of I_C and S21 over the seeds:
       each stage's I_C sigma 1.43 to 2.44 % (high range), supply power 49.58 to 52.69 mW and 27.07 to 28.86 mW over 48 seeds, S21 7.66 to 8.33 dB over seeds 1 to 16 (sigma 0.20 dB, within the 0.7 dB aim) and 7.41 dB at worst over 48 (G1)
   * - E3
     - medium
     - The lines' Q of 40 is an estimate with smooth metal and no dielectric
       loss; at Q 30 S21 at tt fell 0.75 dB.
     - the gain rows' sensitivity to Q 30 recorded.
     - one sp run at line Q 30 at tt with its mismatch seeds (README; one device a stage): at Q 30, S21 at tt 7.13 dB against 7.84 dB, four of 16 seeds under 6 dB (5.66 dB the worst)
   * - E4
     - medium
     - Junction temperature at 85 C and 1.575 V about 128 C, past the
       npn13G2 card's 125 C.
     - hot and high (tt and ff transistors, 85 C, 1.575 V) in
       ``make crossed``, each CB device's T_j printed against the card; the
       R_E drop lowers V_CE and the dissipation.
     - ``make crossed`` (doc/crossed_corners.md, rows tj1_card to
       tj4_card): the hottest device 122.3 C at hot_high_tt and 124.4 C at hot_high_ff (0.6 K under the card), each I_C within 3 mA x Nx (9.0 mA at most, stages 2 to 4)
   * - E5
     - medium
     - The kick's ring_ratio reads the solver's floor (5.6e-4 to 9.5e-4)
       at every corner and cannot rank margin.
     - a decay figure: a matrix-pencil fit of the kicked responses, the
       least damping ratio of their modes (cobia/decay.py, tests/test_decay.py).
     - the kick bench's zeta_min, printed at every corner: 0.048 / 0.050 / 0.049 / 0.034 at tt / slow_hot / slow_cold / fast_cold (high, x1.4); at fast_cold 0.028 at x1.6 and 0.015 at x2.0, where K falls to -1.10 while ring_ratio stays at 0.0005
   * - E6
     - medium
     - The slow corners' bound was four times MAG at 1 pH, which is no
       bound.
     - G_max under any lossless reciprocal embedding and the constrained
       bound from the project's own stage bench.
     - not covered yet: the next step of the plan (doc/stage_bound.md is
       the earlier bound); the stage bench now reads the device at the
       circuit's V_CE (R_E in its emitter's DC return).
   * - F1
     - high
     - rfin reaches stage 1's emitter through the input match with no
       capacitor: a DC-shorted input lies across R_E1 and stage 1 runs away.
     - the input DC block Cin (cap_cmim 7 um, near series resonance at
       245 GHz) in the core ahead of ej1; the match searched again.
     - row ic1_rfin_dc_short (benches/rfin_short.sp, rfin to ground through
       0.3 ohm): stage 1's current moves under 1e-4 % at every corner; the planted fault
       tests/faults/input_dc_block_bypassed.patch, caught by
       ivdd_high_window.
   * - F2
     - high
     - The model bench's cut ports put 50 ohm to 0 V across R_E of stages 2
       to 4 (about 8 % high in the eight-port run).
     - a DC block of the bench's fixture at every port that reaches a DC
       path; the eight-port run's four I_C held to the joined chain's within
       1 % (the bench fails, naming the stage, otherwise).
     - model bench (tests/test_model.py for the comparison); model_s21_agreement
       and model_nf_agreement: the eight-port and joined runs' currents agree to 0.01 % or better at every corner; the model's S21 within 0.25 to 0.58 dB, NF within 0.03 to 0.31 dB
   * - F3
     - high
     - No unit count fits the spread aim and the power rows at today's
       I_REF, and V_CB at slow_cold with the drop left out the bond wire.
     - the drop carries the stage's own draw; four mirror units share
       today's I_REF (their density a quarter of a stage's, the drift held
       by the drop); the stage bench read at the circuit's V_CE.
     - power mismatch rows; the stage bench at slow_cold before and after
       (README): V_CE 1.425 -> 1.230 V at slow_cold, MAG at 2.8 pH 3.15 -> 2.98 dB a stage; the four mirror units' density drift shows in the corners' supply current, 32.35 to 35.56 mA high
   * - F4
     - medium
     - A bias that reads beta is at best linear in 1/beta and overdrives
       the slow corners.
     - left out: no bias reads beta.
     - nothing to cover; the power bench at every corner shows each stage's
       current (vce_peak, and the sp bench's ic1_ma to ic4_ma).
   * - G1
     - high
     - Draws past the 16 seeds miss S21 at tt (2.97 dB), K at fast_cold
       x1.4 (-0.92) and S11 at slow_hot.
     - 48-seed rows; each stage as Nx 1 units, its lines as G2 sets
       them.
     - the 48-seed rows, all met: S21 at tt 7.41 dB (high) and 2.56 dB
       (low) at worst (doc/failures.md)
   * - G2
     - high
     - Seed 97: stage 2's units 16 % small, stage 3's 14 % large; K 0.33 at fast_cold x1.4.
     - lines stepped, K held at two fixed draws of the stages' mean areas.
     - k_high_mismatch_fast, mu_high_mismatch_fast over 100 seeds; seeds 101 to 200 judged apart.
