* Behavioural model, AC response in both settings
* ============================================================================
* model_ac.sp  the model's S21 with 50-ohm ports, lower and upper setting
* ============================================================================
* Run by measure/model.py in the run folder, which holds the compiled model
* (lna.osdi) and the fitted parameters (model_params.spice: vdd and the
* .model card lnam).
.include model_params.spice

Vdd   vdd 0 {vdd}

* lower setting: band pin at vss
V1    src1 0 dc 0 ac 1
R1    src1 rfin1 50
Rl1   rfout1 0 50
N1    rfin1 rfout1 0 vdd 0 lnam

* upper setting: band pin at vdd
V2    src2 0 dc 0 ac 1
R2    src2 rfin2 50
Rl2   rfout2 0 50
N2    rfin2 rfout2 vdd vdd 0 lnam

.control
pre_osdi lna.osdi
set num_threads=1
set wr_singlescale
ac lin 1001 4e9 7e9
* S21 = 2 V(rfout) / EMF with both ports at 50 ohm
let s21_low  = 2*v(rfout1)
let s21_high = 2*v(rfout2)
wrdata model_ac.txt s21_low s21_high
.endc
.end
