* COBIA bench: the bias with rfin held at 0 V DC.  An antenna or a port that
* shorts rfin to ground at DC (0.3 ohm, a short line) must not move stage 1's
* current, which R_E1 sets through the input DC block (design review F1).
* Two operating points (self-heating at steady state): rfin open at DC
* (1 Tohm), then shorted through 0.3 ohm; prints each stage's I_C in both,
* and ic1_shift_pct, stage 1's change in per cent.
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include benches/drive.inc
.param range_high = 1 lb_scale = 1.0
Vdd vsup 0 {vdd}
Iref vcc iref {iref_a}
Vrange rdrv 0 {range_high*vlogic}
XDRV vsup vcc iref rdrv range cobia_drive
* rfin's DC termination, altered from open to the short; rfout terminated
Rsh rfin 0 1e12
Rout rfout 0 50
XDUT rfin rfout vcc iref range 0 cobia
* the operating point's first guess: each emitter junction and stub end at
* 0.1 V (I_E x R_E is 0.1 to 0.2 V), each base, bank top and the ladder at
* 1.1 V, each collector, load-line end and vcc at 1.45 V.  From zero, Newton
* has converged on false points: an R_E's rsil at 12 mA and 2 mV, a supply
* of 2 A (doc/failures.md)
.nodeset v(vcc)=1.45 v(iref)=1.1
+ v(xdut.xch.ej1)=0.1 v(xdut.xch.sg1)=0.1 v(xdut.xch.b1)=1.1 v(xdut.xch.bp1)=1.1
+ v(xdut.xch.c1)=1.45 v(xdut.xch.cj1)=1.45 v(xdut.xch.tj1)=1.45
+ v(xdut.xch.ej2)=0.1 v(xdut.xch.sg2)=0.1 v(xdut.xch.b2)=1.1 v(xdut.xch.bp2)=1.1
+ v(xdut.xch.c2)=1.45 v(xdut.xch.cj2)=1.45 v(xdut.xch.tj2)=1.45
+ v(xdut.xch.ej3)=0.1 v(xdut.xch.sg3)=0.1 v(xdut.xch.b3)=1.1 v(xdut.xch.bp3)=1.1
+ v(xdut.xch.c3)=1.45 v(xdut.xch.cj3)=1.45 v(xdut.xch.tj3)=1.45
+ v(xdut.xch.ej4)=0.1 v(xdut.xch.sg4)=0.1 v(xdut.xch.b4)=1.1 v(xdut.xch.bp4)=1.1
+ v(xdut.xch.c4)=1.45 v(xdut.xch.cj4)=1.45 v(xdut.xch.tj4)=1.45
.control
set num_threads=1
op
let ic1_open = -1e3*l.xdut.xch.xlc1.l1#branch
let ic2_open = -1e3*l.xdut.xch.xlc2.l1#branch
let ic3_open = -1e3*l.xdut.xch.xlc3.l1#branch
let ic4_open = -1e3*l.xdut.xch.xlc4.l1#branch
alter rsh 0.3
op
let ic1_short = -1e3*l.xdut.xch.xlc1.l1#branch
let ic2_short = -1e3*l.xdut.xch.xlc2.l1#branch
let ic3_short = -1e3*l.xdut.xch.xlc3.l1#branch
let ic4_short = -1e3*l.xdut.xch.xlc4.l1#branch
* the first operating point's vectors stay in its plot, op1
let ic1_open = op1.ic1_open
let ic1_shift_pct = 100*(ic1_short/ic1_open - 1)
echo "ic1_open_ma = $&ic1_open"
echo "ic1_short_ma = $&ic1_short"
echo "ic2_short_ma = $&ic2_short"
echo "ic3_short_ma = $&ic3_short"
echo "ic4_short_ma = $&ic4_short"
echo "ic1_shift_pct = $&ic1_shift_pct"
.endc
.end
