* COBIA sp bench: S-parameters with noise, 1 to 400 GHz in 1 GHz steps,
* 50 ohm ports.  Prints s21_db and nf_db at 245 GHz and s11_max_db over 240
* to 250 GHz; writes cobia.s2p for `python3 -m cobia.measure sp` (k_min,
* mu_min over 1 to 400 GHz).
.include spice/lumped.spice
.include spice/cobia_inmatch.spice
.include spice/cobia_outmatch.spice
.include spice/cobia.spice
.include spice/cobia_core.spice
.param range_high = 1 lb_scale = 1.0
.param iref_a = 1.85m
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
.endc
.end
