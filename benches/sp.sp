* LNA S-parameters, both band settings in both gain modes
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.param band_high=0 low_gain=0

* supply and reference
Vdd   supply 0 {vdd}
Xsup  supply vdd  bench_supply
Iset  iset 0 100u
Xiref iset iref vdd  bench_iref

* band and mode pins through 1 kohm
Vband bsrc 0 {band_high*vdd}
Rband bsrc band 1k
Vgain gsrc 0 {low_gain*vdd}
Rgain gsrc low_gain 1k
Ven   esrc 0 {vdd}
Ren   esrc enable 1k

* ports
V1    rfin 0 dc 0 ac 1 portnum 1 z0 50
V2    rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut  rfin rfout band low_gain enable iref vdd 0 0  lna

.control
set num_threads=1

* high gain, as the model reads it
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_low.s2p
alterparam band_high=1
reset
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_high.s2p

* low gain
alterparam band_high=0
alterparam low_gain=1
reset
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_low_gain_low.s2p
alterparam band_high=1
reset
sp lin 1991 0.1e9 20e9
let Rbase = 50
wrs2p lna_low_gain_high.s2p
.endc
.end
