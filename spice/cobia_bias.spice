* cobia_bias: the bias mirror of COBIA.
*
* pins: iref  reference current in; this node is also the ladder node that
*             feeds every CB base through its Rn (in cobia_stage)
*       range 1.2 V logic level: 1 high gain, 0 or open low power
*       gnd   ground and substrate
*
* QD is diode-connected through its base leg RD, so that V_BE is shared with
* the four CB devices (Nx = 4 each); RD carries QD's base current and matches
* the base-current drop in each stage's Rn.  In the low-power range QD2 (equal
* to QD, its own base leg RD2 = RD) joins QD and takes half of I_REF, so each
* stage's current halves.
* Range switch: an sg13_lv pmos MP in series in QD2's base leg, and an
* sg13_lv nmos MN that pulls QD2's base to ground.  range = 1: MP off, MN on,
* QD2 out (high gain).  range = 0 or open: MP on, MN off, QD2 in (low power);
* the pull-down RDEF holds the pin low when open.  MN is off in the low range,
* so no pull-down current flows in RD2 there.  Each MOS terminal pair stays
* within the gate level or V_BE: MP's source and bulk sit at the ladder end
* of RD2 (0.85 to 0.97 V at the corners), the gates at 0 to 0.93 x vlogic (RDEF
* against the 10 kohm drive), QD2's base at 0 to V_BE; the power bench's
* transients, with these nodes probed, saw 1.18 V at most (fast_cold,
* vlogic 1.32 V).  The gates' capacitor CG
* and the base capacitor CB2 make a range toggle slow (the pin's 10 kohm
* drive and CG, about 19 ns; QD2's base, 10 to 14 ns), so that a toggle
* steps neither QD2's base nor the supply current abruptly.
* The mirror ratio is read from the power bench's transient with self-heating
* on (QD at V_CE = V_BE runs cooler than the CB devices at 1.5 V), never from
* the area ratio.
.subckt cobia_bias iref range gnd
* QD: Nx = 1 at I_REF = 1.85 mA (the benches' iref_a): near the current
* density of a CB device (Nx = 4) at 8.3 mA, so that high injection (ikf)
* and the emitter resistance scale alike; within the model's 3 mA x Nx.
* Ratio read from the power bench at tt: 4.6 (high range), not 4.
XQD iref bd gnd gnd npn13G2 Nx=1
* RD: QD's base leg, rsil 0.5 um x 130 um, about 1.77 kohm = 5.2 x Rn (Rn,
* rsil 0.5 x 24 um, 341 ohm): QD's base current times RD matches a CB base
* current times Rn.  Not 4 x Rn: the hotter CB devices run at beta 410, QD
* at 500, and the ratio is 4.6, so the match asks for 1.94 kohm in the high
* range and 1.64 kohm in the low one (tt).  1.77 kohm drops 6.3 mV against
* Rn's 6.9 mV (high) and 2.5 mV against 2.4 mV (low).  Scales with Rn.
XRD iref bd gnd rsil w=0.5u l=130u b=0
* QD2: Nx = 1, equal to QD, so that in the low range QD and QD2 share I_REF
* evenly at the same temperature (both at V_CE = V_BE); a separate instance,
* so that it has its own mismatch draw.
XQD2 iref bd2 gnd gnd npn13G2 Nx=1
* RD2: QD2's base leg, equal to RD (the switch adds under 1 mV to its drop)
XRD2 iref sw gnd rsil w=0.5u l=130u b=0
* MP: series switch, sg13_lv pmos, W = 30 um in 6 fingers of 5 um, L =
* 0.13 um: on with V_GS = -V_BE (-0.84 V at slow_hot, the least); times
* QD2's base current (3.5 uA at slow_hot) its R_on drops about 0.5 mV, under
* the 1 mV allowed (20 um gave 0.8 mV).  No wider: off, its gate couples to
* its bulk (the ladder side, which rises 0.9 V at power-up) through the full
* oxide, about 70 fF, and that lifts the gate above its logic level.
* Source (both outer strips and two inner ones) and bulk at the ladder side.
* Kit diffusion lengths 0.34 um outer, 0.38 um shared: source 5 um x (2 x
* 0.34 + 2 x 0.38) um, drain 6 half strips of 5 um x 0.19 um.
XMP bd2 range sw sw sg13_lv_pmos w=30u l=0.13u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
* MN: pull-down on QD2's base while MP is off (range = 1); it only sinks
* MP's leakage, so minimum width (R_on about 1.5 kohm: with CB2 QD2 turns
* off in a few ns, not abruptly).  Off in the low range: no current taken
* from QD2's leg (a resistor pull-down there would be, times RD2).
XMN bd2 range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CB2: cap_cmim 37 x 37 um, about 2 pF on QD2's base.  A slow gate alone
* does not make a slow switch: once MP conducts more than MN, QD2's base
* rose to V_BE in 1 ns and the 20 mA step of the supply current rang vcc,
* so V_CE, 25 mV up (1.587 V at fast_cold).  With RD2 it sets a time
* constant of about 3.5 ns for QD2's turn-on (and, with MN, for its
* turn-off): QD2's base now moves in 10 to 14 ns, and vcc shifts with no
* ring.
XCB2 bd2 gnd cap_cmim w=37u l=37u
* CG: cap_cmim 26 x 26 um, about 1 pF on the gates.  With the pin's 10 kohm
* drive it slows a range edge to about 19 ns (10 to 90 %): a fast edge on the
* gates pushed QD2's base 70 mV up through MP's gate charge, the ladder 80 mV
* down, and the supply current's step rang vcc, so V_CE, to 1.65 V at
* fast_cold.  It also holds the gates (a divider of 15 to 1 against MP's
* gate-bulk capacitance) when the ladder side rises at power-up: the gates
* rose to 1.59 V at fast_cold when only 200 kohm held them.
XCG range gnd cap_cmim w=26u l=26u
* RDEF: on-chip default that holds range low when the pin is left open;
* rhigh 0.5 um x 31 um, about 100 kohm (80 kohm at fast_cold).  The 10 kohm
* drive then puts 0.91 x vlogic on the gates at tt, 0.89 x at fast_cold:
* 1.17 V there (1.18 V at most with the power-up lift), below the 1.32 V that
* the thin oxide allows; 0.93 x at slow_cold: 1.00 V, 0.04 V above MP's
* source (the ladder, 0.96 V), so MP is off with |V_T| of 0.4 V or more to
* spare (the high-range power at slow_cold is the same as with 200 kohm and
* 1.03 V on the gates).  It draws about 12 uA from the logic supply at
* range = 1.
XRDEF range gnd gnd rhigh w=0.5u l=31u b=0
.ends cobia_bias
