* LNA bias mirror, reference held off and then stepped
* ============================================================================
* bias.sp  bias mirror with the reference off, then stepped
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* The supply ramps from 0, so the run starts from the trivial operating
* point and the mirror starts up through its own start-up device. The
* operating point of the started mirror failed at several corners, with or
* without a nodeset. The reference stays off until 200 ns after t0.
.param t0 = 1.5u
.csparam t0 = {t0}
Vdd   supply 0 pwl(0 0 5n {vdd})
Xsup  supply vdd  bench_supply
Iset   iset  0  pwl(0 0 {t0+200n} 0 {t0+201n} 100u)
Xiref  iset  iref  vdd  bench_iref

* ----------------------------------------------------------------------------
* Ports, band pin and LNA
* ----------------------------------------------------------------------------
Rsrc   rfin   0     50
Rload  rfout  0     50
Vband  bsrc   0     0
Rband  bsrc   band  1k
Rgain  0      low_gain  1k
Ren    supply enable    1k

Xdut   rfin rfout band low_gain enable iref vdd 0 0  lna

* ----------------------------------------------------------------------------
* Copy of Rc4 at the same corner, for Q4's current
* ----------------------------------------------------------------------------
Itest  0      rtest  1m
Xrtest rtest  0 0    rppd w=10u l=0.5u

* ----------------------------------------------------------------------------
* Saved vectors
* ----------------------------------------------------------------------------
.save @r.xdut.xle.r2[i] i(vdd) v(rtest) v(xdut.xcore.fout) v(vdd) v(iref) v(xdut.emit) v(xdut.xcore.bline)
+     v(xdut.xcore.cas) v(xdut.xcore.sink) v(xdut.xcore.hdrain)
+     v(xdut.xcore.rcol) v(xdut.xcore.remit)

.control
set num_threads=1

* The step lands 200 ns after t0. The last 40 ns are taken as the final value.
let tstop = t0 + 600n
tran 0.1n $&tstop

* mirror currents
* The extracted core keeps no name for a device that shares its nets with
* others, so Q1 is read in its emitter coil's DC resistance and Q4 from the
* drop across Rc4.
let q1 = @r.xdut.xle.r2[i]
let q4 = (v(xdut.xcore.fout) - v(xdut.xcore.sink))*1m/v(rtest)

* terminal voltages
let q1_vce     = v(xdut.xcore.cas) - v(xdut.emit)
let q4_vce     = v(xdut.xcore.sink)
let ref_vce    = v(xdut.xcore.rcol) - v(xdut.xcore.remit)
let helper_vds = v(xdut.xcore.hdrain) - v(xdut.xcore.bline)
let headroom   = v(vdd) - v(iref)

* Times from t0 on, the power-up being the tran bench's
let t20  = t0 + 20n
let t100 = t0 + 100n
let t150 = t0 + 150n
let t200 = t0 + 200n
let t560 = t0 + 560n

* reference off
meas tran q1_vce_off_v  max q1_vce  from=$&t20 to=$&t200
meas tran q4_vce_off_v  max q4_vce  from=$&t20 to=$&t200

* Supply current with the reference off. The two windows must agree, or the
* figure is not settled and is not given.
meas tran idd_off_early  avg i(vdd)  from=$&t100 to=$&t150
meas tran idd_off_late   avg i(vdd)  from=$&t150 to=$&t200
let supply_off = -1000*idd_off_late

* keep-alive currents with the reference off
meas tran q1_off  avg q1  from=$&t150 to=$&t200
meas tran q4_off  avg q4  from=$&t150 to=$&t200
let q1_off_ua = 1e6*q1_off
let q4_off_ua = 1e6*q4_off
compose keep_alive values $&q1_off_ua $&q4_off_ua
let keep_alive_ua = vecmin(keep_alive)
let drift      = abs(idd_off_late - idd_off_early)/abs(idd_off_late)

* from t0 to the end
meas tran helper_vds_max_v  max helper_vds  from=$&t20 to=$&tstop
meas tran ref_vce_max_v     max ref_vce     from=$&t20 to=$&tstop

* reference on
meas tran q1_peak          max q1        from=$&t200 to=$&tstop
meas tran q4_peak          max q4        from=$&t200 to=$&tstop
meas tran q1_final         avg q1        from=$&t560 to=$&tstop
meas tran q4_final         avg q4        from=$&t560 to=$&tstop
meas tran iref_headroom_v  avg headroom  from=$&t560 to=$&tstop

* overshoot and final currents
let q1_ma        = 1000*q1_final
let q4_ma        = 1000*q4_final
let q1_overshoot = 100*(q1_peak/q1_final - 1)
let q4_overshoot = 100*(q4_peak/q4_final - 1)
let overshoot    = q1_overshoot
if q4_overshoot > q1_overshoot
  let overshoot = q4_overshoot
end

echo "q1_ma = $&q1_ma"
echo "q1_reference_off_ua = $&q1_off_ua"
echo "q4_reference_off_ua = $&q4_off_ua"
echo "keep_alive_ua = $&keep_alive_ua"
echo "q4_ma = $&q4_ma"
if drift < 0.01
  echo "supply_reference_off_ma = $&supply_off"
end
echo "q1_overshoot_pct = $&q1_overshoot"
echo "q4_overshoot_pct = $&q4_overshoot"
echo "overshoot_pct = $&overshoot"
.endc
.end
