* COBIA sp bench: S-parameters with noise, 1 to 400 GHz in 1 GHz steps,
* 50 ohm ports.  Prints ivdd_ma and p_mw_op (supply current and power at the
* operating point, mA and mW, reference current included), ic1_ma..ic4_ma
* (each stage's collector current there), s21_db, nf_db
* (245 GHz), s11_max_db (240 to 250 GHz);
* writes cobia.s2p for `python3 -m cobia.measure sp` (k_min, mu_min), and nf.txt
* (wrdata: frequency, real and imaginary NF in dB) for the datasheet's curves.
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
* RF ports, 50 ohm; rfin is at 0 V DC
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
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
let ivdd_ma = -i(vdd)*1e3
let p_mw_op = v(vsup)*ivdd_ma
echo "ivdd_ma = $&ivdd_ma"
echo "p_mw_op = $&p_mw_op"
* each stage's collector current there: the current of XLCn, the collector's
* only DC path (Cc blocks the next stage), flowing from cN towards vcc
let ic1_ma = -1e3*l.xdut.xch.xlc1.l1#branch
let ic2_ma = -1e3*l.xdut.xch.xlc2.l1#branch
let ic3_ma = -1e3*l.xdut.xch.xlc3.l1#branch
let ic4_ma = -1e3*l.xdut.xch.xlc4.l1#branch
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic3_ma = $&ic3_ma"
echo "ic4_ma = $&ic4_ma"
sp lin 400 1e9 400e9 1
* index k is (k+1) GHz
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let nfr = real(NF)
let s21_245 = s21[244]
let nf_245 = nfr[244]
let s11_band = s11[239,249]
let s11_max = vecmax(s11_band)
echo "s21_db = $&s21_245"
echo "nf_db = $&nf_245"
echo "s11_max_db = $&s11_max"
let Rbase = 50
wrs2p cobia.s2p
wrdata nf.txt NF
.endc
.end
