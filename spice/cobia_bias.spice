* cobia_bias: the bias mirror of COBIA.
* pins: iref   reference current in; also the ladder node that feeds every
*              CB base through its Rn (cobia_stage)
*        range  1.2 V logic: 1 high gain (QD2 out), 0 or open low power (QD2
*               in, taking half of I_REF)
*        gnd    ground and substrate
* No MOS terminal pair above the 1.32 V thin-oxide limit: MP's source and
* bulk sit at the ladder (0.85 to 0.97 V over the corners), the gates at up
* to 0.93 x vlogic; the power bench's transients saw 1.18 V at most
* (fast_cold).  The mirror ratio is read from that bench with self-heating
* on (QD at V_CE = V_BE runs cooler than the CB devices at 1.5 V), never
* from the areas.
.subckt cobia_bias iref range gnd
* QD: Nx = 1 at I_REF 1.85 mA, near a CB device's current density (Nx = 4,
* 8.3 mA), so ikf and RE scale alike; ratio at tt 4.6, not 4 (self-heating)
XQD iref bd ed gnd npn13G2 Nx=1
* RED: QD's emitter degeneration, rsil like a stage's R_E (cobia_stage.spice):
* 3 um wide for its one emitter; 43 um long (104 ohm), so that its drop at
* QD's current equals a stage's (the mirror ratio is 4.6, not 4: 22.5 ohm x
* 8.7 mA against 104 ohm x 1.9 mA, both about 0.2 V).  It does not cut QD's
* own draw (QD's current is forced), which moves all four stages at once
XRED ed gnd gnd rsil w=3u l=43u b=0
* RD: 1.77 kohm = 5.2 x Rn (not 4 x: CB beta 410 hot, QD 500, ratio 4.6),
* so QD's base drop matches a stage's Rn drop: 6.3 vs 6.9 mV high range,
* 2.5 vs 2.4 mV low (tt; the match wants 1.94 kohm high, 1.64 kohm low)
XRD iref bd gnd rsil w=0.5u l=130u b=0
* QD2: equal to QD, so the two share I_REF evenly in the low range; its own
* instance, for its own mismatch draw
XQD2 iref bd2 ed2 gnd npn13G2 Nx=1
* RED2: equal to RED; its own instance, for its own draw
XRED2 ed2 gnd gnd rsil w=3u l=43u b=0
* RD2: equal to RD (MP adds under 1 mV)
XRD2 iref sw gnd rsil w=0.5u l=130u b=0
* MP: series switch in QD2's base leg, on with |V_GS| = V_BE (0.84 V at
* slow_hot, the least).  30 um: R_on x QD2's base current is 0.5 mV there,
* under 1 mV (20 um gave 0.8 mV).
* No wider: off, its gate-bulk oxide (about 70 fF) lifts the gate when the
* ladder rises at power-up.  Source and bulk at the ladder side; as/ad from
* the kit's 0.34 / 0.38 um diffusion lengths.
XMP bd2 range sw sw sg13_lv_pmos w=30u l=0.13u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
* MN: pulls QD2's base down while MP is off; sinks only MP's leakage, so
* minimum width.  Off in the low range, so, unlike a resistor pull-down, it
* draws no current through RD2 there.
XMN bd2 range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CB2: about 2 pF on QD2's base.  A slow gate alone is not a slow switch:
* once MP out-conducts MN, QD2's base rose in 1 ns, and the 20 mA supply
* step rang V_CE 25 mV up (fast_cold).  With RD2 (3.5 ns) the base now
* moves in 10 to 14 ns, and vcc shifts with no ring.
XCB2 bd2 gnd cap_cmim w=37u l=37u
* CG: about 1 pF on the gates; with the pin's 10 kohm a range edge takes
* about 19 ns.  A fast edge kicked QD2's base 70 mV up through MP's gate
* charge and rang V_CE to 1.65 V at fast_cold.  It also holds the gates
* (15 to 1 against MP's gate-bulk C) at power-up: 1.59 V when only a
* 200 kohm series resistor held them.
XCG range gnd cap_cmim w=26u l=26u
* RDEF: about 100 kohm (80 at fast_cold), holds range low when open.
* Against the 10 kohm drive the gates see 0.89 x vlogic at fast_cold
* (1.17 V, under 1.32 V) and 0.93 x at slow_cold (1.00 V, 0.04 V above MP's
* source: still off by |V_T| of 0.4 V or more).  12 uA from vlogic at 1.
XRDEF range gnd gnd rhigh w=0.5u l=31u b=0
.ends cobia_bias
