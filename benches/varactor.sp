* Varactor admittance at 5.5 GHz, both band settings
* ============================================================================
* varactor.sp  capacitance and Q of the switched tank capacitor
* ============================================================================
.include ../circuits/lna_varactor.sp

.param band_high=0

* tank held at VDD, AC drive
Vtank tank 0 dc {vdd} ac 1

* band pin through 1 kohm
Vband bsrc 0 {band_high*vdd}
Rband bsrc band 1k

Xvar  tank band gate 0  lna_varactor

* well junction, as placed in lna
Xdw   tank wsub  ddnwpsub ab=1194.5e-12 pb=141.0e-6
Xrsub wsub 0  Rparasitic r=2000

.control
set num_threads=1

* lower setting
ac lin 1 5.5e9 5.5e9
let c_low_ff = imag(-i(vtank))/(2*pi*5.5e9)*1e15
let q_low = imag(-i(vtank))/real(-i(vtank))
echo "c_low_ff = $&c_low_ff"
echo "q_low = $&q_low"

* upper setting
alterparam band_high=1
reset
ac lin 1 5.5e9 5.5e9
let c_high_ff = imag(-i(vtank))/(2*pi*5.5e9)*1e15
let q_high = imag(-i(vtank))/real(-i(vtank))
echo "c_high_ff = $&c_high_ff"
echo "q_high = $&q_high"

let cap_ratio = ac1.c_low_ff/c_high_ff
echo "cap_ratio = $&cap_ratio"
.endc
.end
