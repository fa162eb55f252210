* COBIA sp bench: S-parameters with noise, 1 to 400 GHz in 1 GHz steps,
* 50 ohm ports.  Prints s21_db, nf_db (245 GHz), s11_max_db (240 to 250 GHz);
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
.control
set num_threads=1
op
let ivdd = -i(vdd)
print ivdd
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
