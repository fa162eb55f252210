* COBIA power bench: a transient from power-up, with self-heating on.
*
* Run 1 (range driven): vcc (the {vdd} source) and the reference current ramp
* up together over 100 ns with the range pin held at {range_high*vlogic};
* 100 ns to settle (self-heating tau about 5 ns); then range is toggled to the
* other level with 100 ps edges through the 10 kohm drive, held 100 ns, and
* toggled back, held 100 ns.
* Run 2 (range open): the same power-up with the 10 kohm drive resistor
* altered to 1 Tohm, so that only the on-chip default holds the pin.
*
* Prints:
*   p_mw        supply power settled in the range the row asks for (run 1,
*               190 to 200 ns): the mean of v(vsup) x i(Vdd), the power
*               delivered by the {vdd} source.  It includes the reference
*               current and its 50 kohm source resistance (both are fed from
*               the on-chip vcc node), the bond wire's 0.5 ohm and every
*               current of the IP.  Not printed unless the power has settled:
*               the means over 170 to 180 ns and 190 to 200 ns must agree
*               within 0.1 %.
*   p_mw_other  the same, settled in the other range (290 to 300 ns)
*   p_mw_back   the same, back in the asked range (390 to 400 ns)
*   ic1_ma .. ic4_ma  each CB stage's collector current, settled in the asked
*               range: the DC current of its collector route line (the first
*               section's series inductor of XRCn, the only DC path of the
*               collector, since Cc blocks the next stage)
*   vce_peak_v  the largest v(cN) - v(eN) of any CB device, N = 1..4, over
*               the whole of both runs (power-up and both toggles)
*   p_mw_open   supply power settled with the range pin open (run 2)
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include spice/cobia_core.spice
.param range_high = 1 lb_scale = 1.0
* I_REF, chosen from this bench at tt: 8.3 mA a stage and 52.5 mW in the
* high range, 4.2 mA and 28.0 mW in the low one; every bench that drives
* iref uses this value
.param iref_a = 1.85m
* ramp time, settle time, edge time
.param t_ramp = 100n t_set = 100n t_edge = 100p
* supply: {vdd} through the bond wire (1 nH, 0.5 ohm), 100 nF off chip
Vdd vsup 0 PWL(0 0 {t_ramp} {vdd})
Cext vsup 0 100n
Lbond vsup vbw 1n
Rbond vbw vcc 0.5
* reference current from vcc, with its source impedance 50 kohm || 50 fF
Iref vcc iref PWL(0 0 {t_ramp} {iref_a})
Rsrc vcc iref 50k
Csrc vcc iref 50f
* range pin: the asked level, then the other one, then back; 10 kohm drive
Vrange rdrv 0 PWL(0 {range_high*vlogic}
+ {t_ramp+t_set} {range_high*vlogic}
+ {t_ramp+t_set+t_edge} {(1-range_high)*vlogic}
+ {t_ramp+2*t_set} {(1-range_high)*vlogic}
+ {t_ramp+2*t_set+t_edge} {range_high*vlogic})
Rrange rdrv range 10k
* RF ports terminated in 50 ohm; rfin at 0 V DC
Rin rfin 0 50
Rout rfout 0 50
XDUT rfin rfout vcc iref range 0 cobia
.control
set num_threads=1
save v(vsup) i(vdd)
+ v(xdut.xch.c1) v(xdut.xch.e1) v(xdut.xch.c2) v(xdut.xch.e2)
+ v(xdut.xch.c3) v(xdut.xch.e3) v(xdut.xch.c4) v(xdut.xch.e4)
+ l.xdut.xch.xrc1.x1.l1#branch l.xdut.xch.xrc2.x1.l1#branch
+ l.xdut.xch.xrc3.x1.l1#branch l.xdut.xch.xrc4.x1.l1#branch
* ---- run 1: range driven; 100 ns ramp, settle, toggle, settle, back ----
tran 50p 400n
let pw = -v(vsup)*i(vdd)
meas tran pa1 avg pw from=170n to=180n
meas tran pb1 avg pw from=190n to=200n
meas tran po1 avg pw from=290n to=300n
meas tran pk1 avg pw from=390n to=400n
meas tran ia1 avg l.xdut.xch.xrc1.x1.l1#branch from=190n to=200n
meas tran ia2 avg l.xdut.xch.xrc2.x1.l1#branch from=190n to=200n
meas tran ia3 avg l.xdut.xch.xrc3.x1.l1#branch from=190n to=200n
meas tran ia4 avg l.xdut.xch.xrc4.x1.l1#branch from=190n to=200n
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
* the route's inductor current flows from the collector towards vcc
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
* ---- run 2: range pin open (drive resistor 1 Tohm); power-up, settle ----
alter rrange 1e12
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
