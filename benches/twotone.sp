* LNA two-tone intermodulation, tones 10 MHz apart in both settings
* ============================================================================
* twotone.sp  two equal tones, read over one 200 ns common period
* ============================================================================
.include ../circuits/lna_core.sp
.include ../circuits/lna.sp
.include fixture.sp

.option klu

* ----------------------------------------------------------------------------
* Tones and timing
* ----------------------------------------------------------------------------
* Every tone is a whole multiple of 5 MHz, so the window from tstart holds
* whole periods of both tones and of both third-order products. measure/
* twotone.py reads the tones, level and window from these lines, so they must
* stay plain numbers.
*
* The follower's sink settles to the tones' average current with a time
* constant near 5 ns, so the window starts 30 ns after the ramp.
.param flow1   = 5.295e9
.param flow2   = 5.305e9
.param fhigh1  = 5.695e9
.param fhigh2  = 5.705e9
.param ptone   = -30
.param tedge   = 1e-9
.param tstart  = 30e-9
.param twindow = 200e-9
.param tstep   = 2e-12
.param tmax    = 2e-12

* one step past the window, so that the linear grid covers all of it
.param tstop   = {tstart + twindow + 1n}

* source EMF amplitude for an available power in dBm from 50 ohm
.func amp(p) {sqrt(8*50*1e-3*10**(p/10))}

* ----------------------------------------------------------------------------
* Tone envelope, shared by both settings
* ----------------------------------------------------------------------------
Venv  envelope 0  pwl(0 0 {tedge} {amp(ptone)})

* ----------------------------------------------------------------------------
* Supply, one bond wire a copy
* ----------------------------------------------------------------------------
Vdd    supply 0  {vdd}
Xsupl  supply chipl  bench_supply
Xsuph  supply chiph  bench_supply

* ----------------------------------------------------------------------------
* Lower setting near 5.3 GHz
* ----------------------------------------------------------------------------
Isetl  isetl  0  100u
Xirefl isetl  irefl  supply  bench_iref
Rbandl 0      bandl  1k
Rgainl 0      gainl  1k
Renablel supply enablel 1k
Btonel srcl   0      v = v(envelope)*(sin(2*pi*flow1*time) + sin(2*pi*flow2*time))
Rsrcl  srcl   rfinl  50
Rloadl rfoutl 0      50
Xl     rfinl rfoutl bandl gainl enablel irefl chipl 0 0  lna

* ----------------------------------------------------------------------------
* Upper setting near 5.7 GHz
* ----------------------------------------------------------------------------
Iseth  iseth  0  100u
Xirefh iseth  irefh  supply  bench_iref
Rbandh supply bandh  1k
Rgainh 0      gainh  1k
Renableh supply enableh 1k
Btoneh srch   0      v = v(envelope)*(sin(2*pi*fhigh1*time) + sin(2*pi*fhigh2*time))
Rsrch  srch   rfinh  50
Rloadh rfouth 0      50
Xh     rfinh rfouth bandh gainh enableh irefh chiph 0 0  lna

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran {tstep} {tstop} 0 {tmax}

.save v(rfoutl) v(rfouth)

.control
set num_threads=1
set wr_singlescale
run
linearize v(rfoutl) v(rfouth)
wrdata twotone.txt v(rfoutl) v(rfouth)
.endc
.end
