COBIA design review
===================

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan; R1 to R9 are their findings,
with the fix taken into the plan.  C1 to C3 came from a second reading of the
plan; each was checked here with the shortest run that shows it.  The
"covered by" column names the test or run of this project that covers each
finding, and says so where the cover is not built yet.  Figures are from the
schematic (no layout is drawn yet) and name the run that made them.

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
     - kick bench, rows ring_high and ring_low; the model bench's per-block
       mu is not built yet (pending: model).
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
       Route lengths from a drawn layout: not built yet (pending: layout).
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
     - nf_db = real(NF) is printed by the sp deck; the model deck will write
       S and Cy with wrdata.
     - sp bench; the model bench is not built yet (pending: model).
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
       1.8 pH.  The layout must keep each base pin beside its bypass pin
       (rule stated for the layout, not built yet).
     - tests/test_netlist.py (product netlist and planted negative cases).
   * - C3
     - high
     - Emitter, collector and coupling routes inside the core had no
       inductance in any run (extraction gives capacitance only): a 15 um
       emitter route is about 7.5 pH, 11.5 ohm at 245 GHz.
     - each in-core route is a series 60 ohm line section at its core pin
       (estimated length until drawn), and the lumped line that continues it
       is shortened by the same length; a negative remainder fails.
     - tests/test_netlist.py; route lengths from the drawn layout are not
       built yet (pending: layout).
