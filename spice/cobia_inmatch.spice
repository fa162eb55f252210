* cobia_inmatch: COBIA's input match, lumped.  From the 50 ohm pad: a shunt
* stub shorted to ground (rfin is at 0 V DC, like e1), then a series line to
* the first emitter's junction.  It turns the emitter impedance, centred
* between the two ranges, into 50 ohm.  The pad is an estimated 20 fF.
.subckt cobia_inmatch rfin e gnd lser=40u lstub=40u zser=50 zstub=50
XCpad rfin gnd cparasitic c=20f
XTstub rfin gnd gnd tline z0={zstub} len={lstub}
XTser rfin e gnd tline z0={zser} len={lser}
.ends cobia_inmatch
