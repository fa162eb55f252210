* cobia_outmatch: COBIA's output match, lumped.  From the output cap Co (in
* the core): a series line to the pad, then a shunt stub from the pad to st,
* which the core's termination (Ct with Rt across it) takes to ground: an RF
* short in the band, about 50 ohm below it.  rfout is DC-blocked by Co.
* The pad is an estimated 20 fF.
.subckt cobia_outmatch k rfout st gnd lser=40u lstub=40u zser=50 zstub=50
XTser k rfout gnd tline z0={zser} len={lser}
XTstub rfout st gnd tline z0={zstub} len={lstub}
XCpad rfout gnd cparasitic c=20f
.ends cobia_outmatch
