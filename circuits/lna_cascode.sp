* ============================================================================
* lna_cascode.sp  input cascode, Q1, Q2 and the steering cascode Q2b
* ============================================================================

.subckt lna_cascode base emit tank cas steer bline low_gain enable vdd vss

* Q1, 8 x 5 emitters at 0.1 mA each, 40 times the reference
Xq1a  cas base emit vss  npn13G2 Nx=5
Xq1b  cas base emit vss  npn13G2 Nx=5
Xq1c  cas base emit vss  npn13G2 Nx=5
Xq1d  cas base emit vss  npn13G2 Nx=5
Xq1e  cas base emit vss  npn13G2 Nx=5
Xq1f  cas base emit vss  npn13G2 Nx=5
Xq1g  cas base emit vss  npn13G2 Nx=5
Xq1h  cas base emit vss  npn13G2 Nx=5

* base-emitter capacitor, lowers the input Q for a wide match
Xcx   base emit  cap_cmim w=18u l=18u          ; 0.49 pF, 1.3 times Q1's own

* base ballast, 1/40 of the reference's
Xrb1  bline base vss  rppd w=0.5u l=4.7u     ; 2.5 kohm, far above the source seen at the base

* ----------------------------------------------------------------------------
* Cascode Q2, 2 x 2 emitters at 1 mA each
* ----------------------------------------------------------------------------
Xq2_1  tank cbase cas vss  npn13G2 Nx=2
Xq2_2  tank cbase cas vss  npn13G2 Nx=2
Xsc2   cfeed disable vdd vdd  sg13_hv_pmos w=40u l=0.4u ng=8  ; opens the base feed in power-down
+      as=9.1p ad=7.6p ps=53.64u pd=43.04u
Xrc2   split cbase vss  rppd w=0.5u l=3.0u     ; 1.7 kohm, 2 kohm with the switches, damps the base
Xrd2   cbase vss vss  rppd w=0.5u l=15.7u b=5  ; 50 kohm, base 80 mV below vdd
Xcc2   cbase vdd  cap_cmim w=25u l=25u         ; 0.94 pF to vdd, so a supply edge lifts the base with the tank

* In low gain Q2 and Q2b share the current over six times Q2's area, so
* their Vbe falls by about 70 mV (47 mV of it VT ln 6, the rest the emitter
* resistance at Q2's 1 mA an emitter). Left alone, cas rose by as much,
* which took Q1 to 1.49 V at power-up (ff_hot, 2.1 V) and moved its current
* by 1.6%. Xrlg, shorted in high gain, lowers the base in low gain, so cas
* stays within 15 mV and Q1's current within 0.1% of high gain. A resistor
* from the base to vss did the same but drew 40 uA more in low gain.
Xrlg   cfeed split vss  rppd w=0.5u l=3.43u    ; 1.9 kohm
Xslg   split low_gain cfeed vdd  sg13_hv_pmos w=40u l=0.4u ng=8  ; shorts Xrlg in high gain
+      as=9.1p ad=7.6p ps=53.64u pd=43.04u

* The base sits just below vdd, so Q2 rests with its collector-base junction
* reverse biased. More headroom raises Q2's Vce at the tank's crest by as
* much, and at 0.15 V Q2 passed 1.5 V under a -21 dBm tone (ss_cold, 2.1 V).
* Q2 is not what compresses first, so the tank's trough may forward bias it.

* ----------------------------------------------------------------------------
* Steering cascode Q2b, 10 units of Q2's, collectors on vdd
* ----------------------------------------------------------------------------
* In low gain Q2b takes 5/6 of Q1's current away from the tank, a step of
* 20 log 6 = 15.6 dB by area. Over the corners the step reads 0.1 to 1.6 dB
* more, because Q2 at a sixth of its current density passes less of its
* emitter current on to the tank at 5 GHz. Ten instances and Q2's two
* average the kit's area mismatch to 7.7% on the ratio.
Xq2b_1   vdd steer cas vss  npn13G2 Nx=2
Xq2b_2   vdd steer cas vss  npn13G2 Nx=2
Xq2b_3   vdd steer cas vss  npn13G2 Nx=2
Xq2b_4   vdd steer cas vss  npn13G2 Nx=2
Xq2b_5   vdd steer cas vss  npn13G2 Nx=2
Xq2b_6   vdd steer cas vss  npn13G2 Nx=2
Xq2b_7   vdd steer cas vss  npn13G2 Nx=2
Xq2b_8   vdd steer cas vss  npn13G2 Nx=2
Xq2b_9   vdd steer cas vss  npn13G2 Nx=2
Xq2b_10  vdd steer cas vss  npn13G2 Nx=2
Xcsb     steer vdd  cap_cmim w=36u l=36u       ; 1.9 pF to vdd, Q2b's own base bypass

* The bypass is kept small because the base settles from vdd after a supply
* ramp through Rc2. With 3.7 pF Q1 reached 1.47 V at power-up in low gain
* (ff_hot, 2.1 V), with 1.9 pF 1.43 V, before the bleed's delay and Xrlg.

* Q2b's base current passes the switch, and every millivolt dropped there
* takes 4% from Q2b's share. The switch is wide for that, not for speed.
Xsst   steer join cbase vdd  sg13_hv_pmos w=40u l=0.4u ng=8  ; joins Q2's base in low gain
+      as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Joining at once charged the bypass from Cc2 and dipped the cascode base
* to 1.29 V, so Q2 reached 1.60 V (ff_hot, 2.1 V). The switch's gate falls
* through Xrjn, so the bypass charges over some 200 ns and Q2 stays below
* 1.25 V. With 1 Mohm the step took 0.88 us to settle at ss_hot.
Xrjn   high_gain join vss  rppd w=0.5u l=48u b=19  ; 0.5 Mohm
Xcjn   join vss  cap_cmim w=18u l=18u            ; 0.49 pF

* In high gain and in power-down the base is held at vss, so the emitter
* junction is reversed by cas alone, at most 1.2 V at rest and 1.42 V at
* enable rising, against the kit's 1.6 V. Xsog is weak because it meets the
* switch still closing on the way back.
Xsog   steer high_gain vss vss  sg13_hv_nmos w=1u l=5u     ; holds Q2b off in high gain
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsoe   steer disable vss vss  sg13_hv_nmos w=2u l=0.45u   ; and in power-down
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Cascode node bleed and power-down divider
* ----------------------------------------------------------------------------
* Q2 always carries the bleed, so Q1 stays below 1.5 V while it has no bias.
Xrcb   cas bleed vss  rppd w=0.5u l=26u        ; 14 kohm with the switch, 0.1 mA
Xsbl   bleed late vss vss  sg13_hv_nmos w=10u l=0.45u ng=2
+      as=3.4p ad=1.9p ps=21.36u pd=10.76u

* At enable rising the bleed closed before the base feed, pulled cas to
* 0.30 V and left Q2 and Q2b at 1.80 V (ff_hot, 2.1 V). The bleed's gate
* now rises a few ns late through Xrbd, and Xsbf pulls it down at once
* when enable falls, ahead of the base's decay. Two switches in series did
* the same, but their floating middle node stopped the operating point of a
* powered-down LNA at ss_cold, 2.1 V. A longer delay leaves cas without
* the bleed at a supply ramp: with 0.25 Mohm Q1 reached 1.51 V in low gain
* (ff_hot, 2.1 V), with 50 kohm 1.49 V.
Xrbd   enable late vss  rppd w=0.5u l=9.6u b=9    ; 50 kohm
Xcbd   late vss  cap_cmim w=10u l=10u           ; 0.15 pF
Xsbf   late disable vss vss  sg13_hv_nmos w=2u l=0.45u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u

* With every HBT off, the divider holds cas at half the supply, so Q1, Q2
* and Q2b each see about 1.05 V at 2.1 V. It draws 1.05 uA.
Xrht   vdd hold vss  rppd w=0.5u l=48u b=39    ; 1 Mohm
Xrhb   hold vss vss  rppd w=0.5u l=48u b=39    ; 1 Mohm

* The long bodies carry about 0.2 pF to the substrate, which on cas itself
* cost 0.25 dB of S21. Xrhc keeps that capacitance off the cascode node.
Xrhc   hold cas vss  rppd w=0.5u l=15.7u b=5   ; 50 kohm

* A supply ramp with enable low outran the megohm divider, and Q2 and Q2b
* passed 1.6 V with cas still near 0.5 V (ff_cold, 2.1 V, 300 ns). The
* capacitive divider on hold follows the ramp, and Xshc joins it to cas in
* power-down only, so it stays off the cascode node in operation.
Xshc   cas disable hold vss  sg13_hv_nmos w=10u l=0.45u ng=2
+      as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xcht   hold vdd  cap_cmim w=28u l=28u          ; 1.2 pF, with cas's own about half the ramp
Xchb   hold vss  cap_cmim w=23u l=23u          ; 0.8 pF

* ----------------------------------------------------------------------------
* Mode inverters
* ----------------------------------------------------------------------------
Xihp   high_gain low_gain vdd vdd  sg13_hv_pmos w=2u l=0.4u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xihn   high_gain low_gain vss vss  sg13_hv_nmos w=1u l=0.45u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xidp   disable enable vdd vdd  sg13_hv_pmos w=2u l=0.4u
+      as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xidn   disable enable vss vss  sg13_hv_nmos w=1u l=0.45u
+      as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lna_cascode
