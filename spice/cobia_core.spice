* cobia_core: the drawn core of COBIA, every kit device of the amplifier:
* four CB stages, their coupling caps, the output cap Co, the output port's
* low-frequency termination, the bias mirror and the damped vcc decoupling.
* Every line, base inductance and in-core run is a lumped part outside the
* core (spice/cobia.spice); each device terminal that a run joins is its own
* pin, so that what joins them is simulated with its inductance.
*
* pins: ib ob (the input DC block's two plates); per stage n = 1..4: en bn
* bpn cn cin kn tapn sgn (cin, kn: the coupling cap's input and output;
* stage 4's is Co; sgn: the emitter stub's end, on R_E and its RF short);
* ot (the output stub's end); then vcc, iref, range, gnd.
.include cobia_stage.spice
.include cobia_bias.spice

.subckt cobia_core ib ob e1 b1 bp1 c1 ci1 k1 tap1 sg1 e2 b2 bp2 c2 ci2 k2 tap2 sg2
+ e3 b3 bp3 c3 ci3 k3 tap3 sg3 e4 b4 bp4 c4 ci4 k4 tap4 sg4 ot vcc iref range gnd
* stages: three units at the input (a smaller device sees its base
* inductance as a smaller share of its impedance: S11 at fast_cold -7.6 dB
* where Nx 4 gave -5.2 dB; 6.4 mA at tt), four after it (8.5 mA); nb = 24
* base plates (the drawn fixed part 1.19 to 1.41 pH), nd = 8 tap plates
* (0.6 pF beside a 50 ohm load line); Rn 340 ohm isolates each bank from the
* ladder node; R_E 3 um wide an emitter at one length, so R_E x Nx is one
* figure
X1 b1 bp1 tap1 sg1 iref gnd cobia_stage nb=24 nd=8 ne=4 rnl=24u rew=9u rel=37.3u
X2 b2 bp2 tap2 sg2 iref gnd cobia_stage nb=24 nd=8 ne=4 rnl=24u rew=12u rel=37.3u
X3 b3 bp3 tap3 sg3 iref gnd cobia_stage nb=24 nd=8 ne=4 rnl=24u rew=12u rel=37.3u
X4 b4 bp4 tap4 sg4 iref gnd cobia_stage nb=24 nd=8 ne=4 rnl=24u rew=12u rel=37.3u
* Each stage's transistor as units of Nx = 1, each its own instance: the kit
* draws each npn13G2 instance's area (IS, junction caps, resistances, rth)
* with 10 % sigma whatever its Nx, and that draw moves the stage's current,
* capacitances and fT together, which the regenerative stages magnify.  Four
* units average four draws: 5 % a stage, where one Nx = 4 device drew 10 %
* (S21 at tt over seeds 1 to 48: sigma 1.35 dB as one device a stage, 0.49 dB
* as units, on the same extracted wiring; doc/failures.md).  8.5 mA in four
* units (high range) is J_C = 34 mA/um^2, where one Nx 4 device sits within
* 0.1 dB of its peak U at 245 GHz at tt and slow_hot (doc/npn13g2_tables.csv)
* for 25 % less current than the peak; the four units give 0.5 dB less U
* than that device at the same current (collector-substrate capacitance
* 1.32 x, the card's Nx^0.8 scaling; stage bench, tt), which the lines'
* search pays back.  ic < 3 mA x Nx holds in every unit.
XQ1a c1 b1 e1 gnd npn13G2 Nx=1
XQ1b c1 b1 e1 gnd npn13G2 Nx=1
XQ1c c1 b1 e1 gnd npn13G2 Nx=1
XQ2a c2 b2 e2 gnd npn13G2 Nx=1
XQ2b c2 b2 e2 gnd npn13G2 Nx=1
XQ2c c2 b2 e2 gnd npn13G2 Nx=1
XQ2d c2 b2 e2 gnd npn13G2 Nx=1
XQ3a c3 b3 e3 gnd npn13G2 Nx=1
XQ3b c3 b3 e3 gnd npn13G2 Nx=1
XQ3c c3 b3 e3 gnd npn13G2 Nx=1
XQ3d c3 b3 e3 gnd npn13G2 Nx=1
XQ4a c4 b4 e4 gnd npn13G2 Nx=1
XQ4b c4 b4 e4 gnd npn13G2 Nx=1
XQ4c c4 b4 e4 gnd npn13G2 Nx=1
XQ4d c4 b4 e4 gnd npn13G2 Nx=1
* Cin: the input's DC block ahead of stage 1's emitter: an antenna or port
* that holds rfin at 0 V DC would otherwise lie across R_E1 (through the
* input match's stub) and let stage 1 run away.  cap_cmim, like Co, with its
* plate inductance outside the core (cobia.spice): 7 um (about 80 fF with
* 2.9 pH of plate) sits near series resonance at 245 GHz, where the kit's
* smallest cap_rfcmim (7 um) reads +j9.6 ohm and cost 0.7 dB of S21 at tt
* and S11 at slow_cold (-5.0 against -7.0 dB) before the match was searched
XCin ib ob cap_cmim w=7u l=7u
* coupling caps Cc1..Cc3: cap_rfcmim, whose kit model carries the plate and
* feed inductance (above its self-resonance at 245 GHz: a DC block that
* acts as an inductor); each side searched with the lines of cobia.spice
XCc1 ci1 k1 gnd cap_rfcmim w=7.0u l=7.0u
XCc2 ci2 k2 gnd cap_rfcmim w=12.3u l=12.3u
XCc3 ci3 k3 gnd cap_rfcmim w=8.6u l=8.6u
* Co: the output DC block, cap_cmim; its plate inductance (the kit's RF-MIM
* fit) is a lumped part outside the core (cobia.spice)
XCo ci4 k4 cap_cmim w=4.4u l=4.4u
* output termination below the band: the output stub ends on Ct, an RF
* short at 245 GHz, with Rt across it, so that at low frequency the output
* port sees about 50 ohm, not the stub's short (mu margin at 1 to 20 GHz)
XRt ot gnd gnd rsil w=2u l=14u b=0
XCt ot gnd gnd cap_rfcmim w=7u l=7u m=4
XB iref range gnd cobia_bias
* damped decoupling (R7): Cdec 10 pF as two cap_cmim plates of 58 x 58 um
* (MIM.g allows 5625 um^2 a device) in series with Rd, rsil about
* sqrt(L_bond / Cdec) = 10 ohm, so the 1 nH bond wire does not ring
XCdec1 vcc dd cap_cmim w=58u l=58u
XCdec2 vcc dd cap_cmim w=58u l=58u
XRd dd gnd gnd rsil w=4u l=5.2u b=0
.ends cobia_core
