* COBIA lumped passives: lossy transmission line and inductor with a stated Q.
* These stand for the lines and the base inductances that lie outside the
* drawn core.  Both carry a series loss that rises as sqrt(f):
*   Zloss = rs * ( 0.048636 + sum_k Rk (R||L with corner fc_k) )
* normalised so that Re Zloss(245 GHz) = rs.  Coefficients typed from
* `python3 -m cobia.lossfit` (corners 2, 10, 50, 250 GHz; within 5 % of
* sqrt(f) from 1 to 400 GHz).

* the sqrt(f) loss network, scaled by rs (ohm at 245 GHz)
.subckt sqrtf_loss a b rs=1
R0 a n1 {rs*0.048636}
R1 n1 n2 {rs*0.068900}
L1 n1 n2 {rs*0.068900/(6.283185e9*2)}
R2 n2 n3 {rs*0.146367}
L2 n2 n3 {rs*0.146367/(6.283185e9*10)}
R3 n3 n4 {rs*0.305882}
L3 n3 n4 {rs*0.305882/(6.283185e9*50)}
R4 n4 b {rs*0.903640}
L4 n4 b {rs*0.903640/(6.283185e9*250)}
.ends sqrtf_loss

* lq: inductor l (H) with quality factor q at 245 GHz, loss rising as sqrt(f).
* Rloss(245 GHz) = 2 pi 245 GHz l / q.  The loss network's own reactance at
* 245 GHz (0.518 rs) is taken off the series L, so Z(245 GHz) = rs + j w l.
* l must not be negative: a negative inductor would also be a negative
* resistance (tests/test_netlist.py).
.subckt lq a b l=1p q=10
L1 a n1 {l*(1-0.518/q)}
X1 n1 b sqrtf_loss rs={6.283185*245e9*l/q}
.ends lq

* one pi section of line: C/2, series L with its loss, C/2 (the caller
* takes the loss network's reactance off lsec)
.subckt tl_sec a b g lsec=1p csec=1f rs=0.01
C1 a g {csec/2}
L1 a n1 {lsec}
X1 n1 b sqrtf_loss rs={rs}
C2 b g {csec/2}
.ends tl_sec

* tline: lossy line of impedance z0 (ohm) and length len (m), effective
* permittivity eeff, quality factor q at 245 GHz (Q = w L' / R'; G' = 0).
* q = 40: a TopMetal2 line over a Metal1 ground on the kit's stack has Q 47
* at 50 ohm (45 at 60 ohm, 51 at 25 ohm) by Wheeler's incremental-inductance
* rule, smooth metal and no dielectric loss counted (`python3 -m cobia.lines`);
* 40 leaves room for both.  eeff 3.1 is the stack's 50 ohm line (Hammerstad),
* so len is the drawn length; the 25 ohm rail gives its own (3.4).
* Twelve sections: a section is at most 1/8 of a quarter wave at 400 GHz
* (13.3 um at eeff = 3.1) for len up to 140 um; longer lines are two
* instances in series (tests/test_netlist.py holds every len to 140 um).
.subckt tline a b g z0=50 len=50u eeff=3.1 q=40
.param lsec = {z0*sqrt(eeff)/2.99792458e8*len/12}
.param csec = {sqrt(eeff)/(z0*2.99792458e8)*len/12}
.param rsec = {6.283185*245e9*lsec/q}
.param lser = {lsec*(1-0.518/q)}
X1  a  n1  g tl_sec lsec={lser} csec={csec} rs={rsec}
X2  n1 n2  g tl_sec lsec={lser} csec={csec} rs={rsec}
X3  n2 n3  g tl_sec lsec={lser} csec={csec} rs={rsec}
X4  n3 n4  g tl_sec lsec={lser} csec={csec} rs={rsec}
X5  n4 n5  g tl_sec lsec={lser} csec={csec} rs={rsec}
X6  n5 n6  g tl_sec lsec={lser} csec={csec} rs={rsec}
X7  n6 n7  g tl_sec lsec={lser} csec={csec} rs={rsec}
X8  n7 n8  g tl_sec lsec={lser} csec={csec} rs={rsec}
X9  n8 n9  g tl_sec lsec={lser} csec={csec} rs={rsec}
X10 n9 n10 g tl_sec lsec={lser} csec={csec} rs={rsec}
X11 n10 n11 g tl_sec lsec={lser} csec={csec} rs={rsec}
X12 n11 b  g tl_sec lsec={lser} csec={csec} rs={rsec}
.ends tline
