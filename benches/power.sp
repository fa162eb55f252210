* COBIA power bench: transients from power-up, self-heating on.
* Run 1: vcc and I_REF ramp up over 100 ns, range held at the asked level;
* 100 ns to settle; range toggled to the other level (100 ps edges), held
* 100 ns, and back, held 100 ns.  Run 2: the same power-up with the range
* pin open (its 10 kohm drive altered to 1 Tohm): only the on-chip default.
* Prints (powers are the mean of v(vsup) x i(Vdd), so they include I_REF,
* its 50 kohm source resistance and the bond wire's 0.5 ohm):
*   p_mw        settled, asked range (190 to 200 ns); printed only if the
*               means over 170 to 180 and 190 to 200 ns agree within 0.1 %
*   p_mw_other  the other range (290 to 300 ns); p_mw_back back (390 to 400)
*   ic1_ma .. ic4_ma  each collector current (190 to 200 ns): the current of
*               XLCn, the collector's only DC path (Cc blocks the next stage)
*   vce_peak_v  largest v(cN) - v(eN), N = 1..4, over both runs
*   p_mw_open   settled with the range pin open (run 2, same settle check)
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include benches/drive.inc
.param range_high = 1 lb_scale = 1.0
* KLU: on the extracted core (about 4,000 equations) a transient with it took
* 60 s where the default solver took about 20 min, with every printed figure
* equal to the last digit (tt, high range); there is no noise analysis here
.options klu
* ramp time, settle time, edge time
.param t_ramp = 100n t_set = 100n t_edge = 100p
Vdd vsup 0 PWL(0 0 {t_ramp} {vdd})
Iref vcc iref PWL(0 0 {t_ramp} {iref_a})
* range: the asked level, the other one, then back
Vrange rdrv 0 PWL(0 {range_high*vlogic}
+ {t_ramp+t_set} {range_high*vlogic}
+ {t_ramp+t_set+t_edge} {(1-range_high)*vlogic}
+ {t_ramp+2*t_set} {(1-range_high)*vlogic}
+ {t_ramp+2*t_set+t_edge} {range_high*vlogic})
XDRV vsup vcc iref rdrv range cobia_drive
* RF ports terminated in 50 ohm; rfin at 0 V DC
Rin rfin 0 50
Rout rfout 0 50
XDUT rfin rfout vcc iref range 0 cobia
.control
set num_threads=1
save v(vsup) i(vdd)
+ v(xdut.xch.c1) v(xdut.xch.e1) v(xdut.xch.c2) v(xdut.xch.e2)
+ v(xdut.xch.c3) v(xdut.xch.e3) v(xdut.xch.c4) v(xdut.xch.e4)
+ l.xdut.xch.xlc1.l1#branch l.xdut.xch.xlc2.l1#branch
+ l.xdut.xch.xlc3.l1#branch l.xdut.xch.xlc4.l1#branch
* ---- run 1: range driven ----
tran 50p 400n
let pw = -v(vsup)*i(vdd)
meas tran pa1 avg pw from=170n to=180n
meas tran pb1 avg pw from=190n to=200n
meas tran po1 avg pw from=290n to=300n
meas tran pk1 avg pw from=390n to=400n
meas tran ia1 avg l.xdut.xch.xlc1.l1#branch from=190n to=200n
meas tran ia2 avg l.xdut.xch.xlc2.l1#branch from=190n to=200n
meas tran ia3 avg l.xdut.xch.xlc3.l1#branch from=190n to=200n
meas tran ia4 avg l.xdut.xch.xlc4.l1#branch from=190n to=200n
let vce1 = v(xdut.xch.c1) - v(xdut.xch.e1)
let vce2 = v(xdut.xch.c2) - v(xdut.xch.e2)
let vce3 = v(xdut.xch.c3) - v(xdut.xch.e3)
let vce4 = v(xdut.xch.c4) - v(xdut.xch.e4)
let vpk1 = vecmax(vce1)
if vecmax(vce2) > vpk1
  let vpk1 = vecmax(vce2)
end
if vecmax(vce3) > vpk1
  let vpk1 = vecmax(vce3)
end
if vecmax(vce4) > vpk1
  let vpk1 = vecmax(vce4)
end
let drift1 = abs(pb1 - pa1)/pb1
let p_mw = 1000*pb1
let p_mw_other = 1000*po1
let p_mw_back = 1000*pk1
* XLCn's current flows from the collector pin cN towards vcc
let ic1_ma = -1000*ia1
let ic2_ma = -1000*ia2
let ic3_ma = -1000*ia3
let ic4_ma = -1000*ia4
if drift1 < 1e-3
  echo "p_mw = $&p_mw"
else
  echo "power: not settled at 200 ns, drift $&drift1; p_mw not printed"
end
echo "p_mw_other = $&p_mw_other"
echo "p_mw_back = $&p_mw_back"
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic3_ma = $&ic3_ma"
echo "ic4_ma = $&ic4_ma"
* ---- run 2: range pin open ----
alter r.xdrv.rrange 1e12
tran 50p 200n
let pw = -v(vsup)*i(vdd)
meas tran pa2 avg pw from=170n to=180n
meas tran pb2 avg pw from=190n to=200n
let vce1 = v(xdut.xch.c1) - v(xdut.xch.e1)
let vce2 = v(xdut.xch.c2) - v(xdut.xch.e2)
let vce3 = v(xdut.xch.c3) - v(xdut.xch.e3)
let vce4 = v(xdut.xch.c4) - v(xdut.xch.e4)
let vpk = tran1.vpk1
if vecmax(vce1) > vpk
  let vpk = vecmax(vce1)
end
if vecmax(vce2) > vpk
  let vpk = vecmax(vce2)
end
if vecmax(vce3) > vpk
  let vpk = vecmax(vce3)
end
if vecmax(vce4) > vpk
  let vpk = vecmax(vce4)
end
let drift2 = abs(pb2 - pa2)/pb2
let p_mw_open = 1000*pb2
if drift2 < 1e-3
  echo "p_mw_open = $&p_mw_open"
else
  echo "power: not settled at 200 ns with the pin open, drift $&drift2; p_mw_open not printed"
end
echo "vce_peak_v = $&vpk"
.endc
.end
