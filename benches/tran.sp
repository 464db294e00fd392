* LNA from power-up, tone gain, supply power and HBT stress
* ============================================================================
* tran.sp  four LNA copies from one supply ramp
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

* KLU runs these four copies about 1.6 times faster than the default solver.
.option klu

* ----------------------------------------------------------------------------
* Timing and tones
* ----------------------------------------------------------------------------
* The reference slews the compensation capacitor at iref, so the bias
* settles about 300 ns after the step (ss_hot). The tones start 40 ns later.
.param tramp  = 5n
.param tref   = 200n
.param tedge  = 1n
.param tone   = 540n
.param tstop  = 552n
.param tmax   = 500p
.param fpace  = 17e9
.param flow   = 5.25e9
.param fhigh  = 5.75e9
.param vsmall = {sqrt(8*50*1e-3*10**(-30/10))}
.param vlarge = {sqrt(8*50*1e-3*10**(-21/10))}

* Scales the reference current, so that a run can stand in for a reference
* whose mean area is off (1/0.894 for eight instances at -3 sigma).
.param iref_scale = 1

.csparam tone   = {tone}
.csparam tstop  = {tstop}
.csparam flow   = {flow}
.csparam fhigh  = {fhigh}
.csparam vsmall = {vsmall}

* ----------------------------------------------------------------------------
* Supply ramp, one sense source and bond wire a copy
* ----------------------------------------------------------------------------
Vramp  supply 0  pwl(0 0 {tramp} {vdd})
Vsa    supply vdda  0
Vsb    supply vddb  0
Vsc    supply vddc  0
Vsd    supply vddd  0
Xsupa  vdda   chipa  bench_supply
Xsupb  vddb   chipb  bench_supply
Xsupc  vddc   chipc  bench_supply
Xsupd  vddd   chipd  bench_supply

* ----------------------------------------------------------------------------
* Copy A, lower setting, -30 dBm at 5.25 GHz
* ----------------------------------------------------------------------------
Iseta  iseta  0  pwl(0 0 {tref} 0 {tref+tedge} {100u*iref_scale})
Xirefa iseta  mirra  supply  bench_iref
Vira   mirra  irefa  0
Rbanda 0      banda  1k
Rgaina 0      gaina  1k
Renablea vdda enablea 1k
Vtonea srca   0      sin(0 {vsmall} {flow} {tone})
Rsrca  srca   rfina  50
Rloada rfouta 0      50
Xa     rfina rfouta banda gaina enablea irefa chipa 0 0  lna

* ----------------------------------------------------------------------------
* Copy B, upper setting, -30 dBm at 5.75 GHz
* ----------------------------------------------------------------------------
Isetb  isetb  0  pwl(0 0 {tref} 0 {tref+tedge} {100u*iref_scale})
Xirefb isetb  irefb  supply  bench_iref
Rbandb vddb   bandb  1k
Rgainb 0      gainb  1k
Renableb vddb enableb 1k
Vtoneb srcb   0      sin(0 {vsmall} {fhigh} {tone})
Rsrcb  srcb   rfinb  50
Rloadb rfoutb 0      50
Xb     rfinb rfoutb bandb gainb enableb irefb chipb 0 0  lna

* ----------------------------------------------------------------------------
* Copy C, upper setting, -21 dBm at 5.75 GHz
* ----------------------------------------------------------------------------
Isetc  isetc  0  pwl(0 0 {tref} 0 {tref+tedge} {100u*iref_scale})
Xirefc isetc  irefc  supply  bench_iref
Rbandc vddc   bandc  1k
Rgainc 0      gainc  1k
Renablec vddc enablec 1k
Vtonec srcc   0      sin(0 {vlarge} {fhigh} {tone})
Rsrcc  srcc   rfinc  50
Rloadc rfoutc 0      50
Xc     rfinc rfoutc bandc gainc enablec irefc chipc 0 0  lna

* ----------------------------------------------------------------------------
* Copy D, lower setting, reference off for the whole run
* ----------------------------------------------------------------------------
Isetd  isetd  0  0
Xirefd isetd  irefd  supply  bench_iref
Rbandd 0      bandd  1k
Rgaind 0      gaind  1k
Renabled vddd enabled 1k
Rsrcd  0      rfind  50
Rloadd rfoutd 0      50
Xd     rfind rfoutd bandd gaind enabled irefd chipd 0 0  lna

* ----------------------------------------------------------------------------
* Step pacing during the tones
* ----------------------------------------------------------------------------
* Gear damps the tank numerically, so the gain reads up to 0.4 dB low at the
* 3 to 5 ps steps that the tones alone allow. This capacitor's truncation
* error holds the step below 2 ps from the tone start (within about 0.05 dB),
* while the maximum step stays long enough for the 540 ns before it.
Vpace  pace 0  sin(0 1 {fpace} {tone})
Cpace  pace 0  1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 10p {tstop} 0 {tmax}

.save v(supply) v(chipa) v(chipb) v(chipc) v(chipd) i(vsa) i(vira) v(irefa) v(rfouta) v(rfoutb)
+     v(xa.emit) v(xa.tank) v(xa.xcore.cas) v(xa.xcore.fout) v(xa.xcore.sink) v(xa.xcore.rcol) v(xa.xcore.remit)
+     v(xb.emit) v(xb.tank) v(xb.xcore.cas) v(xb.xcore.fout) v(xb.xcore.sink) v(xb.xcore.rcol) v(xb.xcore.remit)
+     v(xc.emit) v(xc.tank) v(xc.xcore.cas) v(xc.xcore.fout) v(xc.xcore.sink) v(xc.xcore.rcol) v(xc.xcore.remit)
+     v(xd.emit) v(xd.tank) v(xd.xcore.cas) v(xd.xcore.fout) v(xd.xcore.sink) v(xd.xcore.rcol) v(xd.xcore.remit)
+     v(irefb) v(irefc) v(irefd)
+     v(xa.xcore.bline) v(xb.xcore.bline) v(xc.xcore.bline) v(xd.xcore.bline)
+     v(xa.xcore.hdrain) v(xb.xcore.hdrain) v(xc.xcore.hdrain) v(xd.xcore.hdrain)
+     v(xa.xcore.mdrain) v(xb.xcore.mdrain) v(xc.xcore.mdrain) v(xd.xcore.mdrain)
+     v(xa.xcore.smm) v(xb.xcore.smm) v(xc.xcore.smm) v(xd.xcore.smm)
+     v(xa.xcore.irefi) v(xb.xcore.irefi) v(xc.xcore.irefi) v(xd.xcore.irefi)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Tone gain, fundamental over whole periods at the end
* ----------------------------------------------------------------------------
let low_start  = tstop - floor(5n*flow)/flow
let high_start = tstop - floor(5n*fhigh)/fhigh

let low_cos  = v(rfouta)*cos(2*pi*flow*time)
let low_sin  = v(rfouta)*sin(2*pi*flow*time)
let high_cos = v(rfoutb)*cos(2*pi*fhigh*time)
let high_sin = v(rfoutb)*sin(2*pi*fhigh*time)

meas tran low_cos_int  integ low_cos  from=$&low_start  to=$&tstop
meas tran low_sin_int  integ low_sin  from=$&low_start  to=$&tstop
meas tran high_cos_int integ high_cos from=$&high_start to=$&tstop
meas tran high_sin_int integ high_sin from=$&high_start to=$&tstop

* Transducer gain is 4 |Vout|^2 / |Vsource|^2 with both ports at 50 ohm.
let low_amp   = 2*sqrt(low_cos_int^2 + low_sin_int^2)/(tstop - low_start)
let high_amp  = 2*sqrt(high_cos_int^2 + high_sin_int^2)/(tstop - high_start)
let gain_low  = db(2*low_amp/vsmall)
let gain_high = db(2*high_amp/vsmall)
compose gains values $&gain_low $&gain_high
let gain = vecmin(gains)

* ----------------------------------------------------------------------------
* Supply power and reference headroom, copy A
* ----------------------------------------------------------------------------
* The reference current is counted as drawn from VDD, as on the chip.
let supply_current = i(vsa) + i(vira)
let headroom       = v(supply) - v(irefa)
meas tran current_end  avg supply_current from=$&low_start to=$&tstop
meas tran vdd_end      avg v(supply)      from=$&low_start to=$&tstop
meas tran headroom_min min headroom       from=$&tone      to=$&tstop
let power = 1000*current_end*vdd_end

* ----------------------------------------------------------------------------
* Collector-emitter voltage, every HBT group of every copy, whole run
* ----------------------------------------------------------------------------
foreach copy a b c d
  let q1  = v(x{$copy}.xcore.cas) - v(x{$copy}.emit)
  let q2  = v(x{$copy}.tank) - v(x{$copy}.xcore.cas)
  let q3  = v(chip{$copy}) - v(x{$copy}.xcore.fout)
  let q4  = v(x{$copy}.xcore.sink)
  let ref = v(x{$copy}.xcore.rcol) - v(x{$copy}.xcore.remit)
  meas tran vce_q1_{$copy}  max q1
  meas tran vce_q2_{$copy}  max q2
  meas tran vce_q3_{$copy}  max q3
  meas tran vce_q4_{$copy}  max q4
  meas tran vce_ref_{$copy} max ref
end

compose by_q1  values $&vce_q1_a  $&vce_q1_b  $&vce_q1_c  $&vce_q1_d
compose by_q2  values $&vce_q2_a  $&vce_q2_b  $&vce_q2_c  $&vce_q2_d
compose by_q3  values $&vce_q3_a  $&vce_q3_b  $&vce_q3_c  $&vce_q3_d
compose by_q4  values $&vce_q4_a  $&vce_q4_b  $&vce_q4_c  $&vce_q4_d
compose by_ref values $&vce_ref_a $&vce_ref_b $&vce_ref_c $&vce_ref_d
compose by_a   values $&vce_q1_a  $&vce_q2_a  $&vce_q3_a  $&vce_q4_a  $&vce_ref_a
compose by_b   values $&vce_q1_b  $&vce_q2_b  $&vce_q3_b  $&vce_q4_b  $&vce_ref_b
compose by_c   values $&vce_q1_c  $&vce_q2_c  $&vce_q3_c  $&vce_q4_c  $&vce_ref_c
compose by_d   values $&vce_q1_d  $&vce_q2_d  $&vce_q3_d  $&vce_q4_d  $&vce_ref_d
let vce_q1  = vecmax(by_q1)
let vce_q2  = vecmax(by_q2)
let vce_q3  = vecmax(by_q3)
let vce_q4  = vecmax(by_q4)
let vce_ref = vecmax(by_ref)
let vce_a   = vecmax(by_a)
let vce_b   = vecmax(by_b)
let vce_c   = vecmax(by_c)
let vce_d   = vecmax(by_d)
compose by_copy values $&vce_a $&vce_b $&vce_c $&vce_d
let vce = vecmax(by_copy)

* ----------------------------------------------------------------------------
* Beta helper, Vds and Vgd magnitudes, every copy, whole run
* ----------------------------------------------------------------------------
* The gates sit on irefi behind the pin switch. The pin itself floats up to
* about 1.3 V through the supply ramp while the switch is still off.
foreach copy a b c d
  let vds = abs(v(x{$copy}.xcore.hdrain) - v(x{$copy}.xcore.bline))
  let vgd = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.hdrain))
  meas tran helper_vds_{$copy} max vds
  meas tran helper_vgd_{$copy} max vgd
end
compose by_vds values $&helper_vds_a $&helper_vds_b $&helper_vds_c $&helper_vds_d
compose by_vgd values $&helper_vgd_a $&helper_vgd_b $&helper_vgd_c $&helper_vgd_d
let helper_vds = vecmax(by_vds)
let helper_vgd = vecmax(by_vgd)

* ----------------------------------------------------------------------------
* Reference multiplier, Vds and Vgd magnitudes, every copy, whole run
* ----------------------------------------------------------------------------
foreach copy a b c d
  let vds = abs(v(x{$copy}.xcore.mdrain) - v(x{$copy}.xcore.smm))
  let vgd = abs(v(x{$copy}.xcore.irefi) - v(x{$copy}.xcore.mdrain))
  meas tran multiplier_vds_{$copy} max vds
  meas tran multiplier_vgd_{$copy} max vgd
end
compose by_vds values $&multiplier_vds_a $&multiplier_vds_b $&multiplier_vds_c $&multiplier_vds_d
compose by_vgd values $&multiplier_vgd_a $&multiplier_vgd_b $&multiplier_vgd_c $&multiplier_vgd_d
let multiplier_vds = vecmax(by_vds)
let multiplier_vgd = vecmax(by_vgd)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "gain_db = $&gain"
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
echo "power_mw = $&power"
echo "iref_headroom_v = $&headroom_min"
echo "vce_max_v = $&vce"
echo "vce_q1_max_v = $&vce_q1"
echo "vce_q2_max_v = $&vce_q2"
echo "vce_q3_max_v = $&vce_q3"
echo "vce_q4_max_v = $&vce_q4"
echo "vce_ref_max_v = $&vce_ref"
echo "vce_a_max_v = $&vce_a"
echo "vce_b_max_v = $&vce_b"
echo "vce_c_max_v = $&vce_c"
echo "vce_d_max_v = $&vce_d"
echo "helper_vds_max_v = $&helper_vds"
echo "helper_vgd_max_v = $&helper_vgd"
echo "multiplier_vds_max_v = $&multiplier_vds"
echo "multiplier_vgd_max_v = $&multiplier_vgd"
.endc
.end
