* cobia_core: the drawn core of COBIA, every kit device of the amplifier:
* four CB stages, the bias mirror, the damped vcc decoupling, and the
* estimated wire loads of its pins until it is drawn.  Every line and base
* inductance is a lumped model outside the core (spice/cobia.spice).
*
* pins per stage n = 1..4: en bn bpn cn kn tapn (see cobia_stage); k4 is the
* output of the output cap Co (stage 4's coupling cap); then vcc, iref,
* range, gnd.
* its blocks, one a file beside this one
.include cobia_stage.spice
.include cobia_bias.spice

.subckt cobia_core e1 b1 bp1 c1 k1 tap1 e2 b2 bp2 c2 k2 tap2
+ e3 b3 bp3 c3 k3 tap3 e4 b4 bp4 c4 k4 tap4 vcc iref range gnd
* Stages: Nx = 4 each; Cc sizes tune each interstage (cobia.spice holds the
* lines that go with them).  Stage 4's Cc is the output cap Co.  nb = 16
* base plates: L_bank 0.64 pH, so LB_total may be as small as 1.8 pH (see
* cobia.spice).  nd = 8 tap plates: 0.6 pF and 1.3 pH, about +j0.9 ohm at
* 245 GHz, a short beside the 50 ohm load line.  rnl = 24 um: Rn about
* 340 ohm, which isolates each bank from the shared ladder node.
X1 e1 b1 bp1 c1 k1 tap1 iref gnd cobia_stage nx=4 nb=16 nd=8 cc=9.5u rnl=24u
X2 e2 b2 bp2 c2 k2 tap2 iref gnd cobia_stage nx=4 nb=16 nd=8 cc=14.4u rnl=24u
X3 e3 b3 bp3 c3 k3 tap3 iref gnd cobia_stage nx=4 nb=16 nd=8 cc=10.1u rnl=24u
X4 e4 b4 bp4 c4 k4 tap4 iref gnd cobia_stage nx=4 nb=16 nd=8 cc=5.4u rnl=24u
XB iref range gnd cobia_bias
* Damped decoupling (R7): Cdec 10 pF of cap_cmim (82 x 82 um) in series with
* Rd, rsil about sqrt(L_bond / Cdec) = 10 ohm, so the 1 nH bond wire and the
* on-chip capacitance do not ring at 1 to 2 GHz.  rsil 4 um wide, 5.2 um long:
* 7 ohm/sq x 1.3 sq + heads.
XCdec vcc dd cap_cmim w=82u l=82u
XRd dd gnd gnd rsil w=4u l=5.2u b=0
* Estimated wire loads of the pins (cparasitic, the kit's wiring element):
* each RF pin is a short strap to the core's edge, about 2 fF.
XWe1 e1 gnd cparasitic c=2f
XWe2 e2 gnd cparasitic c=2f
XWe3 e3 gnd cparasitic c=2f
XWe4 e4 gnd cparasitic c=2f
XWc1 c1 gnd cparasitic c=2f
XWc2 c2 gnd cparasitic c=2f
XWc3 c3 gnd cparasitic c=2f
XWc4 c4 gnd cparasitic c=2f
XWk1 k1 gnd cparasitic c=2f
XWk2 k2 gnd cparasitic c=2f
XWk3 k3 gnd cparasitic c=2f
XWk4 k4 gnd cparasitic c=2f
XWb1 b1 gnd cparasitic c=1f
XWb2 b2 gnd cparasitic c=1f
XWb3 b3 gnd cparasitic c=1f
XWb4 b4 gnd cparasitic c=1f
.ends cobia_core
