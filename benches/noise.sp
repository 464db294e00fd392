* LNA noise figure, both band settings in both gain modes
* ============================================================================
* noise.sp  noise figure from a 290 K source
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.param band_high=0 low_gain=0 load_noisy=0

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

* source at 290 K, load noiseless
* ngspice 45 sets a resistor's noise 27.15 K above its instance temp, so
* temp=-10.15 puts the source at 290 K at every circuit temperature.
Vsrc  src 0 dc 0 ac 1
Rsrc  src rfin 50 temp=-10.15
Rload rfout 0 50 noisy={load_noisy}

Xdut  rfin rfout band low_gain enable iref vdd 0 0  lna

.control
set num_threads=1

* lower setting
noise v(rfout) Vsrc lin 136 5.15e9 5.825e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low_db = vecmax(nf)
wrdata nf_low.txt nf
echo "nf_low_db = $&nf_low_db"

* upper setting
alterparam band_high=1
reset
noise v(rfout) Vsrc lin 136 5.15e9 5.825e9
setplot noise3
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_high_db = vecmax(nf)
wrdata nf_high.txt nf
echo "nf_high_db = $&nf_high_db"

let nf_db = nf_high_db
if noise1.nf_low_db > nf_high_db
  let nf_db = noise1.nf_low_db
end
echo "nf_db = $&nf_db"

* low gain, lower setting
alterparam band_high=0
alterparam low_gain=1
reset
noise v(rfout) Vsrc lin 136 5.15e9 5.825e9
setplot noise5
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low_gain_low_db = vecmax(nf)
echo "nf_low_gain_low_db = $&nf_low_gain_low_db"

* low gain, upper setting
alterparam band_high=1
reset
noise v(rfout) Vsrc lin 136 5.15e9 5.825e9
setplot noise7
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_low_gain_high_db = vecmax(nf)
echo "nf_low_gain_high_db = $&nf_low_gain_high_db"

let nf_low_gain_db = nf_low_gain_high_db
if noise5.nf_low_gain_low_db > nf_low_gain_high_db
  let nf_low_gain_db = noise5.nf_low_gain_low_db
end
echo "nf_low_gain_db = $&nf_low_gain_db"
.endc
.end
