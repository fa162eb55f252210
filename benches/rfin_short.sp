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
* the operating point's first guess: every emitter junction and stub end at
* 0.1 V (I_E x R_E is 0.1 to 0.2 V).  From zero, Newton once converged on a
* false point, an R_E's rsil carrying 12 mA at 2 mV (doc/failures.md)
.nodeset v(xdut.xch.ej1)=0.1 v(xdut.xch.ej2)=0.1 v(xdut.xch.ej3)=0.1 v(xdut.xch.ej4)=0.1
+ v(xdut.xch.sg1)=0.1 v(xdut.xch.sg2)=0.1 v(xdut.xch.sg3)=0.1 v(xdut.xch.sg4)=0.1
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
