* LNA single-tone compression, input level stepped in both settings
* ============================================================================
* compression.sp  single-tone gain from small signal to beyond 1 dB
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.option klu

* ----------------------------------------------------------------------------
* Levels and timing
* ----------------------------------------------------------------------------
* The source level climbs in steps. Each step ramps in over tedge, settles,
* and is read over whole periods in the last twindow of the step. One stepped
* copy a setting keeps the run short.
*
* Near compression the follower's sink drifts to a new average current with a
* time constant near 5 ns (Cb4 with its ballast), and the gain falls with it.
* Those levels dwell 8 ns. Against a steady tone at -19 dBm (tt, lower
* setting) the gain then reads 0.07 dB high, where a 3.5 ns dwell read 0.17 dB.
.param flow    = 5.3e9
.param fhigh   = 5.7e9
.param tedge   = 0.5n
.param twindow = 1.5n
.param tmax    = 2p

.param p0      = -40
.param p1      = -37
.param p2      = -34
.param p3      = -31
.param p4      = -28
.param p5      = -25
.param p6      = -22
.param p7      = -19
.param p8      = -16
.param p9      = -13
.param p10     = -10

* end of each step
.param e0      = 3.5n
.param e1      = {e0 + 3.5n}
.param e2      = {e1 + 3.5n}
.param e3      = {e2 + 3.5n}
.param e4      = {e3 + 3.5n}
.param e5      = {e4 + 3.5n}
.param e6      = {e5 + 8n}
.param e7      = {e6 + 8n}
.param e8      = {e7 + 8n}
.param e9      = {e8 + 5n}
.param e10     = {e9 + 5n}
.param tstop   = {e10}

* source EMF amplitude for an available power in dBm from 50 ohm
.func amp(p) {sqrt(8*50*1e-3*10**(p/10))}

.csparam flow    = {flow}
.csparam fhigh   = {fhigh}
.csparam tedge   = {tedge}
.csparam twindow = {twindow}
.csparam p0     = {p0}
.csparam p1     = {p1}
.csparam p2     = {p2}
.csparam p3     = {p3}
.csparam p4     = {p4}
.csparam p5     = {p5}
.csparam p6     = {p6}
.csparam p7     = {p7}
.csparam p8     = {p8}
.csparam p9     = {p9}
.csparam p10    = {p10}
.csparam e0     = {e0}
.csparam e1     = {e1}
.csparam e2     = {e2}
.csparam e3     = {e3}
.csparam e4     = {e4}
.csparam e5     = {e5}
.csparam e6     = {e6}
.csparam e7     = {e7}
.csparam e8     = {e8}
.csparam e9     = {e9}
.csparam e10    = {e10}

* ----------------------------------------------------------------------------
* Tone envelope, shared by both settings
* ----------------------------------------------------------------------------
Venv  envelope 0  pwl(0 0
+     {tedge}     {amp(p0)}  {e0}  {amp(p0)}
+     {e0+tedge}  {amp(p1)}  {e1}  {amp(p1)}
+     {e1+tedge}  {amp(p2)}  {e2}  {amp(p2)}
+     {e2+tedge}  {amp(p3)}  {e3}  {amp(p3)}
+     {e3+tedge}  {amp(p4)}  {e4}  {amp(p4)}
+     {e4+tedge}  {amp(p5)}  {e5}  {amp(p5)}
+     {e5+tedge}  {amp(p6)}  {e6}  {amp(p6)}
+     {e6+tedge}  {amp(p7)}  {e7}  {amp(p7)}
+     {e7+tedge}  {amp(p8)}  {e8}  {amp(p8)}
+     {e8+tedge}  {amp(p9)}  {e9}  {amp(p9)}
+     {e9+tedge}  {amp(p10)}  {e10}  {amp(p10)})

* ----------------------------------------------------------------------------
* Supply, one bond wire a copy
* ----------------------------------------------------------------------------
Vdd    supply 0  {vdd}
Xsupl  supply chipl  bench_supply
Xsuph  supply chiph  bench_supply

* ----------------------------------------------------------------------------
* Lower setting at 5.3 GHz
* ----------------------------------------------------------------------------
Isetl  isetl  0  100u
Xirefl isetl  irefl  supply  bench_iref
Rbandl 0      bandl  1k
Rgainl 0      gainl  1k
Renablel supply enablel 1k
Btonel srcl   0      v = v(envelope)*sin(2*pi*flow*time)
Rsrcl  srcl   rfinl  50
Rloadl rfoutl 0      50
Xl     rfinl rfoutl bandl gainl enablel irefl chipl 0 0  lna

* ----------------------------------------------------------------------------
* Upper setting at 5.7 GHz
* ----------------------------------------------------------------------------
Iseth  iseth  0  100u
Xirefh iseth  irefh  supply  bench_iref
Rbandh supply bandh  1k
Rgainh 0      gainh  1k
Renableh supply enableh 1k
Btoneh srch   0      v = v(envelope)*sin(2*pi*fhigh*time)
Rsrch  srch   rfinh  50
Rloadh rfouth 0      50
Xh     rfinh rfouth bandh gainh enableh irefh chiph 0 0  lna

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* At ss_cold and 1.9 V the solver stalled at the last step with Q2 deep in
* saturation and the reference's emitter node singular. A teraohm from every
* node to ground removes the singular matrix and changes no figure.
.option rshunt=1e12
.tran 1p {tstop} 0 {tmax}

.save v(envelope) v(rfoutl) v(rfouth) v(chipl) v(chiph)
+     v(xl.emit) v(xl.tank) v(xl.xcore.cas) v(xl.xcore.fout) v(xl.xcore.sink) v(xl.xcore.rcol) v(xl.xcore.remit)
+     v(xh.emit) v(xh.tank) v(xh.xcore.cas) v(xh.xcore.fout) v(xh.xcore.sink) v(xh.xcore.rcol) v(xh.xcore.remit)
+     v(xl.xcore.gate) v(xh.xcore.gate)

.control
set num_threads=1
run

echo > compression.txt
echo > compression_stress.txt

* ----------------------------------------------------------------------------
* Fundamental over whole periods at the end of each step
* ----------------------------------------------------------------------------
let low_cos  = v(rfoutl)*cos(2*pi*flow*time)
let low_sin  = v(rfoutl)*sin(2*pi*flow*time)
let high_cos = v(rfouth)*cos(2*pi*fhigh*time)
let high_sin = v(rfouth)*sin(2*pi*fhigh*time)

* Transducer gain is 4 |Vout|^2 / |Vsource|^2 with both ports at 50 ohm.
* A failed measure must not leave an earlier step's value in the table, so
* each step measures under its own names and clears the results it reuses.
let low_amp   = 0
let high_amp  = 0
let gain_low  = 0
let gain_high = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10
  unlet low_amp high_amp gain_low gain_high
  let level      = p{$step}
  let step_end   = e{$step}
  let low_start  = step_end - floor(twindow*flow)/flow
  let high_start = step_end - floor(twindow*fhigh)/fhigh
  meas tran envelope_{$step}  avg v(envelope) from=$&low_start  to=$&step_end
  meas tran low_cos_{$step}   integ low_cos   from=$&low_start  to=$&step_end
  meas tran low_sin_{$step}   integ low_sin   from=$&low_start  to=$&step_end
  meas tran high_cos_{$step}  integ high_cos  from=$&high_start to=$&step_end
  meas tran high_sin_{$step}  integ high_sin  from=$&high_start to=$&step_end
  let low_amp   = 2*sqrt(low_cos_{$step}^2 + low_sin_{$step}^2)/(step_end - low_start)
  let high_amp  = 2*sqrt(high_cos_{$step}^2 + high_sin_{$step}^2)/(step_end - high_start)
  let gain_low  = db(2*low_amp/envelope_{$step})
  let gain_high = db(2*high_amp/envelope_{$step})
  echo "low $&level $&gain_low" >> compression.txt
  echo "high $&level $&gain_high" >> compression.txt
end

* ----------------------------------------------------------------------------
* Device stress over each whole step, ramp included
* ----------------------------------------------------------------------------
* Collector to emitter of every HBT group, and the gate-to-tank magnitude of
* the switched fingers (gate net) and the fixed ones (vss). A failed measure
* leaves value undefined, so the table gets a line that cannot be read.
* The first step is read from the end of its ramp, because the initial
* solution rings for about 0.1 ns (Q2 read 2.5 V there at ff_cold).
let step_start = tedge
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let level    = p{$step}
  let step_end = e{$step}
  foreach copy l h
    let q1           = v(x{$copy}.xcore.cas) - v(x{$copy}.emit)
    let q2           = v(x{$copy}.tank) - v(x{$copy}.xcore.cas)
    let q3           = v(chip{$copy}) - v(x{$copy}.xcore.fout)
    let q4           = v(x{$copy}.xcore.sink)
    let ref          = v(x{$copy}.xcore.rcol) - v(x{$copy}.xcore.remit)
    let mos_switched = abs(v(x{$copy}.xcore.gate) - v(x{$copy}.tank))
    let mos_fixed    = abs(v(x{$copy}.tank))
    foreach group q1 q2 q3 q4 ref mos_switched mos_fixed
      meas tran {$group}_{$copy}_{$step} max {$group} from=$&step_start to=$&step_end
    end
  end
  foreach group q1 q2 q3 q4 ref mos_switched mos_fixed
    unlet value
    let value = {$group}_l_{$step}
    echo "low $&level $group $&value" >> compression_stress.txt
    unlet value
    let value = {$group}_h_{$step}
    echo "high $&level $group $&value" >> compression_stress.txt
  end
  let step_start = step_end
end
.endc
.end
