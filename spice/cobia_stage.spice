* cobia_stage: one common-base stage of COBIA, its kit devices only: the
* transistor, its base feed and its two RF-short banks.  The coupling cap,
* the lines, the base inductance and every in-core run are outside this
* file (cobia_core.spice, cobia.spice).
*
* pins: e emitter, b base, bp top of the base bypass bank, c collector,
*       tap top of the load line's RF-short bank, vb ladder node, gnd
.subckt cobia_stage e b bp c tap vb gnd nx=4 nb=16 nd=8 rnl=24u
* Q: Nx = 4.  8.3 mA (high range) is J_C = 33 mA/um^2, within 0.1 dB of
* peak U at 245 GHz at tt and slow_hot (doc/npn13g2_tables.csv) for 25 %
* less current than the peak; ic < 3 mA x Nx holds.
XQ c b e gnd npn13G2 Nx={nx}
* Rn: rsil 0.5 um wide, about 340 ohm at 24 um: feeds the base from the
* ladder into the bank, so the base's RF ground is the bank, not the ladder
XRn vb bp gnd rsil w=0.5u l={rnl} b=0
* Cb: nb cap_rfcmim plates of 7 x 7 um (75 fF each) under one PWell block;
* many small plates keep the kit model's 11.9 pH a plate to 0.5 pH (nb 24).
* Turned round: the base on the plates' Metal5 (MINUS), ground on top, so
* the base's stack stops at Metal5 (cb_lstk 0.72 pH against 1.39 pH to
* TopMetal1 in the first drawing)
XCb gnd bp gnd cap_rfcmim w=7u l=7u m={nb}
* Cd: this stage's own RF short at the end of its load line (no two stages
* share an RF node), small plates for the same reason
XCd tap gnd gnd cap_rfcmim w=7u l=7u m={nd}
.ends cobia_stage
