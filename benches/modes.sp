* LNA modes, power-down and the gain step from one transient
* ============================================================================
* modes.sp  power-down current, mode transitions and stress
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.option klu

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* Every copy powers up from 0 V with enable low, as a receiver that is off
* does, and starts from an operating point with nothing on. The supply
* ramps over tramp, enable rises at ton, low_gain rises at tgain and falls
* at tback, enable falls at toff. The off copy keeps enable at 0 V and its
* reference source off throughout. Each final value is the average over the
* last tfinal before the next step.
.param tramp  = 300n
.param ton    = 2.5u
.param tgain  = 4u
.param tback  = 5.5u
.param toff   = 7u
.param tstop  = 8.5u
.param tedge  = 10n
.param tfinal = 100n
.param tmax   = 5n
.param vhalf  = {vdd/2}

.csparam ton    = {ton}
.csparam tgain  = {tgain}
.csparam tback  = {tback}
.csparam toff   = {toff}
.csparam tstop  = {tstop}
.csparam tfinal = {tfinal}
.csparam vhalf  = {vhalf}
.csparam vdd    = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The outside reference runs from a supply of its own, so that the sense
* sources see the vdd pin alone, and the iref pin's current is read in
* series with the pin. The reference's own diode branch is not counted.
* Both supplies ramp together, and the reference current starts halfway,
* where its mirror can carry it.
Vdd       supply  0         pwl(0 0 {tramp} {vdd})
Vref      refsup  0         pwl(0 0 {tramp} {vdd})
Vsen_run  supply  vdd_run   0
Vsen_off  supply  vdd_off   0
Vsen_low  supply  vdd_low   0
Xsup_run  vdd_run chip_run  bench_supply
Xsup_off  vdd_off chip_off  bench_supply
Xsup_low  vdd_low chip_low  bench_supply

* ----------------------------------------------------------------------------
* Run copy, lower setting, reference on
* ----------------------------------------------------------------------------
Iset_run    iset_run   0          pwl(0 0 {tramp/2} 0 {tramp} 100u)
Xiref_run   iset_run   mirr_run   refsup  bench_iref
Vpin_run    mirr_run   iref_run   0
Rband_run   0          band_run   1k
Vgain_run   gsrc_run   0          pwl(0 0 {tgain} 0 {tgain+tedge} {vdd} {tback} {vdd} {tback+tedge} 0)
Rgain_run   gsrc_run   gain_run   1k
Venable_run esrc_run   0          pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Renable_run esrc_run   enable_run 1k
Rsrc_run    0          rfin_run   50
Rload_run   rfout_run  0          50
Xrun        rfin_run rfout_run band_run gain_run enable_run iref_run chip_run 0 0  lna

* ----------------------------------------------------------------------------
* Low copy, as the run copy but in low gain throughout
* ----------------------------------------------------------------------------
* It settles with the run copy, so that the two gain modes' supply powers are
* compared at the same moment, once the run copy is back in high gain.
Iset_low    iset_low   0          pwl(0 0 {tramp/2} 0 {tramp} 100u)
Xiref_low   iset_low   mirr_low   refsup  bench_iref
Vpin_low    mirr_low   iref_low   0
Rband_low   0          band_low   1k
Rgain_low   refsup     gain_low   1k
Renable_low esrc_run   enable_low 1k
Rsrc_low    0          rfin_low   50
Rload_low   rfout_low  0          50
Xlow        rfin_low rfout_low band_low gain_low enable_low iref_low chip_low 0 0  lna

* ----------------------------------------------------------------------------
* Off copy, lower setting, reference off, enable at 0 V
* ----------------------------------------------------------------------------
Iset_off    iset_off   0          0
Xiref_off   iset_off   mirr_off   refsup  bench_iref
Vpin_off    mirr_off   iref_off   0
Rband_off   0          band_off   1k
Rgain_off   0          gain_off   1k
Renable_off 0          enable_off 1k
Rsrc_off    0          rfin_off   50
Rload_off   rfout_off  0          50
Xoff        rfin_off rfout_off band_off gain_off enable_off iref_off chip_off 0 0  lna

* ----------------------------------------------------------------------------
* Fast and slow power-up copies, as the off copy with the reference on
* ----------------------------------------------------------------------------
* Supplies ramped over 10 ns and 1 us beside the run copy's 300 ns, enable
* rising 2 us after each ramp.
.param tfast = 10n
.param tslow = 1u
.param tlate = 2u

Vfast       sup_fast   0          pwl(0 0 {tfast} {vdd})
Xsup_fast   sup_fast   chip_fast  bench_supply
Iset_fast   iset_fast  0          pwl(0 0 {tfast/2} 0 {tfast} 100u)
Xiref_fast  iset_fast  iref_fast  sup_fast  bench_iref
Ven_fast    esrc_fast  0          pwl(0 0 {tfast+tlate} 0 {tfast+tlate+tedge} {vdd})
Ren_fast    esrc_fast  enable_fast 1k
Rband_fast  0          band_fast  1k
Rgain_fast  0          gain_fast  1k
Rsrc_fast   0          rfin_fast  50
Rload_fast  rfout_fast 0          50
Xfast       rfin_fast rfout_fast band_fast gain_fast enable_fast iref_fast chip_fast 0 0  lna

Vslow       sup_slow   0          pwl(0 0 {tslow} {vdd})
Xsup_slow   sup_slow   chip_slow  bench_supply
Iset_slow   iset_slow  0          pwl(0 0 {tslow/2} 0 {tslow} 100u)
Xiref_slow  iset_slow  iref_slow  sup_slow  bench_iref
Ven_slow    esrc_slow  0          pwl(0 0 {tslow+tlate} 0 {tslow+tlate+tedge} {vdd})
Ren_slow    esrc_slow  enable_slow 1k
Rband_slow  0          band_slow  1k
Rgain_slow  0          gain_slow  1k
Rsrc_slow   0          rfin_slow  50
Rload_slow  rfout_slow 0          50
Xslow       rfin_slow rfout_slow band_slow gain_slow enable_slow iref_slow chip_slow 0 0  lna

* ----------------------------------------------------------------------------
* Copies of Rc4 and Rsk at the same corner, for Q4's and Q2's currents
* ----------------------------------------------------------------------------
Irc4  0      rc4    1m
Xrc4  rc4    0 0    rppd w=10u l=0.5u
Irsk  0      rsk    10u
Xrsk  rsk    0 0    rppd w=0.5u l=18u b=2

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1n {tstop} 0 {tmax}

.save v(supply) v(rc4) v(rsk) i(vsen_run) i(vsen_off) i(vpin_run) i(vpin_off) i(vsen_low) i(vpin_low)
+     v(enable_run) v(gain_run) v(chip_run) v(chip_off)
+     @r.xrun.xle.r2[i] @r.xrun.xld.r2[i]
+     v(xrun.emit) v(xrun.tank) v(xoff.emit) v(xoff.tank)
+     v(xrun.xcore.cas) v(xrun.xcore.fout) v(xrun.xcore.sink) v(xrun.xcore.rcol) v(xrun.xcore.remit)
+     v(xrun.xcore.shift) v(xrun.xcore.skoff) v(xrun.xcore.steer) v(xrun.xcore.bline) v(xrun.xcore.hdrain)
+     v(xrun.xcore.mdrain) v(xrun.xcore.smm) v(xrun.xcore.irefi) v(xrun.xcore.smr)
+     v(xrun.xcore.cgate) v(xrun.xcore.mtop) v(xrun.xcore.htop)
+     v(xoff.xcore.cas) v(xoff.xcore.fout) v(xoff.xcore.sink) v(xoff.xcore.rcol) v(xoff.xcore.remit)
+     v(xoff.xcore.steer) v(xoff.xcore.bline) v(xoff.xcore.hdrain)
+     v(xoff.xcore.mdrain) v(xoff.xcore.smm) v(xoff.xcore.irefi) v(xoff.xcore.smr)
+     v(xoff.xcore.cgate) v(xoff.xcore.mtop) v(xoff.xcore.htop)
+     v(chip_fast) v(xfast.emit) v(xfast.tank) v(xfast.xcore.cas) v(xfast.xcore.fout) v(xfast.xcore.sink) v(xfast.xcore.rcol)
+     v(xfast.xcore.remit) v(xfast.xcore.steer) v(xfast.xcore.bline) v(xfast.xcore.hdrain) v(xfast.xcore.mdrain) v(xfast.xcore.smm)
+     v(xfast.xcore.irefi) v(xfast.xcore.smr) v(xfast.xcore.cgate) v(xfast.xcore.mtop) v(xfast.xcore.htop)
+     v(chip_slow) v(xslow.emit) v(xslow.tank) v(xslow.xcore.cas) v(xslow.xcore.fout) v(xslow.xcore.sink) v(xslow.xcore.rcol)
+     v(xslow.xcore.remit) v(xslow.xcore.steer) v(xslow.xcore.bline) v(xslow.xcore.hdrain) v(xslow.xcore.mdrain) v(xslow.xcore.smm)
+     v(xslow.xcore.irefi) v(xslow.xcore.smr) v(xslow.xcore.cgate) v(xslow.xcore.mtop) v(xslow.xcore.htop)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Transition instants at the pins
* ----------------------------------------------------------------------------
meas tran enable_rise when v(enable_run)=vhalf rise=1
meas tran enable_fall when v(enable_run)=vhalf fall=1
meas tran gain_rise   when v(gain_run)=vhalf   rise=1
meas tran gain_fall   when v(gain_run)=vhalf   fall=1

* ----------------------------------------------------------------------------
* Supply current, vdd pin and iref pin together
* ----------------------------------------------------------------------------
let supply_run = i(vsen_run) + i(vpin_run)
let supply_off = i(vsen_off) + i(vpin_off)
let start_from = ton - 2*tfinal
let end_from   = tstop - 5*tfinal
let high_from  = tgain - tfinal
let low_from   = tback - tfinal
meas tran pd_start     avg supply_run from=$&start_from to=$&ton
meas tran pd_end       avg supply_run from=$&end_from   to=$&tstop
meas tran pd_off_start avg supply_off from=$&start_from to=$&ton
meas tran pd_off_end   avg supply_off from=$&end_from   to=$&tstop
let supply_lowcopy = i(vsen_low) + i(vpin_low)
let back_from      = toff - tfinal
meas tran supply_high  avg supply_run     from=$&back_from to=$&toff
meas tran supply_low   avg supply_lowcopy from=$&back_from to=$&toff

compose pd_run values $&pd_start $&pd_end
compose pd_off values $&pd_off_start $&pd_off_end
let pd_current       = 1e6*vecmax(pd_run)
let pd_current_start = 1e6*pd_start
let pd_current_end   = 1e6*pd_end
let pd_current_off   = 1e6*vecmax(pd_off)
let power_high     = 1e3*supply_high*vdd
let power_low      = 1e3*supply_low*vdd
let power_saving   = power_high - power_low

* Until the current falls below 10 uA for good: its last crossing after
* enable falls, measured only where the current has crossed and the end
* window stays below the limit. A measure that finds nothing would void every
* figure of the run, so each one here is guarded the same way.
meas tran off_before max supply_run from=$&enable_fall to=$&tstop
meas tran off_after  max supply_run from=$&end_from    to=$&tstop
let turn_off_found = 0
if off_before > 10u
  if off_after < 10u
    meas tran off_below when supply_run=10u cross=LAST from=$&enable_fall to=$&tstop
    let turn_off = 1e6*(off_below - enable_fall)
    let turn_off_found = 1
  end
end

* ----------------------------------------------------------------------------
* Mirror currents, turn-on and the gain step
* ----------------------------------------------------------------------------
* Q1 is read in its emitter coil's DC resistance, Q4 from the drop across
* Rc4, and Q2 in the tank coil's DC resistance less the follower's sink
* current through Rsk. The feed also carries Q3's base current, about 20 uA,
* which the gain step does not move.
let q1 = @r.xrun.xle.r2[i]
let q4 = (v(xrun.xcore.fout) - v(xrun.xcore.sink))*1m/v(rc4)
let q2 = @r.xrun.xld.r2[i] - (v(xrun.xcore.shift) - v(xrun.xcore.skoff))*10u/v(rsk)

meas tran q1_on  avg q1 from=$&high_from to=$&tgain
meas tran q4_on  avg q4 from=$&high_from to=$&tgain
meas tran q2_low avg q2 from=$&low_from  to=$&tback
meas tran q2_back avg q2 from=$&back_from to=$&toff

* Each error is the distance from the final value over the final value. The
* settling instant is the error's last crossing of 5% before the next step,
* taken where the error has passed 5% after the step and stays within 5%
* over the final window. A current that the step does not move has no
* settling time, and its figure is not printed.
let q1_error      = abs(q1/q1_on - 1)
let q4_error      = abs(q4/q4_on - 1)
let q2_low_error  = abs(q2/q2_low - 1)
let q2_back_error = abs(q2/q2_back - 1)
meas tran q1_moved      max q1_error      from=$&enable_rise to=$&tgain
meas tran q4_moved      max q4_error      from=$&enable_rise to=$&tgain
meas tran q2_low_moved  max q2_low_error  from=$&gain_rise   to=$&tback
meas tran q2_back_moved max q2_back_error from=$&gain_fall   to=$&toff
meas tran q1_final_error      max q1_error      from=$&high_from to=$&tgain
meas tran q4_final_error      max q4_error      from=$&high_from to=$&tgain
meas tran q2_low_final_error  max q2_low_error  from=$&low_from  to=$&tback
meas tran q2_back_final_error max q2_back_error from=$&back_from to=$&toff

compose moved values $&q1_moved $&q4_moved $&q2_low_moved $&q2_back_moved
compose final_errors values $&q1_final_error $&q4_final_error $&q2_low_final_error $&q2_back_final_error
let settle_found = 0
if vecmin(moved) > 0.05
  if vecmax(final_errors) < 0.05
    meas tran q1_settled      when q1_error=0.05      cross=LAST from=$&enable_rise to=$&tgain
    meas tran q4_settled      when q4_error=0.05      cross=LAST from=$&enable_rise to=$&tgain
    meas tran q2_low_settled  when q2_low_error=0.05  cross=LAST from=$&gain_rise   to=$&tback
    meas tran q2_back_settled when q2_back_error=0.05 cross=LAST from=$&gain_fall   to=$&toff
    let q2_low_time  = q2_low_settled - gain_rise
    let q2_back_time = q2_back_settled - gain_fall
    compose turn_on_times values $&q1_settled $&q4_settled
    compose settle_times  values $&q2_low_time $&q2_back_time
    let turn_on      = 1e6*(vecmax(turn_on_times) - enable_rise)
    let gain_settle  = 1e6*vecmax(settle_times)
    let settle_found = 1
  end
end

* ----------------------------------------------------------------------------
* HBT collector-emitter voltage, every copy, whole run
* ----------------------------------------------------------------------------
foreach copy run off fast slow
  let q1  = v(x{$copy}.xcore.cas) - v(x{$copy}.emit)
  let q2  = v(x{$copy}.tank) - v(x{$copy}.xcore.cas)
  let q2b = v(chip_{$copy}) - v(x{$copy}.xcore.cas)
  let q3  = v(chip_{$copy}) - v(x{$copy}.xcore.fout)
  let q4  = v(x{$copy}.xcore.sink)
  let ref = v(x{$copy}.xcore.rcol) - v(x{$copy}.xcore.remit)
  foreach device q1 q2 q2b q3 q4 ref
    meas tran vce_{$device}_{$copy} max {$device}
  end
  let q2b_reverse = v(x{$copy}.xcore.cas) - v(x{$copy}.xcore.steer)
  meas tran q2b_reverse_{$copy} max q2b_reverse
end

* ----------------------------------------------------------------------------
* Thin-oxide devices, largest |Vgs|, |Vgd| and |Vds|, every copy, whole run
* ----------------------------------------------------------------------------
* Xmr and Xmg are diode-connected, so their Vgs is their Vds. Xmk and Xhk
* cascode the units' and the helper's drains from cgate.
foreach copy run off fast slow
  let reference_vgs  = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.smr))
  let multiplier_vgs = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.smm))
  let multiplier_vds = abs(v(x{$copy}.xcore.mdrain) - v(x{$copy}.xcore.smm))
  let multiplier_vgd = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.mdrain))
  let helper_vgs     = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.bline))
  let helper_vds     = abs(v(x{$copy}.xcore.hdrain) - v(x{$copy}.xcore.bline))
  let helper_vgd     = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.hdrain))
  let diode_vgs          = abs(v(x{$copy}.xcore.cgate) - v(x{$copy}.xcore.irefi))
  let cascode_vgs        = abs(v(x{$copy}.xcore.cgate) - v(x{$copy}.xcore.mdrain))
  let cascode_vds        = abs(v(x{$copy}.xcore.mtop) - v(x{$copy}.xcore.mdrain))
  let cascode_vgd        = abs(v(x{$copy}.xcore.cgate) - v(x{$copy}.xcore.mtop))
  let helper_cascode_vgs = abs(v(x{$copy}.xcore.cgate) - v(x{$copy}.xcore.hdrain))
  let helper_cascode_vds = abs(v(x{$copy}.xcore.htop) - v(x{$copy}.xcore.hdrain))
  let helper_cascode_vgd = abs(v(x{$copy}.xcore.cgate) - v(x{$copy}.xcore.htop))
  foreach term reference_vgs multiplier_vgs multiplier_vds multiplier_vgd helper_vgs helper_vds helper_vgd diode_vgs cascode_vgs cascode_vds cascode_vgd helper_cascode_vgs helper_cascode_vds helper_cascode_vgd
    meas tran {$term}_{$copy} max {$term}
  end
end

* ----------------------------------------------------------------------------
* Worst of every copy
* ----------------------------------------------------------------------------
foreach name vce_q1 vce_q2 vce_q2b vce_q3 vce_q4 vce_ref q2b_reverse reference_vgs multiplier_vgs multiplier_vds multiplier_vgd helper_vgs helper_vds helper_vgd diode_vgs cascode_vgs cascode_vds cascode_vgd helper_cascode_vgs helper_cascode_vds helper_cascode_vgd
  let of_run  = {$name}_run
  let of_off  = {$name}_off
  let of_fast = {$name}_fast
  let of_slow = {$name}_slow
  compose by_copy values $&of_run $&of_off $&of_fast $&of_slow
  let {$name}_max = vecmax(by_copy)
end
compose by_hbt values $&vce_q1_max $&vce_q2_max $&vce_q2b_max $&vce_q3_max $&vce_q4_max $&vce_ref_max
compose by_mirror  values $&reference_vgs_max $&multiplier_vgs_max $&multiplier_vds_max $&multiplier_vgd_max
compose by_helper  values $&helper_vgs_max $&helper_vds_max $&helper_vgd_max $&diode_vgs_max
compose by_cascode values $&cascode_vgs_max $&cascode_vds_max $&cascode_vgd_max $&helper_cascode_vgs_max $&helper_cascode_vds_max $&helper_cascode_vgd_max
let mirror_max  = vecmax(by_mirror)
let helper_max  = vecmax(by_helper)
let cascode_max = vecmax(by_cascode)
compose by_mos values $&mirror_max $&helper_max $&cascode_max
let vce_modes = vecmax(by_hbt)
let mos_modes = vecmax(by_mos)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "pd_current_ua = $&pd_current"
echo "pd_current_start_ua = $&pd_current_start"
echo "pd_current_end_ua = $&pd_current_end"
echo "pd_current_source_off_ua = $&pd_current_off"
if settle_found > 0
  echo "turn_on_us = $&turn_on"
  echo "gain_settle_us = $&gain_settle"
end
if turn_off_found > 0
  echo "turn_off_us = $&turn_off"
end
echo "power_high_gain_mw = $&power_high"
echo "power_low_gain_mw = $&power_low"
echo "power_saving_low_gain_mw = $&power_saving"
echo "vce_modes_max_v = $&vce_modes"
echo "mos_modes_max_v = $&mos_modes"
foreach name vce_q1 vce_q2 vce_q2b vce_q3 vce_q4 vce_ref reference_vgs multiplier_vgs multiplier_vds multiplier_vgd helper_vgs helper_vds helper_vgd diode_vgs cascode_vgs cascode_vds cascode_vgd helper_cascode_vgs helper_cascode_vds helper_cascode_vgd
  unlet value
  let value = {$name}_max
  echo "{$name}_modes_max_v = $&value"
end
echo "q2b_vbe_reverse_max_v = $&q2b_reverse_max"
foreach copy run off fast slow
  let of_q1  = vce_q1_{$copy}
  let of_q2  = vce_q2_{$copy}
  let of_q2b = vce_q2b_{$copy}
  let of_q3  = vce_q3_{$copy}
  let of_q4  = vce_q4_{$copy}
  let of_ref = vce_ref_{$copy}
  compose by_device values $&of_q1 $&of_q2 $&of_q2b $&of_q3 $&of_q4 $&of_ref
  let value = vecmax(by_device)
  echo "vce_{$copy}_max_v = $&value"
end
.endc
.end
