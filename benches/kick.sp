* COBIA kick bench: internal stability in the time domain (design review R2).
* K and mu at the chain's ports cannot show a stage oscillating inside the
* chain, so this bench kicks each CB emitter in turn with a 1 ps current
* pulse, from the settled bias, and watches every collector and rfout ring
* down.
*
* Timing: the DC operating point (self-heating at its steady state), 0.25 ns
* of quiet, then one pulse at each of e1, e2, e3, e4, a 2.5 ns window each:
*   pulse m starts at ta = 0.25 ns + (m-1) x 2.5 ns; 10.25 ns in all.
* For each pulse and each of c1..c4 and rfout:
*   ratio = pp(ta + 2.0 ns to ta + 2.5 ns) / pp(ta to ta + 0.5 ns)
* ring_e1 .. ring_e4 print each pulse's worst ratio, ring_ratio the worst of
* all twenty.  A decaying response reads well under 0.1 (the last window
* holds only the solver's noise); a growing or sustained oscillation reads
* about 1 or more.  ring_ratio is printed only if the transient reached its
* end, every ratio was measured, and the bias was still before the first
* pulse (settle_share < 1, below); else a line "kick: ..." says why.
* Also printed: ivdd_ma (supply current at the operating point),
* settle_share, and kick_mv_e1 .. e4, the peak-to-peak at each kicked
* emitter.
*
* Integration is trapezoidal (ngspice's default): its step maps a growing
* mode to a growing one and a decaying mode to a decaying one at any step,
* and a coarse step only draws the rate towards zero, so the ratio towards
* 1 (gear would damp a weakly growing 400 GHz mode at these steps).  The
* maximum step is 0.5 ps, 5 points a period at 400 GHz.  Halved to 0.25 ps
* (first cut, tt, high range, lb_scale 1.4) the figure fell from 1.2e-3 to
* 1.9e-4: below 0.1 it is the solver's noise; a circuit made to oscillate
* (lb_scale 4) read 7.0 and 5.4.  KLU: about twice as fast as the default
* solver on this deck's 4400 equations (there is no noise analysis here).
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include spice/cobia_core.spice
.param range_high = 1 lb_scale = 1.4
.options klu
* the same reference current as benches/sp.sp
.param iref_a = 1.85m
* kick: 0.2 V behind 1 kohm is a 0.2 mA, 1 ps pulse (0.2 fC), about 6 mV
* peak-to-peak at the emitter: linear (V_T is 26 mV; half the kick gave half
* of every first-window response, within 0.1 %), and the weakest response
* (c1 after the e4 kick, about 0.2 mV) stays about 40 dB over the solver's
* noise (1 to 2 uV at a 0.5 ps step).  The 1 kohm source is 5 % of the
* conductance of a 50 ohm node.
.param vkick = 0.2
* supply: {vdd} through the bond wire (1 nH, 0.5 ohm), 100 nF off chip
Vdd vsup 0 {vdd}
Cext vsup 0 100n
Lbond vsup vbw 1n
Rbond vbw vcc 0.5
* reference current from vcc, with its source impedance 50 kohm || 50 fF
Iref vcc iref {iref_a}
Rsrc vcc iref 50k
Csrc vcc iref 50f
* range pin: a 1.2 V logic level (vlogic) through 10 kohm
Vrange rdrv 0 {range_high*vlogic}
Rrange rdrv range 10k
* RF ports: 50 ohm terminations; rfin at 0 V DC
Rin rfin 0 50
Rout rfout 0 50
XDUT rfin rfout vcc iref range 0 cobia
* kick sources, one for each emitter: a 1 ps pulse (0.2 ps edges, 0.8 ps flat)
* behind 1 kohm and 100 fF into the emitter's junction node.  100 fF is
* -j6.5 ohm at 245 GHz, small beside 1 kohm, and with it a time constant of
* 0.1 ns, so the cap's recharge is over long before the last 0.5 ns.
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
.control
set num_threads=1
* the bias: a DC operating point, self-heating included
op
let ivdd_ma = -i(vdd)*1e3
echo "ivdd_ma = $&ivdd_ma"
save v(xdut.xch.c1) v(xdut.xch.c2) v(xdut.xch.c3) v(xdut.xch.c4) v(rfout)
save v(xdut.xch.ej1) v(xdut.xch.ej2) v(xdut.xch.ej3) v(xdut.xch.ej4) vdd#branch
tran 0.5p 10.25n 0 0.5p
* a transient that stopped early leaves windows past its end, which meas
* reads as a peak-to-peak of 0, not as a failure: its last time is checked
let tend = time[length(time) - 1]
* ---- kick responses: pulse m starts at ta; first window ta to ta + 0.5 ns,
* last window ta + 2.0 ns to ta + 2.5 ns (the next pulse's start) ----
* ratios holds pulse m's five ratios (c1 c2 c3 c4 rfout) at 5(m-1) to
* 5(m-1)+4; an entry left at -1 is a measure that failed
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
* ---- the start was the settled bias: over the 0.24 ns before the first
* pulse the supply current moves by under 0.1 % and every watched node by
* under 1 % of its response to the first kick; each entry of settle is
* that share of its bound, and one left at 1e9 is a measure that failed ----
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
* ---- figures: ring_ratio and the information beside it only from a
* whole, measured run that started from the settled bias ----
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
