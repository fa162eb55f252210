* COBIA: four-stage common-base LNA for 245 GHz, 1.5 V, 50 ohm.
* cobia_chain: the amplifier with its three interstage cut points brought out
* as pairs (kNo, eNi): the model bench puts a port on each side of a cut.
* cobia: the chain with every pair joined; pins rfin rfout vcc iref range gnd.
*
* Decks include this file, lumped.spice and the two matches; never the core
* (signoff supplies cobia_core: schematic until drawn, then extracted).
*
* Base inductance (the technique), stage n: LB_total,n is all inductance from
* the base to the RF ground: the lumped LBn, the bypass bank's own
* inductance L_bank,n (kit cap_rfcmim model: one 7 x 7 um plate with a 5 um
* feed is L_skin + L_mim + L_feed = 1.7 + 4.9 + 3.6 = 10.2 pH, so nb = 16
* plates in parallel give 0.64 pH) and the route from the base to the bank,
* L_route,n (estimated until drawn: the base pin sits beside its bank pin,
* next to the transistor, a 1 um strap at about 0.4 pH/um, 0.4 pH):
*   LBn = lb_scale x LB_total,n - L_bank,n - L_route,n
* so that lb_scale 0.6, 1.0, 1.4 move the whole base inductance by -40 %,
* 0 and +40 %.  LBn must not be negative at lb_scale 0.6 (a negative
* inductor is a negative resistance too): tests/test_netlist.py.
*
* Routes inside the core (emitter, collector and coupling-cap output to the
* core's edge) carry inductance that extraction does not give: each is a
* series line section (60 ohm, estimated length until drawn) at its pin, and
* the lumped line that continues it is shortened by the same length; a
* negative remainder fails tests/test_netlist.py.

* ---- design values (first cut) ----
* Sized on the schematic at tt (both ranges) with fast_cold at lb_scale 1.4
* held stable at the ports (K, mu > 1) and slow_hot gain pushed up as far as
* that allows: a Nelder-Mead search over these lengths, the coupling caps
* and LB_total on the sp deck (5 GHz steps; the fast_cold stability runs on
* the bench's own 1 GHz grid, K > 1.2 asked), then a small grid over the
* input match, Cc1 and LB_total,1 for S11 at fast_cold.  doc/failures.md
* and signoff/pending record what it could not reach.
* LB_total per stage (H): smallest at the ports (stages 1 and 4), where
* it moves S11 and S22 most; the boost is spent in stages 2 and 3
.param cb_lbt1 = 1.80p cb_lbt2 = 3.02p cb_lbt3 = 3.04p cb_lbt4 = 2.36p
.param cb_lbank = 0.64p cb_lroute = 0.40p
* in-core route lengths (m): emitter, collector, coupling-cap output
.param cb_re = 10u cb_rc = 10u cb_rk = 8u
* designed total line lengths (m), routes included
.param cb_sh1 = 144.2u cb_sh2 = 102.8u cb_sh3 = 103.0u cb_sh4 = 120.5u
.param cb_ld1 = 103.8u cb_ld2 = 98.3u cb_ld3 = 95.7u cb_ld4 = 76.0u
.param cb_ser2 = 62.3u cb_ser3 = 69.1u cb_ser4 = 67.8u
.param cb_inser = 14.0u cb_instub = 128.0u cb_outser = 82.1u cb_outstub = 33.8u
* vcc rail segments between taps (m): stage pitch from the floorplan estimate
.param cb_rail = 100u

.subckt cobia_chain rfin rfout vcc iref range gnd k1o e2i k2o e3i k3o e4i
XCORE e1 b1 bp1 c1 k1 tap1 e2 b2 bp2 c2 k2 tap2 e3 b3 bp3 c3 k3 tap3
+ e4 b4 bp4 c4 k4 tap4 vcc iref range gnd cobia_core
* input match to the first emitter's junction ej1
XIN rfin ej1 gnd cobia_inmatch lser={cb_inser} lstub={cb_instub}
* ---- stage 1 ----
XRE1 e1 ej1 gnd tline z0=60 len={cb_re}
XSH1 ej1 gnd gnd tline z0=50 len={cb_sh1-cb_re}
XLB1 b1 bpr1 lq l={lb_scale*cb_lbt1-cb_lbank-cb_lroute} q=10
XLR1 bpr1 bp1 lq l={cb_lroute} q=10
XRC1 c1 cj1 gnd tline z0=60 len={cb_rc}
XLD1 cj1 tap1 gnd tline z0=50 len={cb_ld1-cb_rc}
XRK1 k1 k1o gnd tline z0=60 len={cb_rk}
* ---- stage 2 ----
XSER2 e2i ej2 gnd tline z0=50 len={cb_ser2-cb_rk}
XRE2 e2 ej2 gnd tline z0=60 len={cb_re}
XSH2 ej2 gnd gnd tline z0=50 len={cb_sh2-cb_re}
XLB2 b2 bpr2 lq l={lb_scale*cb_lbt2-cb_lbank-cb_lroute} q=10
XLR2 bpr2 bp2 lq l={cb_lroute} q=10
XRC2 c2 cj2 gnd tline z0=60 len={cb_rc}
XLD2 cj2 tap2 gnd tline z0=50 len={cb_ld2-cb_rc}
XRK2 k2 k2o gnd tline z0=60 len={cb_rk}
* ---- stage 3 ----
XSER3 e3i ej3 gnd tline z0=50 len={cb_ser3-cb_rk}
XRE3 e3 ej3 gnd tline z0=60 len={cb_re}
XSH3 ej3 gnd gnd tline z0=50 len={cb_sh3-cb_re}
XLB3 b3 bpr3 lq l={lb_scale*cb_lbt3-cb_lbank-cb_lroute} q=10
XLR3 bpr3 bp3 lq l={cb_lroute} q=10
XRC3 c3 cj3 gnd tline z0=60 len={cb_rc}
XLD3 cj3 tap3 gnd tline z0=50 len={cb_ld3-cb_rc}
XRK3 k3 k3o gnd tline z0=60 len={cb_rk}
* ---- stage 4 ----
XSER4 e4i ej4 gnd tline z0=50 len={cb_ser4-cb_rk}
XRE4 e4 ej4 gnd tline z0=60 len={cb_re}
XSH4 ej4 gnd gnd tline z0=50 len={cb_sh4-cb_re}
XLB4 b4 bpr4 lq l={lb_scale*cb_lbt4-cb_lbank-cb_lroute} q=10
XLR4 bpr4 bp4 lq l={cb_lroute} q=10
XRC4 c4 cj4 gnd tline z0=60 len={cb_rc}
XLD4 cj4 tap4 gnd tline z0=50 len={cb_ld4-cb_rc}
XRK4 k4 k4j gnd tline z0=60 len={cb_rk}
* output match from the output cap's junction
XOUT k4j rfout gnd cobia_outmatch lser={cb_outser-cb_rk} lstub={cb_outstub}
* ---- vcc rail (R3): the supply pad feeds tap4 first; each tap has its own
* RF short (Cd in the core), joined by wide 25 ohm rail segments ----
XRAIL4 vcc tap4 gnd tline z0=25 len={cb_rail}
XRAIL3 tap4 tap3 gnd tline z0=25 len={cb_rail}
XRAIL2 tap3 tap2 gnd tline z0=25 len={cb_rail}
XRAIL1 tap2 tap1 gnd tline z0=25 len={cb_rail}
.ends cobia_chain

.subckt cobia rfin rfout vcc iref range gnd
XCH rfin rfout vcc iref range gnd k1o k1o k2o k2o k3o k3o cobia_chain
.ends cobia
