* ============================================================================
* lna_cascode.sp  input cascode, Q1 and Q2
* ============================================================================

.subckt lna_cascode base emit tank cas bline low_gain enable vdd vss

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

* cascode, 1 mA an emitter for a small collector load on the tank
Xq2   tank cbase cas vss  npn13G2 Nx=4
Xrc2  vdd cbase vss  rppd w=0.5u l=3.6u       ; 2 kohm, damps the base
Xrd2  cbase vss vss  rppd w=0.5u l=15.7u b=5  ; 50 kohm, base 80 mV below vdd
Xcc2  cbase vdd  cap_cmim w=25u l=25u         ; 0.94 pF to vdd, so a supply edge lifts the base with the tank

* The base sits just below vdd, so Q2 rests with its collector-base junction
* reverse biased. More headroom raises Q2's Vce at the tank's crest by as
* much, and at 0.15 V Q2 passed 1.5 V under a -21 dBm tone (ss_cold, 2.1 V).
* Q2 is not what compresses first, so the tank's trough may forward bias it.

* Q2 always carries the bleed, so Q1 stays below 1.5 V while it has no bias.
Xrcb  cas vss vss  rppd w=0.5u l=27u          ; 14 kohm, 0.1 mA

.ends lna_cascode
