* LNA tone gain through the mode transitions, gated tone bursts
* ============================================================================
* modes_tone.sp  tone gain after wake-up and across the gain step
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.option klu

* ----------------------------------------------------------------------------
* Sequence and bursts
* ----------------------------------------------------------------------------
* A steady 5.25 GHz tone over microseconds would need picosecond steps for
* the whole run, so the tone is gated on in bursts of tburst before each
* reading and off in between. The tank settles within a nanosecond, so a
* burst reads the gain that the bias has reached at its end. Each reading
* takes whole periods over the last twindow of its burst.
*
* Both copies start powered down and enable rises at ton, because the
* operating point of an enabled copy failed at ss_cold. In the step copy
* low_gain rises at tgain and falls at tback. The
* readings are 1 us after each edge's midpoint, and final values at the end
* of each state.
.param freq    = 5.25e9
.param vsmall  = {sqrt(8*50*1e-3*10**(-30/10))}
.param fpace   = 17e9
.param tedge   = 10n
.param tramp   = 1n
.param tburst  = 20n
.param twindow = 5n
.param tmax    = 5n

.param ton     = 0.5u
.param tgain   = 2.5u
.param tback   = 5u
.param tstop   = 7.5u

* end of each reading window
.param r0      = {tgain - 50n}
.param r1      = {ton + tedge/2 + 1u}
.param r2      = {tgain + tedge/2 + 1u}
.param r3      = {tback - 50n}
.param r4      = {tback + tedge/2 + 1u}
.param r5      = {tstop - 50n}

.csparam freq    = {freq}
.csparam vsmall  = {vsmall}
.csparam twindow = {twindow}
.csparam r0      = {r0}
.csparam r1      = {r1}
.csparam r2      = {r2}
.csparam r3      = {r3}
.csparam r4      = {r4}
.csparam r5      = {r5}
.csparam tstop   = {tstop}

* ----------------------------------------------------------------------------
* Tone gate, 0 to 1, shared by both copies
* ----------------------------------------------------------------------------
Vgate  gate 0  pwl(0 0
+      {r0-tburst} 0  {r0-tburst+tramp} 1  {r0} 1  {r0+tramp} 0
+      {r1-tburst} 0  {r1-tburst+tramp} 1  {r1} 1  {r1+tramp} 0
+      {r2-tburst} 0  {r2-tburst+tramp} 1  {r2} 1  {r2+tramp} 0
+      {r3-tburst} 0  {r3-tburst+tramp} 1  {r3} 1  {r3+tramp} 0
+      {r4-tburst} 0  {r4-tburst+tramp} 1  {r4} 1  {r4+tramp} 0
+      {r5-tburst} 0  {r5-tburst+tramp} 1  {r5} 1  {r5+tramp} 0)

* Gear damps the tank numerically at the 3 to 5 ps steps that the tone
* alone allows. This capacitor's truncation error holds the step near 2 ps
* during the bursts only.
Bpace  pace 0  v = v(gate)*sin(2*pi*fpace*time)
Cpace  pace 0  1p

* ----------------------------------------------------------------------------
* Supply, one bond wire a copy
* ----------------------------------------------------------------------------
Vdd        supply  0          {vdd}
Xsup_wake  supply  chip_wake  bench_supply
Xsup_step  supply  chip_step  bench_supply

* ----------------------------------------------------------------------------
* Wake copy, lower setting, enable rising at ton
* ----------------------------------------------------------------------------
Iset_wake    iset_wake   0            100u
Xiref_wake   iset_wake   iref_wake    supply  bench_iref
Rband_wake   0           band_wake    1k
Rgain_wake   0           gain_wake    1k
Venable_wake esrc_wake   0            pwl(0 0 {ton} 0 {ton+tedge} {vdd})
Renable_wake esrc_wake   enable_wake  1k
Btone_wake   src_wake    0            v = vsmall*v(gate)*sin(2*pi*freq*time)
Rsrc_wake    src_wake    rfin_wake    50
Rload_wake   rfout_wake  0            50
Xwake        rfin_wake rfout_wake band_wake gain_wake enable_wake iref_wake chip_wake 0 0  lna

* ----------------------------------------------------------------------------
* Step copy, lower setting, low_gain stepped up at tgain and down at tback
* ----------------------------------------------------------------------------
Iset_step    iset_step   0            100u
Xiref_step   iset_step   iref_step    supply  bench_iref
Rband_step   0           band_step    1k
Vgain_step   gsrc_step   0            pwl(0 0 {tgain} 0 {tgain+tedge} {vdd} {tback} {vdd} {tback+tedge} 0)
Rgain_step   gsrc_step   gain_step    1k
Renable_step esrc_wake   enable_step  1k
Btone_step   src_step    0            v = vsmall*v(gate)*sin(2*pi*freq*time)
Rsrc_step    src_step    rfin_step    50
Rload_step   rfout_step  0            50
Xstep        rfin_step rfout_step band_step gain_step enable_step iref_step chip_step 0 0  lna

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 10p {tstop} 0 {tmax}

.save v(gate) v(rfout_wake) v(rfout_step) v(chip_step)
+     v(xstep.emit) v(xstep.tank) v(xstep.xcore.cas) v(xstep.xcore.fout) v(xstep.xcore.sink)
+     v(xstep.xcore.rcol) v(xstep.xcore.remit)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Tone gain at the end of every burst, both copies
* ----------------------------------------------------------------------------
* Transducer gain is 4 |Vout|^2 / |Vsource|^2 with both ports at 50 ohm.
foreach copy wake step
  let out_cos = v(rfout_{$copy})*cos(2*pi*freq*time)
  let out_sin = v(rfout_{$copy})*sin(2*pi*freq*time)
  foreach reading 0 1 2 3 4 5
    let stop  = r{$reading}
    let start = stop - floor(twindow*freq)/freq
    meas tran {$copy}_cos_{$reading} integ out_cos from=$&start to=$&stop
    meas tran {$copy}_sin_{$reading} integ out_sin from=$&start to=$&stop
    let amplitude = 2*sqrt({$copy}_cos_{$reading}^2 + {$copy}_sin_{$reading}^2)/(stop - start)
    let {$copy}_gain_{$reading} = db(2*amplitude/vsmall)
  end
end

* wake-up: 1 us after enable against the final value
let wake_error = abs(wake_gain_1 - wake_gain_5)

* gain step: 1 us after each edge against the end of the new state
let step_down   = step_gain_0 - step_gain_3
let rise_error  = abs(step_gain_2 - step_gain_3)
let fall_error  = abs(step_gain_4 - step_gain_5)
let step_error  = rise_error
if fall_error > rise_error
  let step_error = fall_error
end

* ----------------------------------------------------------------------------
* Collector-emitter voltage of the step copy, whole run
* ----------------------------------------------------------------------------
* The varactor's RF-mode internal nodes jump when the transient leaves the
* operating point, so maxima are taken from 20 ns on.
let q1  = v(xstep.xcore.cas) - v(xstep.emit)
let q2  = v(xstep.tank) - v(xstep.xcore.cas)
let q2b = v(chip_step) - v(xstep.xcore.cas)
let q3  = v(chip_step) - v(xstep.xcore.fout)
let q4  = v(xstep.xcore.sink)
let ref = v(xstep.xcore.rcol) - v(xstep.xcore.remit)
foreach device q1 q2 q2b q3 q4 ref
  meas tran vce_{$device} max {$device} from=20n to=$&tstop
end
compose by_device values $&vce_q1 $&vce_q2 $&vce_q2b $&vce_q3 $&vce_q4 $&vce_ref
let vce_step = vecmax(by_device)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "wake_gain_1us_db = $&wake_gain_1"
echo "wake_gain_final_db = $&wake_gain_5"
echo "wake_error_db = $&wake_error"
echo "high_gain_db = $&step_gain_0"
echo "low_gain_1us_db = $&step_gain_2"
echo "low_gain_final_db = $&step_gain_3"
echo "high_gain_1us_db = $&step_gain_4"
echo "high_gain_final_db = $&step_gain_5"
echo "gain_step_db = $&step_down"
echo "step_rise_error_db = $&rise_error"
echo "step_fall_error_db = $&fall_error"
echo "step_error_db = $&step_error"
echo "vce_step_max_v = $&vce_step"
.endc
.end
