* cobia_stage: one common-base stage of COBIA, its kit devices but the
* transistor: its base feed, its two RF-short banks and its emitter's DC
* degeneration.  The transistor is three or four units of Nx = 1 in cobia_core.spice,
* each its own instance (the kit draws each npn13G2 instance's area whole,
* whatever its Nx).  The coupling cap, the lines, the base inductance and
* every in-core run are outside this file (cobia_core.spice, cobia.spice).
*
* pins: b base, bp top of the base bypass bank, tap top of the load line's
*       RF-short bank, sg the emitter stub's end (R_E and its RF-short bank),
*       vb ladder node, gnd
.subckt cobia_stage b bp tap sg vb gnd nb=16 nd=8 ne=4 rnl=24u rew=12u rel=37.3u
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
* RE: DC emitter degeneration, rsil at the grounded end of the emitter stub
* TLsh.  An area draw moves the device's I_C(V_BE) curve whole (the kit
* scales IS, every resistance and rth with it): at 8.7 mA one Nx 4 device's
* own slope was about 73 mV a neper, so I_E x R_E cuts a draw's effect on
* I_C by about 73 / (73 + I_E R_E).  0.2 V (22.5 ohm at Nx 4): 0.1 V held the mirror's
* outlier seed to 64 mW, over the 60 mW row; 0.2 V costs 0.25 dB of S21 at
* slow_cold.  Width 3 um an emitter (12 um at four units): at 8.9 mA that is
* 0.74 mA/um of its Metal1 (1 mA/um allowed), and its contact bar (11.9 um)
* is worth 35 contacts at 0.3 mA each (10.5 mA), within the kit's limits
* for rsil; l 37.3 um for 22.5 ohm at Nx 4 (30 ohm at Nx 3)
XRE sg gnd gnd rsil w={rew} l={rel} b=0
* Ce: the stub's RF short across R_E, ne plates of 7 x 7 um; past their
* 168 GHz resonance each reads +j9.7 ohm at 245 GHz, so 4 plates +j2.4 ohm
* (the stub is searched with it); below the band R_E terminates the emitter
XCe sg gnd gnd cap_rfcmim w=7u l=7u m={ne}
.ends cobia_stage
