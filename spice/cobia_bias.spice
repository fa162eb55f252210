* cobia_bias: the bias mirror of COBIA.
* pins: iref   reference current in; also the ladder node that feeds every
*              CB base through its Rn (cobia_stage)
*        range  1.2 V logic: 1 high gain (QD2 out), 0 or open low power (QD2
*               in, taking part of I_REF)
*        gnd    ground and substrate
* No MOS terminal pair above the 1.32 V thin-oxide limit: MP's source and
* bulk sit at the ladder (a unit's V_BE plus about 0.2 V across its R_E in
* the high range), the gates at up
* to 0.93 x vlogic; the power bench's transients saw 1.18 V at most
* (fast_cold).  The mirror ratio is read from that bench with self-heating
* on (QD at V_CE = V_BE runs cooler than the CB devices at 1.5 V), never
* from the areas.
.subckt cobia_bias iref range gnd
* QD: four units of Nx = 1 (XQDa..d), each its own instance and so its own
* area draw (the kit draws every npn13G2 instance's area with 10 % sigma,
* whatever its Nx).  QD's draw is forced to carry I_REF, so no resistor
* cuts it and it moves all four stages at once: one Nx = 1 diode left a
* common-mode sigma of 4.6 % in every stage (16 seeds, tt, 0.2 V of R_E);
* four units cut it by 2 (each stage 2.0 to 3.4 %).  They share I_REF at
* about 0.49 mA each, a quarter of a stage's density an emitter; the R_E
* drop holds the ratio's drift with temperature to a few per cent
XQDa iref bd eda gnd npn13G2 Nx=1
XQDb iref bd edb gnd npn13G2 Nx=1
XQDc iref bd edc gnd npn13G2 Nx=1
XQDd iref bd edd gnd npn13G2 Nx=1
* REDa..d: each unit's emitter degeneration, rsil 0.75 um wide (0.65 mA/um;
* its contact bar carries 0.6 mA), 62 um (about 590 ohm): the length that
* sets the stages' current (8.6 mA at Nx 4, tt, high range) for this
* I_REF; one resistor a unit, so each unit's draw is cut like a stage's
XREDa eda gnd gnd rsil w=0.75u l=62u b=0
XREDb edb gnd gnd rsil w=0.75u l=62u b=0
XREDc edc gnd gnd rsil w=0.75u l=62u b=0
XREDd edd gnd gnd rsil w=0.75u l=62u b=0
* RD: 1.77 kohm = 5.2 x Rn (not 4 x: CB beta 410 hot, QD 500, ratio 4.6),
* so QD's base drop matches a stage's Rn drop: 6.3 vs 6.9 mV high range,
* 2.5 vs 2.4 mV low (tt; the match wants 1.94 kohm high, 1.64 kohm low)
XRD iref bd gnd rsil w=0.5u l=130u b=0
* QD2: four units like QD's, each its own instance, switched in together
* for the low range
XQD2a iref bd2 ed2a gnd npn13G2 Nx=1
XQD2b iref bd2 ed2b gnd npn13G2 Nx=1
XQD2c iref bd2 ed2c gnd npn13G2 Nx=1
XQD2d iref bd2 ed2d gnd npn13G2 Nx=1
* RED2a..d: longer than QD's (83 um, about 790 ohm), so QD2's units take
* less than half of I_REF in the low range: the stages run 4.4 mA there
* (28 mW at tt), where equal resistors gave 3.9 mA and 25 mW
XRED2a ed2a gnd gnd rsil w=0.75u l=83u b=0
XRED2b ed2b gnd gnd rsil w=0.75u l=83u b=0
XRED2c ed2c gnd gnd rsil w=0.75u l=83u b=0
XRED2d ed2d gnd gnd rsil w=0.75u l=83u b=0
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
