* cobia_stage: one common-base stage of COBIA, its kit devices only.
* The lines and the base inductance that go with it (TLsh, TLload, TLser, LB)
* are lumped models outside the core, in cobia.spice.
*
* pins: e   emitter (RF in; TLsh to ground and TLser from the previous stage
*           are outside)
*       b   base (to LB, outside)
*       bp  top of the base bypass bank (the other end of LB, outside)
*       c   collector (to TLload, outside; also the coupling cap)
*       k   coupling cap output (to the next stage's TLser, outside)
*       tap RF short at the end of this stage's load line; vcc rail tap
*       vb  bias node of the mirror's rsil ladder
*       gnd ground and substrate
*
* parameters: nx  emitters of Q (sized from doc/npn13g2_tables.csv)
*             nb  plates in the base bypass bank, nd plates in the tap bank
*             cc  coupling cap_cmim side (m), rnl rsil length of Rn (m)
.subckt cobia_stage e b bp c k tap vb gnd nx=4 nb=16 nd=8 cc=10u rnl=24u
* Q: CB device, Nx = 4 (emitter 0.252 um^2).  From doc/npn13g2_tables.csv:
* 8.3 mA in the high range (power bench, tt) is J_C = 33 mA/um^2, where U at
* 245 GHz is 4.85 dB at tt (peak 4.92 dB at 45 mA/um^2) and 1.67 dB at
* slow_hot (peak 1.72 dB at 38 mA/um^2): within 0.1 dB of the peak at both,
* for 25 % less current; the low range's 4.2 mA (17 mA/um^2) still gives
* about 4.1 dB at tt.  ic < 3 mA x Nx holds.  V_CE = vcc, V_BE about 0.9 V.
XQ c b e gnd npn13G2 Nx={nx}
* Rn: base feed from the ladder into the bypass bank, so that the RF ground of
* the base is the bank, not the ladder.  rsil 0.5 um wide; about 7 ohm/sq plus
* heads.  Its base-current drop is matched by QD's leg (ratio x Rn).
XRn vb bp gnd rsil w=0.5u l={rnl} b=0
* Cb: base bypass bank of nb cap_rfcmim plates of 7 x 7 um (about 75 fF each).
* One plate is 10.2 pH (kit model: L_skin + L_plate + L_feed - L_skin, plus
* L_feed), so the bank is nb small plates in parallel: 10.2 pH / nb counted
* in L_bank of LB_total (nb = 16: 0.64 pH, 1.2 pF), not one large plate
* whose own inductance would swamp the few pH of LB.  wfeed 5 um: the widest
* feed the kit allows on a 7 um plate.
XCb bp gnd gnd cap_rfcmim w=7u l=7u wfeed=5u m={nb}
* Cd: this stage's own RF short at the end of its load line (no two stages
* share an RF node); nd plates of 7 x 7 um for the same reason as Cb.
XCd tap gnd gnd cap_rfcmim w=7u l=7u wfeed=5u m={nd}
* Cc: coupling cap_cmim, part of the interstage match (series X at 245 GHz);
* about 1.5 fF/um^2.
XCc c k cap_cmim w={cc} l={cc}
.ends cobia_stage
