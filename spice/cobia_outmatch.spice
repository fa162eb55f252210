* cobia_outmatch: COBIA's output match, lumped.  From the output cap Co (in
* the core): a series line, then a shunt stub shorted to ground at the pad
* (rfout is DC-blocked by Co), to 50 ohm.  The pad is an estimated 20 fF.
.subckt cobia_outmatch k rfout gnd lser=40u lstub=40u zser=50 zstub=50
XTser k rfout gnd tline z0={zser} len={lser}
XTstub rfout gnd gnd tline z0={zstub} len={lstub}
XCpad rfout gnd cparasitic c=20f
.ends cobia_outmatch
