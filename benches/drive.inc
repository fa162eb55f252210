* COBIA bench pin drive: what the board and the sources put on vcc, iref and
* range.  Each deck gives its own sources across these pins:
*   Vdd    vsup 0      {vdd}                  (power.sp: a PWL ramp)
*   Iref   vcc  iref   {iref_a}               (power.sp: a PWL ramp)
*   Vrange rdrv 0      {range_high*vlogic}    (power.sp: PWL toggles)
* and instantiates XDRV vsup vcc iref rdrv range cobia_drive.
* power.sp opens the range pin by altering r.xdrv.rrange: keep the names.

* I_REF, searched with the circuit and read from the power bench at tt: 6.75 mA
* in stage 1 (Nx 3) and 8.9 mA in the others, 52.9 mW in the high range;
* 28.3 mW in the low one
.param iref_a = 1.97m

.subckt cobia_drive vsup vcc iref rdrv range
* supply: bond wire (1 nH, 0.5 ohm) from the pad to vcc, 100 nF off chip
Cext vsup 0 100n
Lbond vsup vbw 1n
Rbond vbw vcc 0.5
* reference source's own impedance, 50 kohm || 50 fF, across the pin from vcc
Rsrc vcc iref 50k
Csrc vcc iref 50f
* range: a 1.2 V logic output through 10 kohm
Rrange rdrv range 10k
.ends cobia_drive
