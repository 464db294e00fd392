* LNA single-tone compression in high gain, band centres and edges
* ============================================================================
* compression.sp  high-gain single-tone gain to beyond 1 dB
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
* copy a tone keeps the run short: 5.3 and 5.15 GHz in the lower setting,
* 5.7 and 5.825 GHz in the upper one. The band edges lie off the gain peak
* and compress first at some corners. The model bench fits its cubic term to
* the sweeps named low and high, at flow and fhigh.
*
* Near compression the follower's sink drifts to a new average current with a
* time constant near 5 ns (Cb4 with its ballast), and the gain falls with it.
* Those levels dwell 8 ns. Against a steady tone at -19 dBm (tt, lower
* setting) the gain then reads 0.07 dB high, where a 3.5 ns dwell read 0.17 dB.
.param flow    = 5.3e9
.param fhigh   = 5.7e9
.param flow_edge  = 5.15e9
.param fhigh_edge = 5.825e9

* The model bench sets edges to 0 and runs the band centres alone, which
* keeps its run near what two copies take.
.param edges   = 1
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

.csparam edges       = {edges}
.csparam f_low       = {flow}
.csparam f_high      = {fhigh}
.csparam f_low_edge  = {flow_edge}
.csparam f_high_edge = {fhigh_edge}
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
* Tone envelope, shared by every copy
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
Xsup_low        supply chip_low        bench_supply
Xsup_high       supply chip_high       bench_supply
.if (edges == 1)
Xsup_low_edge   supply chip_low_edge   bench_supply
Xsup_high_edge  supply chip_high_edge  bench_supply
.endif

* ----------------------------------------------------------------------------
* Lower setting at 5.3 GHz
* ----------------------------------------------------------------------------
Iset_low          iset_low        0                 100u
Xiref_low         iset_low        iref_low          supply  bench_iref
Rband_low         0               band_low          1k
Rgain_low         0               gain_low          1k
Renable_low       supply          enable_low        1k
Btone_low         src_low         0                 v = v(envelope)*sin(2*pi*flow*time)
Rsrc_low          src_low         rfin_low          50
Rload_low         rfout_low       0                 50
Xlow              rfin_low rfout_low band_low gain_low enable_low iref_low chip_low 0 0  lna

* ----------------------------------------------------------------------------
* Lower setting at its band edge, 5.15 GHz
* ----------------------------------------------------------------------------
.if (edges == 1)
Iset_low_edge     iset_low_edge   0                 100u
Xiref_low_edge    iset_low_edge   iref_low_edge     supply  bench_iref
Rband_low_edge    0               band_low_edge     1k
Rgain_low_edge    0               gain_low_edge     1k
Renable_low_edge  supply          enable_low_edge   1k
Btone_low_edge    src_low_edge    0                 v = v(envelope)*sin(2*pi*flow_edge*time)
Rsrc_low_edge     src_low_edge    rfin_low_edge     50
Rload_low_edge    rfout_low_edge  0                 50
Xlow_edge         rfin_low_edge rfout_low_edge band_low_edge gain_low_edge enable_low_edge iref_low_edge chip_low_edge 0 0  lna
.endif

* ----------------------------------------------------------------------------
* Upper setting at 5.7 GHz
* ----------------------------------------------------------------------------
Iset_high         iset_high       0                 100u
Xiref_high        iset_high       iref_high         supply  bench_iref
Rband_high        supply          band_high         1k
Rgain_high        0               gain_high         1k
Renable_high      supply          enable_high       1k
Btone_high        src_high        0                 v = v(envelope)*sin(2*pi*fhigh*time)
Rsrc_high         src_high        rfin_high         50
Rload_high        rfout_high      0                 50
Xhigh             rfin_high rfout_high band_high gain_high enable_high iref_high chip_high 0 0  lna

* ----------------------------------------------------------------------------
* Upper setting at its band edge, 5.825 GHz
* ----------------------------------------------------------------------------
.if (edges == 1)
Iset_high_edge    iset_high_edge  0                 100u
Xiref_high_edge   iset_high_edge  iref_high_edge    supply  bench_iref
Rband_high_edge   supply          band_high_edge    1k
Rgain_high_edge   0               gain_high_edge    1k
Renable_high_edge supply          enable_high_edge  1k
Btone_high_edge   src_high_edge   0                 v = v(envelope)*sin(2*pi*fhigh_edge*time)
Rsrc_high_edge    src_high_edge   rfin_high_edge    50
Rload_high_edge   rfout_high_edge 0                 50
Xhigh_edge        rfin_high_edge rfout_high_edge band_high_edge gain_high_edge enable_high_edge iref_high_edge chip_high_edge 0 0  lna
.endif

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* At ss_cold and 1.9 V the solver stalled at the last step with Q2 deep in
* saturation and the reference's emitter node singular. A teraohm from every
* node to ground removes the singular matrix and changes no figure.
.option rshunt=1e12
.tran 1p {tstop} 0 {tmax}

.save v(envelope)
+     v(rfout_low) v(chip_low) v(xlow.emit) v(xlow.tank) v(xlow.xcore.gate)
+     v(xlow.xcore.cas) v(xlow.xcore.fout) v(xlow.xcore.sink) v(xlow.xcore.rcol) v(xlow.xcore.remit)
+     v(rfout_high) v(chip_high) v(xhigh.emit) v(xhigh.tank) v(xhigh.xcore.gate)
+     v(xhigh.xcore.cas) v(xhigh.xcore.fout) v(xhigh.xcore.sink) v(xhigh.xcore.rcol) v(xhigh.xcore.remit)
.if (edges == 1)
.save v(rfout_low_edge) v(chip_low_edge) v(xlow_edge.emit) v(xlow_edge.tank) v(xlow_edge.xcore.gate)
+     v(xlow_edge.xcore.cas) v(xlow_edge.xcore.fout) v(xlow_edge.xcore.sink) v(xlow_edge.xcore.rcol) v(xlow_edge.xcore.remit)
+     v(rfout_high_edge) v(chip_high_edge) v(xhigh_edge.emit) v(xhigh_edge.tank) v(xhigh_edge.xcore.gate)
+     v(xhigh_edge.xcore.cas) v(xhigh_edge.xcore.fout) v(xhigh_edge.xcore.sink) v(xhigh_edge.xcore.rcol) v(xhigh_edge.xcore.remit)
.endif

.control
set num_threads=1
run

echo > compression.txt
echo > compression_stress.txt

if edges > 0
  set sweeps = ( low low_edge high high_edge )
else
  set sweeps = ( low high )
end

* ----------------------------------------------------------------------------
* Fundamental over whole periods at the end of each step
* ----------------------------------------------------------------------------
* Transducer gain is 4 |Vout|^2 / |Vsource|^2 with both ports at 50 ohm.
* A failed measure must not leave an earlier step's value in the table, so
* each step measures under its own names and clears the results it reuses.
let amplitude = 0
let gain      = 0
foreach sweep $sweeps
  let freq    = f_{$sweep}
  let out_cos = v(rfout_{$sweep})*cos(2*pi*freq*time)
  let out_sin = v(rfout_{$sweep})*sin(2*pi*freq*time)
  foreach step 0 1 2 3 4 5 6 7 8 9 10
    unlet amplitude gain
    let level    = p{$step}
    let step_end = e{$step}
    let start    = step_end - floor(twindow*freq)/freq
    meas tran {$sweep}_envelope_{$step} avg   v(envelope) from=$&start to=$&step_end
    meas tran {$sweep}_cos_{$step}      integ out_cos     from=$&start to=$&step_end
    meas tran {$sweep}_sin_{$step}      integ out_sin     from=$&start to=$&step_end
    let amplitude = 2*sqrt({$sweep}_cos_{$step}^2 + {$sweep}_sin_{$step}^2)/(step_end - start)
    let gain      = db(2*amplitude/{$sweep}_envelope_{$step})
    echo "$sweep $&level $&gain" >> compression.txt
  end
end

* ----------------------------------------------------------------------------
* Device stress over each whole step, ramp included
* ----------------------------------------------------------------------------
* Collector to emitter of every HBT group, Q2b's place from vdd to the
* cascode node included, and the gate-to-tank magnitude of the switched
* fingers (gate net) and the fixed ones (vss). A failed measure leaves value
* undefined, so the table gets a line that cannot be read.
* The first step is read from the end of its ramp, because the initial
* solution rings for about 0.1 ns (Q2 read 2.5 V there at ff_cold).
foreach sweep $sweeps
  let q1           = v(x{$sweep}.xcore.cas) - v(x{$sweep}.emit)
  let q2           = v(x{$sweep}.tank) - v(x{$sweep}.xcore.cas)
  let q2b          = v(chip_{$sweep}) - v(x{$sweep}.xcore.cas)
  let q3           = v(chip_{$sweep}) - v(x{$sweep}.xcore.fout)
  let q4           = v(x{$sweep}.xcore.sink)
  let ref          = v(x{$sweep}.xcore.rcol) - v(x{$sweep}.xcore.remit)
  let mos_switched = abs(v(x{$sweep}.xcore.gate) - v(x{$sweep}.tank))
  let mos_fixed    = abs(v(x{$sweep}.tank))
  let step_start = tedge
  foreach step 0 1 2 3 4 5 6 7 8 9 10
    let level    = p{$step}
    let step_end = e{$step}
    foreach group q1 q2 q2b q3 q4 ref mos_switched mos_fixed
      meas tran {$group}_{$sweep}_{$step} max {$group} from=$&step_start to=$&step_end
      unlet value
      let value = {$group}_{$sweep}_{$step}
      echo "$sweep $&level $group $&value" >> compression_stress.txt
    end
    let step_start = step_end
  end
end
.endc
.end
