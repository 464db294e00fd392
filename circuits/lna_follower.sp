* ============================================================================
* lna_follower.sp  emitter follower and its current sink
* ============================================================================

.subckt lna_follower tank rfout fout sink bline shift skoff enable vdd vss

* enable
Xinp  enb enable vdd vdd  sg13_hv_pmos w=1u l=0.45u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinn  enb enable vss vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
+     as=0.17p ad=0.17p ps=1.68u pd=1.68u

* base feed, about 0.13 V below the tank
* The switch's channel is the feed's resistor. Its gate capacitance hangs on
* the tank through the channel's resistance, a lossy load that grows with its
* width: at 12 um with a 0.33 kohm resistor it cost 0.5 dB of gain.
Xsl   shift enb tank vdd  sg13_hv_pmos w=4u l=0.4u ng=2   ; feed switch, 1.1 kohm on, drops the sink and base currents
+     as=0.76p ad=0.56p ps=5.52u pd=3.12u
Xclv  tank shift  cap_cmim w=30u l=30u          ; 1.35 pF, carries the tank swing past the switch
Xrsk  shift skoff vss  rppd w=0.5u l=18u b=2    ; 29 kohm, 65 uA sink
Xnsk  skoff enable vss vss  sg13_hv_nmos w=2u l=0.45u ng=1
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpsh  pshd enb vss vss  sg13_hv_nmos w=1u l=0.45u ng=1   ; holds Q3 off in power-down
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrps  shift pshd vss  rppd w=0.5u l=15.7u b=5  ; 50 kohm, keeps the switch's wiring off the RF node

* follower, 6 emitters near 1.15 mA each
Xrs3  shift fbase vss  rppd w=13u l=0.5u        ; 15 ohm, base stopper against negative resistance
Xq3   vdd fbase fout vss  npn13G2 Nx=6

* Q3's base sits below the tank so that its collector-base junction stays
* off at the tank's crest near 1-dB compression. Q3's Vce under a large tone
* and Q4's headroom at ss_cold both bound the shift from above.

* output, DC blocked, with a resistive path to vss at low frequency
Xrout fout ocap vss  rppd w=12u l=0.6u          ; 19 ohm series build-out, well short of a 50 ohm match
Xcout ocap rfout  cap_cmim w=45u l=45u          ; 3 pF
Xrbl  rfout vss vss  rppd w=0.5u l=2u           ; bleed

* sink, 14 x 5 emitters, 70/8 of the reference
* The follower, not the tank, compresses first at the upper band edge. At 65
* emitters the input 1-dB point at 5.825 GHz and ff_cold was -21.96 dBm; at
* 70, with the 2 um bleed, it is -21.53 dBm, and the supply takes 22.3 mW at
* tt and 24.9 mW with the reference 3 sigma small.
Xrc4  fout sink vss  rppd w=10u l=0.5u          ; drops 0.13 V, so Q4 stays below 1.5 V
Xq4a  sink sbase vss vss  npn13G2 Nx=5
Xq4b  sink sbase vss vss  npn13G2 Nx=5
Xq4c  sink sbase vss vss  npn13G2 Nx=5
Xq4d  sink sbase vss vss  npn13G2 Nx=5
Xq4e  sink sbase vss vss  npn13G2 Nx=5
Xq4f  sink sbase vss vss  npn13G2 Nx=5
Xq4g  sink sbase vss vss  npn13G2 Nx=5
Xq4h  sink sbase vss vss  npn13G2 Nx=5
Xq4i  sink sbase vss vss  npn13G2 Nx=5
Xq4j  sink sbase vss vss  npn13G2 Nx=5
Xq4k  sink sbase vss vss  npn13G2 Nx=5
Xq4l  sink sbase vss vss  npn13G2 Nx=5
Xq4m  sink sbase vss vss  npn13G2 Nx=5
Xq4n  sink sbase vss vss  npn13G2 Nx=5
Xrb4  bline sbase vss  rppd w=0.5u l=2.59u      ; 1.45 kohm, 40/70 of Q1's ballast
Xcb4  sbase vss  cap_cmim w=50u l=50u           ; 3.7 pF, holds Q4's base still at RF
Xpsb  sbase enb vss vss  sg13_hv_nmos w=2u l=0.45u ng=1  ; cuts the sink with Q3, so fout keeps its rest
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u

* With a small Cb4, the follower swing reaches Q4's base through its
* collector-base capacitance, and Q4's transconductance turns it into RF
* current. At 0.15 pF that branch drew more RF current than the 50 ohm load,
* and Q3 cut off near -7 dBm of output. The sink's 6.5 mA (tt) then sets
* the output 1-dB point, with Q3 cutting off at the trough.

* Q3 always carries the bleed, so Q4 stays below 1.5 V while it has no bias.
Xrfb  fout fboff vss  rppd w=0.5u l=27u         ; 14 kohm, 0.1 mA
Xnfb  fboff enable vss vss  sg13_hv_nmos w=2u l=0.45u ng=1
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down rest
* With Q3 and Q4 off, the divider holds fout near its rest voltage, so
* neither sees more than 1.1 V.
Xrdu  vdd fhold vss  rppd w=0.5u l=64u b=19     ; 0.66 Mohm
Xrdd  fhold vss vss  rppd w=0.5u l=71u b=19     ; 0.73 Mohm, 1.5 uA with Xrdu
Xrdt  fhold fout vss  rppd w=0.5u l=15.7u b=5   ; 50 kohm, keeps the divider's wiring off the output

* Cout into the load holds fout near 0 V through a supply ramp, which the
* divider alone follows over microseconds: Q3 reached 1.92 V (ff_cold,
* 2.1 V, 300 ns, enable low). The capacitive divider follows the ramp, and
* Xsdt joins it to fout in power-down only, so the output sees no more load.
Xsdt  fout enb fhold vss  sg13_hv_nmos w=10u l=0.45u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xcdu  fhold vdd  cap_cmim w=64u l=64u           ; 6 pF, with Cout's 3 pF a little under half the ramp
Xcdd  fhold vss  cap_cmim w=49u l=49u           ; 3.5 pF

.ends lna_follower
