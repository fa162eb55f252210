* COBIA: four-stage common-base LNA for 245 GHz, 1.5 V, 50 ohm.
* cobia_chain: the amplifier with its three interstage cut points brought out
* as pairs (kNo, eNi): the model bench puts a port on each side of a cut.
* cobia: the chain with every pair joined; pins rfin rfout vcc iref range gnd.
* Decks include this file, lumped.spice and the two matches; never the core
* (signoff supplies cobia_core: schematic until drawn, then extracted).
*
* The drawn core's runs (spice/cobia_drawn.spice, from the drawing) sit at
* the core's pins as lumped inductors; the lines start at the core's edge.
*
* Base inductance (the technique), stage n: LB_total,n is all inductance
* from the base to its bank's RF ground: the via stack (cb_lstkN), the
* lumped LBn, the bank's bus (cb_lgridN) and the bank's own plates (the kit
* model, cb_lbankN).  LBn = lb_scale x LB_total,n - the fixed part, so that
* lb_scale 0.6, 1.0, 1.4 move the whole base inductance by -40 %, 0, +40 %;
* LBn >= 0 at 0.6 (python3 -m cobia.netlist).
.include cobia_drawn.spice

* ---- design values ----
* Searched on the sp deck over the four corners and both ranges (Nelder-Mead
* over every length below, the coupling caps, LB_total and I_REF), with the
* core's extracted wiring capacitance, K >= 1.2 and mu >= 1.02 held at
* fast_cold x0.6, x1.0, x1.4 and at fast transistors with slow passives,
* S11 <= -7.5 dB asked at every corner; doc/stability.md says why.  With the
* stages drawn as units of Nx 1 (search runs on the extracted core, outside
* the project), each stage's units share one mean area draw (sigma 5 %, 5.8 %
* in stage 1) that moves the chain's regeneration.  The values below come from
* linear-programming steps over these 19 values on the sp deck: S21 at tt, both
* ranges, most wanted; S11 held at fast_cold, tt and slow_hot; K at fast_cold
* and fastdev_slowpas x1.4 held at 1.4 or more at two fixed draws of the
* stages' mean areas, each where one of the chain's two K dips (220 and 252
* GHz) falls fastest: stage 2 16 % small with stage 3 14 % large (seed 97's
* draw, 4.4 sigma), and stage 3 17 % small with stages 2 and 4 6 and 8 %
* large (4 sigma).  Seeds 101 to 200 were kept out and judged after it
* (doc/failures.md).  sh4 sits at the drawn distance from e4 to sg4.
* LB_total per stage (H): at or just above the drawn fixed part / 0.6
.param cb_lbt1 = 2.39p cb_lbt2 = 2.39p cb_lbt3 = 2.22p cb_lbt4 = 2.28p
* line lengths (m), from the core's edge; each emitter stub TLsh is two tline
* halves in series (a stub can pass the 140 um that one instance resolves)
.param cb_sh1 = 117.2u cb_sh2 = 104.0u cb_sh3 = 173.1u cb_sh4 = 81.3u
.param cb_ld1 = 69.0u cb_ld2 = 57.7u cb_ld3 = 43.5u cb_ld4 = 40.6u
.param cb_ser2 = 29.2u cb_ser3 = 40.2u cb_ser4 = 33.9u
.param cb_inser = 10.1u cb_instub = 93.8u cb_outser = 55.6u cb_outstub = 31.0u
* vcc rail segments (m): rail n from tap n to tap n+1, rail 4 from tap 4 to
* the vcc pin, each as long as the drawn core's pins are apart
.param cb_rail1 = 66.8u cb_rail2 = 63.3u cb_rail3 = 59.2u cb_rail4 = 66.4u

.subckt cobia_chain rfin rfout vcc iref range gnd k1o e2i k2o e3i k3o e4i
XCORE ib ob e1 b1 bp1 c1 ci1 k1 tap1 sg1 e2 b2 bp2 c2 ci2 k2 tap2 sg2
+ e3 b3 bp3 c3 ci3 k3 tap3 sg3 e4 b4 bp4 c4 ci4 k4 tap4 sg4 ot vcc iref range gnd cobia_core
XIN rfin ibj gnd cobia_inmatch lser={cb_inser} lstub={cb_instub}
* the input DC block's runs: the match's line to its input plate, its
* output plate to stage 1's emitter junction with Cin's plate inductance
* (cap_cmim carries none; its own fixed resistance is in the kit's model)
XLIB ibj ib lq l={cb_lib} q={cb_qlib}
XLOB ob ej1 lq l={cb_lob+cb_lcin} q={cb_qlob*(cb_lob+cb_lcin)/cb_lob}
* ---- stage 1 ----
XLE1 e1 ej1 lq l={cb_le1} q={cb_qle1}
XSH1a ej1 shm1 gnd tline z0=50 len={cb_sh1/2}
XSH1b shm1 sgj1 gnd tline z0=50 len={cb_sh1/2}
* the stub ends on pin sg1: R_E1 and its RF-short bank
XLSG1 sgj1 sg1 lq l={cb_lsg1} q={cb_qlsg1}
XLS1 b1 bs1 lq l={cb_lstk1} q={cb_qlstk1}
XLB1 bs1 bg1 lq l={lb_scale*cb_lbt1-cb_lstk1-cb_lgrid1-cb_lbank1} q=10
XLG1 bg1 bp1 lq l={cb_lgrid1} q={cb_qlgrid1}
XLC1 c1 cj1 lq l={cb_lc1} q={cb_qlc1}
XLD1 cj1 tj1 gnd tline z0=50 len={cb_ld1}
XLT1 tj1 tap1 lq l={cb_ltap1} q={cb_qltap1}
XLI1 cj1 ci1 lq l={cb_lci1} q={cb_qlci1}
XLK1 k1 k1o lq l={cb_lk1} q={cb_qlk1}
* ---- stage 2 ----
XSER2 e2i ej2 gnd tline z0=50 len={cb_ser2}
XLE2 e2 ej2 lq l={cb_le2} q={cb_qle2}
XSH2a ej2 shm2 gnd tline z0=50 len={cb_sh2/2}
XSH2b shm2 sgj2 gnd tline z0=50 len={cb_sh2/2}
* the stub ends on pin sg2: R_E2 and its RF-short bank
XLSG2 sgj2 sg2 lq l={cb_lsg2} q={cb_qlsg2}
XLS2 b2 bs2 lq l={cb_lstk2} q={cb_qlstk2}
XLB2 bs2 bg2 lq l={lb_scale*cb_lbt2-cb_lstk2-cb_lgrid2-cb_lbank2} q=10
XLG2 bg2 bp2 lq l={cb_lgrid2} q={cb_qlgrid2}
XLC2 c2 cj2 lq l={cb_lc2} q={cb_qlc2}
XLD2 cj2 tj2 gnd tline z0=50 len={cb_ld2}
XLT2 tj2 tap2 lq l={cb_ltap2} q={cb_qltap2}
XLI2 cj2 ci2 lq l={cb_lci2} q={cb_qlci2}
XLK2 k2 k2o lq l={cb_lk2} q={cb_qlk2}
* ---- stage 3 ----
XSER3 e3i ej3 gnd tline z0=50 len={cb_ser3}
XLE3 e3 ej3 lq l={cb_le3} q={cb_qle3}
XSH3a ej3 shm3 gnd tline z0=50 len={cb_sh3/2}
XSH3b shm3 sgj3 gnd tline z0=50 len={cb_sh3/2}
* the stub ends on pin sg3: R_E3 and its RF-short bank
XLSG3 sgj3 sg3 lq l={cb_lsg3} q={cb_qlsg3}
XLS3 b3 bs3 lq l={cb_lstk3} q={cb_qlstk3}
XLB3 bs3 bg3 lq l={lb_scale*cb_lbt3-cb_lstk3-cb_lgrid3-cb_lbank3} q=10
XLG3 bg3 bp3 lq l={cb_lgrid3} q={cb_qlgrid3}
XLC3 c3 cj3 lq l={cb_lc3} q={cb_qlc3}
XLD3 cj3 tj3 gnd tline z0=50 len={cb_ld3}
XLT3 tj3 tap3 lq l={cb_ltap3} q={cb_qltap3}
XLI3 cj3 ci3 lq l={cb_lci3} q={cb_qlci3}
XLK3 k3 k3o lq l={cb_lk3} q={cb_qlk3}
* ---- stage 4 ----
XSER4 e4i ej4 gnd tline z0=50 len={cb_ser4}
XLE4 e4 ej4 lq l={cb_le4} q={cb_qle4}
XSH4a ej4 shm4 gnd tline z0=50 len={cb_sh4/2}
XSH4b shm4 sgj4 gnd tline z0=50 len={cb_sh4/2}
* the stub ends on pin sg4: R_E4 and its RF-short bank
XLSG4 sgj4 sg4 lq l={cb_lsg4} q={cb_qlsg4}
XLS4 b4 bs4 lq l={cb_lstk4} q={cb_qlstk4}
XLB4 bs4 bg4 lq l={lb_scale*cb_lbt4-cb_lstk4-cb_lgrid4-cb_lbank4} q=10
XLG4 bg4 bp4 lq l={cb_lgrid4} q={cb_qlgrid4}
XLC4 c4 cj4 lq l={cb_lc4} q={cb_qlc4}
XLD4 cj4 tj4 gnd tline z0=50 len={cb_ld4}
XLT4 tj4 tap4 lq l={cb_ltap4} q={cb_qltap4}
XLI4 cj4 ci4 lq l={cb_lci4} q={cb_qlci4}
* Co's output run and its plate inductance (cap_cmim carries none)
XLK4 k4 k4j lq l={cb_lk4+cb_lco} q={cb_qlk4*(cb_lk4+cb_lco)/cb_lk4}
XOUT k4j rfout ot1 gnd cobia_outmatch lser={cb_outser} lstub={cb_outstub}
XLOT ot1 ot lq l={cb_lot} q={cb_qlot}
* ---- vcc rail (R3): the supply pad feeds tap 4 first; each tap has its own
* RF short (Cd in the core), joined by wide 25 ohm rail segments ----
XRAIL4 vcc tj4 gnd tline z0=25 len={cb_rail4} eeff=3.4
XRAIL3 tj4 tj3 gnd tline z0=25 len={cb_rail3} eeff=3.4
XRAIL2 tj3 tj2 gnd tline z0=25 len={cb_rail2} eeff=3.4
XRAIL1 tj2 tj1 gnd tline z0=25 len={cb_rail1} eeff=3.4
.ends cobia_chain

.subckt cobia rfin rfout vcc iref range gnd
XCH rfin rfout vcc iref range gnd k1o k1o k2o k2o k3o k3o cobia_chain
.ends cobia
