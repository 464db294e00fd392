* Behavioural model, two-tone transient in both settings
* ============================================================================
* model_twotone.sp  tones 1 MHz apart, read over exactly 1 us
* ============================================================================
* Run by measure/model.py in the run folder, which holds the compiled model
* (lna.osdi) and model_params.spice (vdd, the .model card lnam, and the EMF
* amplitude of each tone, tone_amp). Every tone is a whole number of MHz, so
* the 1 us window from tstart holds a whole number of periods of each tone
* and of each third-order product. The model settles within a few ns.
.include model_params.spice

.param flow1  = 5.300e9
.param flow2  = 5.301e9
.param fhigh1 = 5.700e9
.param fhigh2 = 5.701e9
.param tstart = 10n
.param tstep  = 2.5p
.csparam tstart = {tstart}

Vdd   vdd 0 {vdd}

* lower setting near 5.3 GHz
Va1   src1 mid1   sin(0 {tone_amp} {flow1})
Vb1   mid1 0      sin(0 {tone_amp} {flow2})
R1    src1 rfin1  50
Rl1   rfout1 0    50
N1    rfin1 rfout1 0 vdd 0 lnam

* upper setting near 5.7 GHz
Va2   src2 mid2   sin(0 {tone_amp} {fhigh1})
Vb2   mid2 0      sin(0 {tone_amp} {fhigh2})
R2    src2 rfin2  50
Rl2   rfout2 0    50
N2    rfin2 rfout2 vdd vdd 0 lnam

.tran {tstep} {tstart + 1u} 0 {tstep}
.save v(rfout1) v(rfout2)

.control
pre_osdi lna.osdi
set num_threads=1
set wr_singlescale
run
linearize v(rfout1) v(rfout2)
wrdata model_twotone.txt v(rfout1) v(rfout2)
.endc
.end
