* COBIA kick bench: internal stability in the time domain (review R2: K and
* mu at the ports cannot see a stage oscillating inside the chain).
* From the settled bias (DC operating point, self-heating at steady state),
* a 1 ps current pulse into each emitter in turn, pulse m at
* ta = 0.25 ns + (m-1) x 2.5 ns; 10.25 ns in all.  For each pulse and each
* of c1..c4 and rfout: ratio = pp(ta+2.0 to ta+2.5 ns) / pp(ta to ta+0.5 ns).
* Decay reads well under 0.1 (the last window is solver noise); a sustained
* or growing ring reads about 1 or more.
* Prints ring_ratio (worst of all twenty), ring_e1..e4 (worst per pulse),
* kick_mv_e1..e4 (pp at each kicked emitter), ivdd_ma, settle_share.
* ring_ratio is printed only if the transient reached its end, every ratio
* was measured and the bias was still before the first pulse
* (settle_share < 1); else a line "kick: ..." says why.
* ring_ratio sits at the floor (1e-3) at every corner, however well damped:
* the responses are also written to kick.txt (wrdata), and the post step
* `python3 -m cobia.decay kick` fits their modes (matrix pencil) and prints
* the least damping ratio zeta_min, its frequency zeta_min_ghz, zeta_min_tau_ps,
* the next two modes and the least after each kick (zeta_e1..e4).
*
* Trapezoidal integration (the default), not gear: it keeps a growing mode
* growing and a decaying one decaying at any step, a coarse step only pulls
* the ratio towards 1; gear would damp a weakly growing 400 GHz mode.  Step
* 0.5 ps, 5 points a period at 400 GHz; at 0.25 ps (first cut, tt, high
* range, lb_scale 1.4) the figure went from 1.2e-3 to 1.9e-4, solver noise;
* a circuit made to oscillate (lb_scale 4) read 7.0 and 5.4.
* KLU: about twice as fast here (4400 equations; no noise analysis).
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include benches/drive.inc
.param range_high = 1 lb_scale = 1.4
.options klu
* kick: 0.2 V behind 1 kohm, 0.2 mA for 1 ps, about 6 mV pp at the emitter:
* linear (half the kick gave half of every first-window response within
* 0.1 %); the weakest response (c1 after e4, about 0.2 mV) is about 40 dB
* over the solver noise (1 to 2 uV).  1 kohm is 5 % of a 50 ohm node's
* conductance.
.param vkick = 0.2
Vdd vsup 0 {vdd}
Iref vcc iref {iref_a}
Vrange rdrv 0 {range_high*vlogic}
XDRV vsup vcc iref rdrv range cobia_drive
* RF ports: 50 ohm terminations; rfin at 0 V DC
Rin rfin 0 50
Rout rfout 0 50
XDUT rfin rfout vcc iref range 0 cobia
* kick sources: 1 ps pulse (0.2 ps edges) behind 1 kohm and 100 fF into the
* emitter junction ejN; 100 fF is -j6.5 ohm at 245 GHz, and its 0.1 ns
* recharge is over long before the last window
* no DC flows in them: 100 fF blocks it (0 A at the op; ejN sits at 0.1 to 0.2 V)
Vk1 k1s 0 pulse(0 {vkick} 0.25n 0.2p 0.2p 0.8p 20n 1)
Rk1 k1s k1r 1k
Ck1 k1r xdut.xch.ej1 100f
Vk2 k2s 0 pulse(0 {vkick} 2.75n 0.2p 0.2p 0.8p 20n 1)
Rk2 k2s k2r 1k
Ck2 k2r xdut.xch.ej2 100f
Vk3 k3s 0 pulse(0 {vkick} 5.25n 0.2p 0.2p 0.8p 20n 1)
Rk3 k3s k3r 1k
Ck3 k3r xdut.xch.ej3 100f
Vk4 k4s 0 pulse(0 {vkick} 7.75n 0.2p 0.2p 0.8p 20n 1)
Rk4 k4s k4r 1k
Ck4 k4r xdut.xch.ej4 100f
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
echo "ivdd_ma = $&ivdd_ma"
save v(xdut.xch.c1) v(xdut.xch.c2) v(xdut.xch.c3) v(xdut.xch.c4) v(rfout)
save v(xdut.xch.ej1) v(xdut.xch.ej2) v(xdut.xch.ej3) v(xdut.xch.ej4) vdd#branch
tran 0.5p 10.25n 0 0.5p
* the kicked responses for the decay fit (python3 -m cobia.decay kick): time,
* then c1 c2 c3 c4 rfout, one column each
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(xdut.xch.c1) v(xdut.xch.c2) v(xdut.xch.c3) v(xdut.xch.c4) v(rfout)
* a transient cut short reads pp = 0 past its end, not a failure: check it
let tend = time[length(time) - 1]
* ---- ratios: pulse m's five (c1 c2 c3 c4 rfout) at 5(m-1) .. 5(m-1)+4;
* an entry left at -1 is a measure that failed ----
let ratios = vector(20)*0 - 1
set k = 0
foreach m 1 2 3 4
  let ta = 0.25n + ($m - 1)*2.5n
  let tb = ta + 0.5n
  let tc = ta + 2.0n
  let td = ta + 2.5n
  meas tran kick_pp_e{$m} pp v(xdut.xch.ej{$m}) from=$&ta to=$&tb
  foreach n c1 c2 c3 c4
    meas tran first_e{$m}_{$n} pp v(xdut.xch.{$n}) from=$&ta to=$&tb
    meas tran last_e{$m}_{$n} pp v(xdut.xch.{$n}) from=$&tc to=$&td
  end
  meas tran first_e{$m}_rfout pp v(rfout) from=$&ta to=$&tb
  meas tran last_e{$m}_rfout pp v(rfout) from=$&tc to=$&td
  foreach n c1 c2 c3 c4 rfout
    let ratios[$k] = last_e{$m}_{$n}/first_e{$m}_{$n}
    let kn = $k + 1
    set k = "$&kn"
  end
end
* ---- settle check, 0 to 0.24 ns: the supply current moves under 0.1 %, each
* watched node under 1 % of its response to the first kick; settle holds
* each as a share of its bound (1e9 left: a measure failed) ----
meas tran ipre_start find vdd#branch at=0
meas tran ipre_end find vdd#branch at=0.24n
foreach n c1 c2 c3 c4
  meas tran pre_{$n} pp v(xdut.xch.{$n}) from=0 to=0.24n
end
meas tran pre_rfout pp v(rfout) from=0 to=0.24n
let settle = vector(6)*0 + 1e9
let settle[0] = abs(ipre_end - ipre_start)/abs(ipre_start)/1e-3
set k = 1
foreach n c1 c2 c3 c4 rfout
  let settle[$k] = pre_{$n}/first_e1_{$n}/0.01
  let kn = $k + 1
  set k = "$&kn"
end
* ---- figures ----
let settle_share = vecmax(settle)
echo "settle_share = $&settle_share"
if tend < 10.2499n
  echo "kick: the transient stopped at $&tend s, before 10.25 ns; no ring_ratio"
else
  if vecmin(ratios) < 0
    echo "kick: a kick response could not be measured; no ring_ratio"
  else
    if settle_share ge 1
      echo "kick: the bias moved before the first pulse; no ring_ratio"
    else
      foreach m 1 2 3 4
        let kick_mv_e{$m} = kick_pp_e{$m}*1e3
        let ring_e{$m} = vecmax(ratios[5*($m - 1), 5*($m - 1) + 4])
      end
      echo "kick_mv_e1 = $&kick_mv_e1"
      echo "kick_mv_e2 = $&kick_mv_e2"
      echo "kick_mv_e3 = $&kick_mv_e3"
      echo "kick_mv_e4 = $&kick_mv_e4"
      echo "ring_e1 = $&ring_e1"
      echo "ring_e2 = $&ring_e2"
      echo "ring_e3 = $&ring_e3"
      echo "ring_e4 = $&ring_e4"
      let ring_ratio = vecmax(ratios)
      echo "ring_ratio = $&ring_ratio"
    end
  end
end
.endc
.end
